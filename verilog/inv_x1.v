// Written by hilint.verilog from hilint_tt_1p20V_25C.lib; rebuilt by make.
// A to Y: cell_rise and cell_fall at slew 96.6 ps, load 23.4 fF.
`timescale 1ns/1ps
`celldefine
module inv_x1 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.117, 0.104);
  endspecify
endmodule
`endcelldefine

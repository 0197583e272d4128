// Written by hilint.verilog from hilint_tt_1p20V_25C.lib; rebuilt by make.
// A to X: cell_rise and cell_fall at slew 96.6 ps, load 23.4 fF.
`timescale 1ns/1ps
`celldefine
module hidly_hold_x1 (A, X);
  input A;
  output X;
  assign X = A;
  specify
    (A => X) = (0.450, 0.549);
  endspecify
endmodule
`endcelldefine

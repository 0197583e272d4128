// Written by hilint.verilog from hilint_tt_1p20V_25C.lib; rebuilt by make.
`timescale 1ns/1ps
`celldefine
module tie_lo (Y);
  output Y;
  assign Y = 1'b0;
  specify
  endspecify
endmodule
`endcelldefine

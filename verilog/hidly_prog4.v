// Written by hilint.verilog from hilint_tt_1p20V_25C.lib; rebuilt by make.
// A to X, ifnone and each condition: cell_rise and cell_fall at slew 96.6 ps, load 23.4 fF.
`timescale 1ns/1ps
`celldefine
module hidly_prog4 (A, S0, S1, X);
  input A;
  input S0;
  input S1;
  output X;
  assign X = A;
  specify
    ifnone (A => X) = (0.311, 0.391);
    if (S1 == 1'b0 && S0 == 1'b0) (A => X) = (0.244, 0.269);
    if (S1 == 1'b0 && S0 == 1'b1) (A => X) = (0.267, 0.310);
    if (S1 == 1'b1 && S0 == 1'b0) (A => X) = (0.290, 0.351);
    if (S1 == 1'b1 && S0 == 1'b1) (A => X) = (0.311, 0.391);
  endspecify
endmodule
`endcelldefine

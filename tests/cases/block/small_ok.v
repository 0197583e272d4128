// Four cells; the failure cases put another cell in place of u2.
module small (a, y);
  input a;
  output y;
  wire n0, n1, n2;
  inv_x1 u0 (.A(a), .Y(n0));
  buf_x4 u1 (.A(n0), .X(n1));
  inv_x1 u2 (.A(n1), .Y(n2));
  inv_x1 u3 (.A(n2), .Y(y));
endmodule

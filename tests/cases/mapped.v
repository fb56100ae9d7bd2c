module small (a, y);
  input a;
  output y;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(n)
  );
  \$_AND_  u2 (
    .A(n),
    .B(a),
    .Y(y)
  );
endmodule

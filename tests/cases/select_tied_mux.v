// one mux whose data inputs share a net, so no select edge reaches the output; written for the path check's tests
module tied_mux (a, s, x);
  input a;
  wire a;
  input s;
  wire s;
  output x;
  wire x;
  sky130_fd_sc_hd__mux2_1 _1_ (
    .A0(a),
    .A1(a),
    .S(s),
    .X(x)
  );
endmodule

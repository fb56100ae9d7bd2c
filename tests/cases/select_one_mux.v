// one mux between two data inputs and a select, written for the path check's tests
module one_mux (a0, a1, s, x);
  input a0;
  wire a0;
  input a1;
  wire a1;
  input s;
  wire s;
  output x;
  wire x;
  sky130_fd_sc_hd__mux2_1 _1_ (
    .A0(a0),
    .A1(a1),
    .S(s),
    .X(x)
  );
endmodule

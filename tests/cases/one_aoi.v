// one AOI21 of the made-up library of tests/test_liberty.py, written for the path check's tests
module one_aoi (a1, a2, b1, y);
  input a1;
  wire a1;
  input a2;
  wire a2;
  input b1;
  wire b1;
  output y;
  wire y;
  nokit_a21oi _1_ (
    .A1(a1),
    .A2(a2),
    .B1(b1),
    .Y(y)
  );
endmodule

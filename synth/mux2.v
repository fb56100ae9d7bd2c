// yosys's two-input multiplexer onto the library's mux2, before abc maps the rest of the logic:
// abc, given this library, builds every multiplexer from AOI21 and inverters and never picks the mux
module \$_MUX_ (A, B, S, Y);
    input A, B, S;
    output Y;
    sky130_fd_sc_hd__mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

// abc's generic gates onto this library's cells; a two-input nand is the nand3 with C tied high

module \$_NOT_ (A, Y);
    input A;
    output Y;
    sky130_fd_sc_hd__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (A, B, Y);
    input A, B;
    output Y;
    sky130_fd_sc_hd__nand3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b1), .Y(Y));
endmodule

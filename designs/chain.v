module chain (
    input  wire a,
    output wire y,
    output wire z
);
    assign y = ~a;
    assign z = a;
endmodule

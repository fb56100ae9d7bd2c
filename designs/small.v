module small (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y,
    output wire z
);
    wire all_three = a & b & c;

    assign y = ~(all_three & d);
    assign z = ~(b & c & d) & ~a;
endmodule

// two levels of AOI21: its paths run through each of the cell's inputs
module aoi (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y,
    output wire z
);
    wire first = ~((a & b) | c);

    assign y = ~((first & d) | b);
    assign z = ~((c & d) | first);
endmodule

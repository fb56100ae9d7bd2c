// a selected input into an AOI21, and a select between a NOR2 and a NAND3: its paths run through
// the mux's select and data pins, the AOI21, the NOR2 and the NAND3
module select (
    input  wire a0,
    input  wire a1,
    input  wire s,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z
);
    wire picked = s ? a1 : a0;

    assign y = ~((picked & b) | c);
    assign z = s ? ~(b | c) : ~(a0 & a1 & b);
endmodule

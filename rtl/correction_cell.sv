// Add-only correction cell
`timescale 1ns/1ps

// The gate names follow Fig. 4(b) of "Indirect testing of digital-correction
// circuits in ADCs with redundancy": o3 and o4 are the internal nodes that
// the stuck-at analysis of its Section III refers to.
module correction_cell (
    input  wire c,
    input  wire i1,
    input  wire i2,
    output wire o1,
    output wire o2
);

    wire o3;
    wire o4;

    // Form the sum bit
    and g3 (o3, c, i2);
    nor g4 (o4, c, i2);
    nor g2 (o2, o3, o4);

    // Form the carry
    or  g1 (o1, i1, o3);

endmodule

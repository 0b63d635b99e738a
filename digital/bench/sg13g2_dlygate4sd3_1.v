// Simulation model of the kit's delay cell for the SAR logic's benches: a buffer with the rise
// time of the kit's fast_1p32V_m40C Liberty file at its smallest load (0.240 ns), the corner
// where the cell is fastest. The kit's own model has no delay, which would hide the gaps of
// the break-before-make pairs from the bench.
`timescale 1ns / 1ps
module sg13g2_dlygate4sd3_1 (
    output wire X,
    input  wire A
);
    assign #0.240 X = A;
endmodule

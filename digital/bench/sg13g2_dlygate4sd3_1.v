// Delay cell with the fast_1p32V_m40C Liberty file's rise time at its smallest load.
`timescale 1ns / 1ps
module sg13g2_dlygate4sd3_1 (
    output wire X,
    input  wire A
);
    assign #0.240 X = A;
endmodule

module small (IN,
    OUT);
 input IN;
 output [1:0] OUT;

 wire \mid[0] ;

 sg13g2_buf_1 u1 (.A(IN),
    .X(\mid[0] ));
 sg13g2_inv_1 \g[0].u2  (.A(\mid[0] ),
    .Y(OUT[0]));
 sg13g2_nand2_1 u3 (.A(\mid[0] ),
    .B(IN),
    .Y(OUT[1]));
 sg13g2_fill_1 FILLER_0 ();
endmodule

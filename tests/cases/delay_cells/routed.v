// A routed netlist in the form of the flow's 6_final.v, cut down to the delay chains:
// two cells from the tracking register, one for the VIN gates, one on each bit.
module sar_logic (CLK, D, Q);
  input CLK;
  input [7:0] D;
  output [7:0] Q;
  wire track;
  wire \u_top_gap.node[1] ;

 sg13g2_dfrbpq_1 \track$_SDFFE_PP1P_  (.RESET_B(net1),
    .D(D[0]),
    .Q(track),
    .CLK(CLK));
 sg13g2_tiehi \track$_SDFFE_PP1P__1  (.L_HI(net1));
 sg13g2_dlygate4sd3_1 \u_top_gap.g_cell[0].u_delay  (.A(track),
    .X(\u_top_gap.node[1] ));
 sg13g2_dlygate4sd3_1 \u_top_gap.g_cell[1].u_delay  (.A(\u_top_gap.node[1] ),
    .X(\u_top_gap.X ));
 sg13g2_dlygate4sd3_1 \u_vin_gap.g_cell[0].u_delay  (.A(\u_top_gap.X ),
    .X(\u_vin_gap.X ));
 sg13g2_and2_1 _001_ (.A(\u_top_gap.X ),
    .B(\u_vin_gap.X ),
    .X(Q[0]));
 sg13g2_dfrbpq_1 \bits[0]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[0]),
    .Q(\g_bit[0].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[0].u_gap.g_cell[0].u_delay  (.A(\g_bit[0].u_gap.A ),
    .X(\g_bit[0].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[1]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[1]),
    .Q(\g_bit[1].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[1].u_gap.g_cell[0].u_delay  (.A(\g_bit[1].u_gap.A ),
    .X(\g_bit[1].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[2]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[2]),
    .Q(\g_bit[2].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[2].u_gap.g_cell[0].u_delay  (.A(\g_bit[2].u_gap.A ),
    .X(\g_bit[2].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[3]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[3]),
    .Q(\g_bit[3].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[3].u_gap.g_cell[0].u_delay  (.A(\g_bit[3].u_gap.A ),
    .X(\g_bit[3].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[4]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[4]),
    .Q(\g_bit[4].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[4].u_gap.g_cell[0].u_delay  (.A(\g_bit[4].u_gap.A ),
    .X(\g_bit[4].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[5]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[5]),
    .Q(\g_bit[5].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[5].u_gap.g_cell[0].u_delay  (.A(\g_bit[5].u_gap.A ),
    .X(\g_bit[5].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[6]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[6]),
    .Q(\g_bit[6].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[6].u_gap.g_cell[0].u_delay  (.A(\g_bit[6].u_gap.A ),
    .X(\g_bit[6].u_gap.X ));
 sg13g2_dfrbpq_1 \bits[7]$_SDFFCE_PP0P_  (.RESET_B(net1),
    .D(D[7]),
    .Q(\g_bit[7].u_gap.A ),
    .CLK(CLK));
 sg13g2_dlygate4sd3_1 \g_bit[7].u_gap.g_cell[0].u_delay  (.A(\g_bit[7].u_gap.A ),
    .X(\g_bit[7].u_gap.X ));
 sg13g2_dlygate4sd3_1 hold93 (.A(track),
    .X(net2));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule

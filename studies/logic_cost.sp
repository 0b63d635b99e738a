routed SAR logic alone at transistor level, three frames

* The routed block with the flow's RC network and no load beyond its own route. START comes
* every 25 cycles, and DECISION changes between clock edges in a pattern of three cycles, so the
* bits differ from frame to frame.
.param period=40n edge=100p warm=4 frame=25
.param start1={warm*period} finish={start1+3*frame*period}
.option reltol=1e-5 vntol=1e-8
.csparam finish={finish}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vstart start 0 pulse(0 {vdd} {start1} {edge} {edge} {2*period-edge} {frame*period})
vdecision decision 0 pulse(0 {vdd} 0 {edge} {edge} {2*period-edge} {3*period})

xlogic clk comp_clk decision eoc sample sample_b start top_b zero_t d7 d6 d5 d4 d3 d2 d1 d0
+ ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0
+ vdd vss sar_logic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk start decision eoc d7 d6 d5 d4 d3 d2 d1 d0 top_b sample ref_b7 zero0
tran 50p $&finish 0 500p
rusage all
inventory
wrdata cost.txt v(clk) v(start) v(decision) v(eoc) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(top_b) v(sample) v(ref_b7) v(zero0)
.endc

.end

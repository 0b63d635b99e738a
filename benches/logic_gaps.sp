routed SAR logic at transistor level driving the extracted switch cells, two conversions

* The routed block, with the flow's RC network, drives the nine bottom-plate cells, both
* top-plate switches and the comparator's clock as the top will wire them, with the extracted
* array and replica behind them. DECISION is low through the first measured conversion, so every
* bit is tried and dropped, and high through the second, so every bit is tried and kept.
* The power-up state of the registers is whatever the operating point gives. A first START,
* restarted by the second after the array has held for six cycles, leaves every register
* defined and the top-plate switches' bootstrap capacitors charged before the first measured
* conversion starts.
.param period=40n edge=100p warm=4 restart=10 frame=25 vin_fraction=0.5 cload=10f
.param start0={warm*period} start1={start0+restart*period} start2={start1+frame*period}
.param finish={start2+frame*period}
.csparam supply={vdd}
.csparam vcm={vdd/2}
.csparam period={period}
.csparam start1={start1}
.csparam start2={start2}
.csparam finish={finish}

* The delay cells' long-gate stages ramp slowly, and at ngspice's default reltol of 1e-3 the
* controls' crossings moved by up to 0.28 ns against a run at 1e-4.
.option reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}
vcm vcm 0 {vdd/2}
vin vin 0 {vin_fraction*vdd}
vref_bt ref_bt 0 {vdd}

* CLOCK, START AND DECISION
* CLK rises half a period after each multiple of the period and START rises on such a multiple,
* so it is never near a clock edge.
vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vstart start 0 pwl(0 0 {start0} 0 {start0+edge} {vdd} {start0+2*period} {vdd} {start0+2*period+edge} 0
+ {start1} 0 {start1+edge} {vdd} {start1+2*period} {vdd} {start1+2*period+edge} 0
+ {start2} 0 {start2+edge} {vdd} {start2+2*period} {vdd} {start2+2*period+edge} 0)
vdecision decision 0 pwl(0 0 {start2} 0 {start2+edge} {vdd})

* SAR LOGIC
xlogic clk comp_clk decision eoc sample sample_b start top_b zero_t d7 d6 d5 d4 d3 d2 d1 d0
+ ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2 ref_b1 ref_b0 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0
+ vdd vss sar_logic
cd7 d7 0 {cload}
cd6 d6 0 {cload}
cd5 d5 0 {cload}
cd4 d4 0 {cload}
cd3 d3 0 {cload}
cd2 d2 0 {cload}
cd1 d1 0 {cload}
cd0 d0 0 {cload}
ceoc eoc 0 {cload}

* SWITCHES, ARRAY AND COMPARATOR
xtop vdd vss top_b vcm vx top_switch
xtopr vdd vss top_b vcm vxr top_switch
xsw7 vdd vss vin vref b7 sample sample_b ref_b7 zero7 bottom_switch_5
xsw6 vdd vss vin vref b6 sample sample_b ref_b6 zero6 bottom_switch_4
xsw5 vdd vss vin vref b5 sample sample_b ref_b5 zero5 bottom_switch_3
xsw4 vdd vss vin vref b4 sample sample_b ref_b4 zero4 bottom_switch_2
xsw3 vdd vss vin vref b3 sample sample_b ref_b3 zero3 bottom_switch_1
xsw2 vdd vss vin vref b2 sample sample_b ref_b2 zero2 bottom_switch_1
xsw1 vdd vss vin vref b1 sample sample_b ref_b1 zero1 bottom_switch_1
xsw0 vdd vss vin vref b0 sample sample_b ref_b0 zero0 bottom_switch_1
xswt vdd vss vin vref bt sample sample_b ref_bt zero_t bottom_switch_1
xarray vx b7 b6 b5 b4 b3 b2 b1 b0 bt vss cdac
xreplica vxr vss vss cdac_replica
xcomp vdd vss comp_clk vxr vx outp outn comparator
coutp outp 0 5f
coutn outn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save clk start decision top_b xtop.gate xtopr.gate sample sample_b ref_b7 ref_b6 ref_b5 ref_b4 ref_b3 ref_b2
+ ref_b1 ref_b0 zero7 zero6 zero5 zero4 zero3 zero2 zero1 zero0 zero_t comp_clk eoc
tran 10p $&finish 0 200p
rusage all
inventory
wrdata gaps.txt v(clk) v(start) v(decision) v(top_b) v(xtop.gate) v(xtopr.gate) v(sample) v(sample_b)
+ v(ref_b7) v(ref_b6) v(ref_b5) v(ref_b4) v(ref_b3) v(ref_b2) v(ref_b1) v(ref_b0)
+ v(zero7) v(zero6) v(zero5) v(zero4) v(zero3) v(zero2) v(zero1) v(zero0) v(zero_t) v(comp_clk) v(eoc)
print supply vcm period start1 start2 finish > gaps_times.txt
.endc

.end

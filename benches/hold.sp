top-plate drift and injection through one conversion with the trials of the expected code

* The array and its replica sample VIN and VCM, then the plates step through the eight trials
* of floor(fraction * 256), MSB first, as the SAR logic would set them, while both top-plate
* switches stay open. After the bit-0 decision every driver lets go and the VIN gates close
* again, so the plates return to VIN with the top plates still floating. Charge conservation
* then brings VX - VXR back to its value just after the switches opened, and what is left is
* the drift of the hold. The replica's plates stay on VSS.
.param fraction=0.852
.param gap=1n edge=100p period=80n sample=160n precharge=200n settle=100n
.param start={precharge} stop={precharge+sample} first={precharge+sample+2*gap}
.param done={precharge+sample+2*gap+8*period}
.param code={floor(fraction*256)}
.csparam supply={vdd}
.csparam stop={precharge+sample}
.csparam done={precharge+sample+2*gap+8*period}
.csparam settle={settle}
.csparam code={floor(fraction*256)}
.csparam gap={gap}
.csparam edge={edge}

* A tight tolerance, because 1/32 LSB is 0.13 mV at 1.08 V. The top plates float while the
* bootstrap capacitors charge, so the operating point holds them at VCM to have a solution.
.option reltol=1e-5 vntol=1e-8
.ic v(vx)={vdd/2} v(vxr)={vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}
vcm vcm 0 {vdd/2}
vin vin 0 {fraction*vdd}

* PHASES
* Sampling opens with the top-plate switches, then the drivers let go, then the VIN gates close.
* It ends with the top-plate switches, then the VIN gates, then the MSB trial.
vphi_b phi_b 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {stop} 0 {stop+edge} {vdd})
vsample sample 0 pwl(0 0 {start+2*gap} 0 {start+2*gap+edge} {vdd} {stop+gap} {vdd} {stop+gap+edge} 0
+ {done+gap} 0 {done+gap+edge} {vdd})
vsample_b sample_b 0 pwl(0 {vdd} {start+2*gap} {vdd} {start+2*gap+edge} 0 {stop+gap} 0 {stop+gap+edge} {vdd}
+ {done+gap} {vdd} {done+gap+edge} 0)

* TRIALS
* Every plate is on VSS before sampling. The MSB's VREF driver and every other plate's VSS
* driver take their plates together at first, as the plan's sequence has it: a gap between them
* would let the other plates pull VX far below VSS while the MSB plate floats. Bit k below the
* MSB is then tried from first + (7 - k) * period: its VSS driver lets go and its VREF driver
* takes the plate a gap later. A bit that is not kept goes back to VSS at the next trial, the
* VREF driver first. Every driver lets go at done.
.subckt trial ref_b zero bit=7 code=0 start=0 first=0 period=80n gap=1n edge=100p done=0
.param begin={first+(7-bit)*period} keep={floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit+1))}
.param back={keep ? done : begin+period} take={bit == 7 ? begin : begin+gap}
.param lift={bit == 7 ? 0 : vdd} fall={max(begin, first+2*edge)}
.param again={min(begin+period+gap, done-2*edge)} rest={(keep || bit == 0) ? 0 : vdd}
vref_b ref_b 0 pwl(0 {vdd} {take} {vdd} {take+edge} 0 {back} 0 {back+edge} {vdd})
vzero zero 0 pwl(0 {vdd} {start+gap} {vdd} {start+gap+edge} 0 {first} 0 {first+edge} {lift} {fall} {lift}
+ {fall+edge} 0 {again} 0 {again+edge} {rest} {done} {rest} {done+edge} 0)
.ends
xt7 ref_b7 zero7 trial bit=7 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt6 ref_b6 zero6 trial bit=6 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt5 ref_b5 zero5 trial bit=5 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt4 ref_b4 zero4 trial bit=4 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt3 ref_b3 zero3 trial bit=3 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt2 ref_b2 zero2 trial bit=2 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt1 ref_b1 zero1 trial bit=1 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
xt0 ref_b0 zero0 trial bit=0 code={code} start={start} first={first} period={period} gap={gap} edge={edge} done={done}
vref_bt ref_bt 0 {vdd}
vzerot zerot 0 pwl(0 {vdd} {start+gap} {vdd} {start+gap+edge} 0 {first} 0 {first+edge} {vdd} {done} {vdd}
+ {done+edge} 0)

* ARRAY, REPLICA AND SWITCHES
xarray vx b7 b6 b5 b4 b3 b2 b1 b0 bt vss cdac
xreplica vxr vss vss cdac_replica
xtop vdd vss phi_b vcm vx top_switch
xtopr vdd vss phi_b vcm vxr top_switch
xsw7 vdd vss vin vref b7 sample sample_b ref_b7 zero7 bottom_switch_5
xsw6 vdd vss vin vref b6 sample sample_b ref_b6 zero6 bottom_switch_4
xsw5 vdd vss vin vref b5 sample sample_b ref_b5 zero5 bottom_switch_3
xsw4 vdd vss vin vref b4 sample sample_b ref_b4 zero4 bottom_switch_2
xsw3 vdd vss vin vref b3 sample sample_b ref_b3 zero3 bottom_switch_1
xsw2 vdd vss vin vref b2 sample sample_b ref_b2 zero2 bottom_switch_1
xsw1 vdd vss vin vref b1 sample sample_b ref_b1 zero1 bottom_switch_1
xsw0 vdd vss vin vref b0 sample sample_b ref_b0 zero0 bottom_switch_1
xswt vdd vss vin vref bt sample sample_b ref_bt zerot bottom_switch_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let end = done + settle
tran 50p $&end 0 500p
wrdata hold.txt v(vx) v(vxr) v(vcm)
wrdata top_switch_nets.txt v(vdd) v(vss) v(phi_b) v(vcm) v(vx) v(xtop.gate) v(xtop.boot_top) v(xtop.boot_bottom) v(xtop.sample) v(xtop.hold) v(xtop.pull) v(xtop.lift)
set numdgt=10
print stop done settle supply code gap edge > hold_times.txt
.endc

.end

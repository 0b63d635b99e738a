converter core through two or three conversions with the trials of the expected codes

* The extracted array, replica, switch cells, comparator and VCM network are joined as the top
* will join them. The bench plays the SAR logic: each conversion samples for the shortest window
* of the plan, then tries the bits of floor(VIN * 256 / VREF) MSB first, two phases a bit, with
* the comparator clocked in the second phase and its output read at that phase's end. The trials
* are forced rather than taken from the comparator, so a wrong decision shows as a code that
* differs from the expected one, but the bits after it are not those the converter would try.
* VIN steps at the end of each conversion, before the next one starts sampling.
.param in1=0 in2=0.852 in3=0.852 conversions=2
.param gap=1n edge=100p ramp=1n period=80n sample=160n precharge=200n copy=40n cload=5f
.param frame={copy+sample+2*gap+8*period}
.param start1={precharge} start2={precharge+frame} start3={precharge+2*frame}
.param stop1={start1+sample} stop2={start2+sample} stop3={start3+sample}
.param first1={stop1+2*gap} first2={stop2+2*gap} first3={stop3+2*gap}
.param done1={first1+8*period} done2={first2+8*period} done3={first3+8*period}
.param code1={min(floor(in1*256), 255)} code2={min(floor(in2*256), 255)} code3={min(floor(in3*256), 255)}
.param finish={conversions > 2 ? done3+2*gap : done2+2*gap}
.csparam supply={vdd}
.csparam conversions={conversions}
.csparam period={period}
.csparam gap={gap}
.csparam in1={in1}
.csparam in2={in2}
.csparam in3={in3}
.csparam code1={code1}
.csparam code2={code2}
.csparam code3={code3}
.csparam stop1={stop1}
.csparam stop2={stop2}
.csparam stop3={stop3}
.csparam first1={first1}
.csparam first2={first2}
.csparam first3={first3}
.csparam finish={finish}

* A tight tolerance, because the bit-1 residue of code 218 is 0.112 LSB (0.47 mV at 1.08 V). The
* top plates float while the bootstrap capacitors charge before the first conversion, so the
* operating point holds them at VREF / 2, where the divider puts VCM.
.option reltol=1e-5 vntol=1e-8
.ic v(vx)={vdd/2} v(vxr)={vdd/2}

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}
vin vin 0 pwl(0 {in1*vdd} {done1+gap} {in1*vdd} {done1+gap+ramp} {in2*vdd}
+ {done2+gap} {in2*vdd} {done2+gap+ramp} {in3*vdd})

* PHASES
* The plates already sit on VIN when the first conversion starts sampling. Every later sampling
* window opens with the top-plate switches, then the drivers let go, then the VIN gates close,
* and it ends with the top-plate switches, then the VIN gates, then the MSB trial.
vphi_b phi_b 0 pwl(0 {vdd} {start1} {vdd} {start1+edge} 0 {stop1} 0 {stop1+edge} {vdd}
+ {start2} {vdd} {start2+edge} 0 {stop2} 0 {stop2+edge} {vdd}
+ {start3} {vdd} {start3+edge} 0 {stop3} 0 {stop3+edge} {vdd})
vsample sample 0 pwl(0 {vdd} {stop1+gap} {vdd} {stop1+gap+edge} 0
+ {start2+2*gap} 0 {start2+2*gap+edge} {vdd} {stop2+gap} {vdd} {stop2+gap+edge} 0
+ {start3+2*gap} 0 {start3+2*gap+edge} {vdd} {stop3+gap} {vdd} {stop3+gap+edge} 0)
vsample_b sample_b 0 pwl(0 0 {stop1+gap} 0 {stop1+gap+edge} {vdd}
+ {start2+2*gap} {vdd} {start2+2*gap+edge} 0 {stop2+gap} 0 {stop2+gap+edge} {vdd}
+ {start3+2*gap} {vdd} {start3+2*gap+edge} 0 {stop3+gap} 0 {stop3+gap+edge} {vdd})

* COMPARATOR CLOCK
* High in the second phase of each of the eight bits of a conversion, one source a conversion.
vclk1 clk clk12 pulse(0 {vdd} {first1+period/2} {edge} {edge} {period/2-edge} {period} 8)
vclk2 clk12 clk23 pulse(0 {vdd} {first2+period/2} {edge} {edge} {period/2-edge} {period} 8)
vclk3 clk23 0 pulse(0 {vdd} {first3+period/2} {edge} {edge} {period/2-edge} {period} 8)

* TRIALS
* The MSB's VREF driver and every other plate's VSS driver take their plates together at the
* first trial. Bit k below the MSB is tried from first + (7 - k) * period: its VSS driver lets go
* and its VREF driver takes the plate a gap later. A bit that is not kept goes back to VSS at the
* next trial, the VREF driver first, and bit 0 at the end of its decision. The result stays on
* the plates until the next sampling window, where every driver lets go.
.subckt trial ref_b zero bit=7 code1=0 code2=0 code3=0 first1=0 first2=0 first3=0
+ period=80n gap=1n edge=100p copy=40n
.param begin1={first1+(7-bit)*period} begin2={first2+(7-bit)*period} begin3={first3+(7-bit)*period}
.param keep1={floor(code1/pow(2, bit)) - 2*floor(code1/pow(2, bit+1))}
.param keep2={floor(code2/pow(2, bit)) - 2*floor(code2/pow(2, bit+1))}
.param keep3={floor(code3/pow(2, bit)) - 2*floor(code3/pow(2, bit+1))}
.param release1={first1+8*period+copy+gap} release2={first2+8*period+copy+gap}
.param release3={first3+8*period+copy+gap}
.param back1={keep1 ? release1 : begin1+period} back2={keep2 ? release2 : begin2+period}
.param back3={keep3 ? release3 : begin3+period}
.param take1={bit == 7 ? first1 : begin1+gap} take2={bit == 7 ? first2 : begin2+gap}
.param take3={bit == 7 ? first3 : begin3+gap}
.param lift={bit == 7 ? 0 : vdd}
.param fall1={max(begin1, first1+2*edge)} fall2={max(begin2, first2+2*edge)} fall3={max(begin3, first3+2*edge)}
.param again1={begin1+period+gap} again2={begin2+period+gap} again3={begin3+period+gap}
.param rest1={keep1 ? 0 : vdd} rest2={keep2 ? 0 : vdd} rest3={keep3 ? 0 : vdd}
vref_b ref_b 0 pwl(0 {vdd} {take1} {vdd} {take1+edge} 0 {back1} 0 {back1+edge} {vdd}
+ {take2} {vdd} {take2+edge} 0 {back2} 0 {back2+edge} {vdd}
+ {take3} {vdd} {take3+edge} 0 {back3} 0 {back3+edge} {vdd})
vzero zero 0 pwl(0 0 {first1} 0 {first1+edge} {lift} {fall1} {lift} {fall1+edge} 0 {again1} 0
+ {again1+edge} {rest1} {release1} {rest1} {release1+edge} 0
+ {first2} 0 {first2+edge} {lift} {fall2} {lift} {fall2+edge} 0 {again2} 0
+ {again2+edge} {rest2} {release2} {rest2} {release2+edge} 0
+ {first3} 0 {first3+edge} {lift} {fall3} {lift} {fall3+edge} 0 {again3} 0
+ {again3+edge} {rest3} {release3} {rest3} {release3+edge} 0)
.ends
xt7 ref_b7 zero7 trial bit=7 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt6 ref_b6 zero6 trial bit=6 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt5 ref_b5 zero5 trial bit=5 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt4 ref_b4 zero4 trial bit=4 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt3 ref_b3 zero3 trial bit=3 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt2 ref_b2 zero2 trial bit=2 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt1 ref_b1 zero1 trial bit=1 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
xt0 ref_b0 zero0 trial bit=0 code1={code1} code2={code2} code3={code3} first1={first1} first2={first2}
+ first3={first3} period={period} gap={gap} edge={edge} copy={copy}
vref_bt ref_bt 0 {vdd}
vzerot zerot 0 pwl(0 0 {first1} 0 {first1+edge} {vdd} {done1+copy+gap} {vdd} {done1+copy+gap+edge} 0
+ {first2} 0 {first2+edge} {vdd} {done2+copy+gap} {vdd} {done2+copy+gap+edge} 0
+ {first3} 0 {first3+edge} {vdd} {done3+copy+gap} {vdd} {done3+copy+gap+edge} 0)

* CORE
* A bit is kept when VIN lies above its trial, which leaves VX below VXR, so VXR is the
* comparator's positive input.
xvcm vref vcm vss vcm_network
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
xcomp vdd vss clk vxr vx outp outn comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ngspice's steps at the sources' corners can be a few femtoseconds, which the default digits
* print as equal times.
set numdgt=15
tran 50p $&finish 0 500p
wrdata core.txt v(vx) v(vxr) v(vcm) v(vin) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bt) v(outp) v(outn) v(clk)
print supply conversions period gap in1 in2 in3 code1 code2 code3 stop1 stop2 stop3 first1 first2 first3 finish > core_times.txt
.endc

.end

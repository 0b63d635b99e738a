capacitor array settling through its switch cells after a full-scale input step

* The previous result leaves every plate at VREF while VIN has already fallen to 0. The array
* then samples for two phase periods, and the MSB trial follows with the MSB driver pulling its
* plate from 0 to VREF while every other plate is held at VSS.
.param gap=1n edge=100p period=80n sample=160n precharge=200n
.param start={precharge} stop={precharge+sample} drive={precharge+sample+2*gap}
.csparam supply={vdd}
.csparam stop={precharge+sample}
.csparam drive={precharge+sample+2*gap}
.csparam period={period}
.csparam share=0.975  $ the array's part of the top-plate capacitance, from the dac bench's weights

* A tight tolerance, because 1/32 LSB is 0.13 mV at 1.08 V. The top plates float while the
* bootstrap capacitors charge, so the operating point holds them at VCM to have a solution.
.option reltol=1e-5 vntol=1e-8
.ic v(vx)={vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 {vdd}
vcm vcm 0 {vdd/2}
vin vin 0 0

* PHASES
* Sampling opens with the top-plate switch, then the drivers let go, then the VIN gates close.
* It ends in the reverse order: top-plate switch, VIN gates, then the MSB trial's drivers.
vphi_b phi_b 0 pwl(0 {vdd} {start} {vdd} {start+edge} 0 {stop} 0 {stop+edge} {vdd})
vsample sample 0 pwl(0 0 {start+2*gap} 0 {start+2*gap+edge} {vdd} {stop+gap} {vdd} {stop+gap+edge} 0)
vsample_b sample_b 0 pwl(0 {vdd} {start+2*gap} {vdd} {start+2*gap+edge} 0 {stop+gap} 0 {stop+gap+edge} {vdd})
vref_b ref_b 0 pwl(0 0 {start+gap} 0 {start+gap+edge} {vdd})
vmsb_ref_b msb_ref_b 0 pwl(0 0 {start+gap} 0 {start+gap+edge} {vdd} {drive} {vdd} {drive+edge} 0)
vzero zero 0 pwl(0 0 {drive} 0 {drive+edge} {vdd})

* ARRAY AND SWITCHES
xarray vx b7 b6 b5 b4 b3 b2 b1 b0 bt vss cdac
xtop vdd vss phi_b vcm vx top_switch
xsw7 vdd vss vin vref b7 sample sample_b msb_ref_b vss bottom_switch_5
xsw6 vdd vss vin vref b6 sample sample_b ref_b zero bottom_switch_4
xsw5 vdd vss vin vref b5 sample sample_b ref_b zero bottom_switch_3
xsw4 vdd vss vin vref b4 sample sample_b ref_b zero bottom_switch_2
xsw3 vdd vss vin vref b3 sample sample_b ref_b zero bottom_switch_1
xsw2 vdd vss vin vref b2 sample sample_b ref_b zero bottom_switch_1
xsw1 vdd vss vin vref b1 sample sample_b ref_b zero bottom_switch_1
xsw0 vdd vss vin vref b0 sample sample_b ref_b zero bottom_switch_1
xswt vdd vss vin vref bt sample sample_b ref_b zero bottom_switch_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let end = drive + period
tran 50p $&end 0 500p
wrdata settle.txt v(vx) v(vcm) v(vin) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(bt)
set numdgt=10
print stop drive period supply share > settle_times.txt
.endc

.end

bootstrapped top-plate switch on-resistance while sampling

.param vds=0.05 vx={source_v+vds}
.param hold=640n sample=160n edge=100p window=10n
.csparam vds={vds}
.csparam supply={vdd}
.csparam late={2*(hold+sample)-window}
.csparam stop={2*(hold+sample)}
.lib cornerCAP.lib cap_typ

* SUPPLIES
vdd vdd 0 {vdd}

* PHASES
* The switch is read in the second sampling time, after the bootstrap capacitor has given
* charge to the gate once and been charged again in a hold time.
vphi_b phi_b 0 pulse({vdd} 0 {hold} {edge} {edge} {sample-edge} {hold+sample})

* SWITCH
* The runner replaces CELL with the cell's subcircuit and puts the corner, temperature, vdd
* and bias lines after the title.
vcm vcm 0 {source_v}
vx vx 0 {vx}
xdut vdd 0 phi_b vcm vx CELL

.control
* ngspice defaults to two OpenMP threads
set num_threads=1
set numdgt=7
tran 50p $&stop 0 1n

* The switch current leaves the VX source, so i(vx) is negative.
meas tran switch_current avg i(vx) from=$&late to=$&stop
meas tran gate_v avg v(xdut.gate) from=$&late to=$&stop
let ron_ohm = -vds/switch_current
let gate_drive = (gate_v - v(vcm)[0])/supply
print ron_ohm
print gate_drive
.endc

.end

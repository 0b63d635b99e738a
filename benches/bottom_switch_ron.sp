bottom-plate switch on-resistance at one bias point

.param vds=0.05 vin={vin_fraction*vdd}
.csparam vds={vds}
.csparam vin={vin}
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}

* VIN GATE
* The runner replaces CELL with the cell's subcircuit and puts the corner, temperature, vdd
* and bias lines after the title.
* Both halves conduct, with the plate above VIN in one instance and below it in the other,
* and the worse of the two counts, as in the prediction. VREF is tied to the plate so that
* the PMOS to VREF carries none.
vin_a in_a 0 {vin}
vplate_a plate_a 0 {vin+vds}
xa vdd 0 in_a plate_a plate_a vdd 0 vdd 0 CELL

vin_b in_b 0 {vin}
vplate_b plate_b 0 {vin-vds}
xb vdd 0 in_b plate_b plate_b vdd 0 vdd 0 CELL

* DRIVERS
vref_rp ref_rp 0 {vdd}
vplate_rp plate_rp 0 {vdd-vds}
xrp vdd 0 plate_rp ref_rp plate_rp 0 vdd 0 0 CELL

vplate_rn plate_rn 0 {vds}
xrn vdd 0 plate_rn plate_rn plate_rn 0 vdd vdd vdd CELL

.control
* ngspice defaults to two OpenMP threads
set num_threads=1
set numdgt=7
op

* A direction whose plate would leave the supply range is not taken.
let ron_vin_ohm = 0
if vin + vds le supply
  let ron_vin_ohm = vds/i(vin_a)
end
if vin - vds ge 0
  let ron_b = -vds/i(vin_b)
  if ron_b gt ron_vin_ohm
    let ron_vin_ohm = ron_b
  end
end
let ron_ref_p_ohm = -vds/i(vref_rp)
let ron_ref_n_ohm = -vds/i(vplate_rn)
print ron_vin_ohm
print ron_ref_p_ohm
print ron_ref_n_ohm
.endc

.end

on-resistance of the MSB VREF driver at ss, -40 C, 1.08 V, 50 mV across it
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
vref vref 0 {vdd}
vplate plate 0 {vdd-0.05}
vg g 0 0
xm plate g vref vref sg13_lv_pmos w=1u l=0.13u ng=2
.control
op
let ron = 0.05/abs(i(vplate))
print ron
.endc
.end

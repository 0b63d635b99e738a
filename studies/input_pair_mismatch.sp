Input device current change under the kit's per-instance length and width mismatch
.param vdd=1.08 vcm={vdd/2}
.lib cornerMOSlv.lib mos_ss
.temp -40

* NOMINAL, 2 NM LONGER, 4 NM WIDER, 1 MV MORE GATE DRIVE
vg g 0 {vcm}
vg4 g4 0 {vcm+1m}
vd4 d4 0 {vdd/2}
vd d 0 {vdd/2}
vd2 d2 0 {vdd/2}
vd3 d3 0 {vdd/2}
xnom d g 0 0 sg13_lv_nmos w=12u l=1.0u ng=6
xlong d2 g 0 0 sg13_lv_nmos w=12u l=1.002u ng=6
xwide d3 g 0 0 sg13_lv_nmos w=12.004u l=1.0u ng=6
xstep d4 g4 0 0 sg13_lv_nmos w=12u l=1.0u ng=6

.control
op
let id0 = -i(vd)
let dl_rel = (-i(vd2) + i(vd)) / id0
let dw_rel = (-i(vd3) + i(vd)) / id0
let gm_id = (-i(vd4) + i(vd)) / 1m / id0
print id0 gm_id dl_rel dw_rel
.endc
.end

off current of the extracted top-plate switch with VX at 0.0198 V and VCM on its drain, ff, 125 C
.lib cornerMOSlv.lib mos_ff
.temp 125
vd d 0 0.66
vs s 0 0.0198
vg g 0 0
vb b 0 0
xm s g d b sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
vd2 d2 0 0.66
vs2 s2 0 0.0198
vg2 g2 0 0
vb2 b2 0 0
xm2 s2 g2 d2 b2 sg13_lv_nmos w=0.5u l=0.13u ng=1
.control
op
print i(vs) i(vd) i(vb) i(vs2) i(vd2) i(vb2)
.endc
.end

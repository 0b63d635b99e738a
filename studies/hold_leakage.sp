Off-state leakage of an NMOS switch at the fast, hot corner
.lib cornerMOSlv.lib mos_ff
.temp 125
.param vds=0.66

* VGS = 0, VDS = 0.66 V, bulk at the source
vd1 d1 0 {vds}
vs1 s1 0 0
vb1 b1 0 0
xm1 d1 0 s1 b1 sg13_lv_nmos w=1u l=0.13u ng=1
vd2 d2 0 {vds}
vs2 s2 0 0
vb2 b2 0 0
xm2 d2 0 s2 b2 sg13_lv_nmos w=1u l=0.5u ng=1
vd3 d3 0 {vds}
vs3 s3 0 0
vb3 b3 0 0
xm3 d3 0 s3 b3 sg13_lv_nmos w=1u l=1u ng=1

.control
op
print i(vd1) i(vs1) i(vb1)
print i(vd2) i(vs2) i(vb2)
print i(vd3) i(vs3) i(vb3)
.endc
.end

load of the MSB plate in the extracted array, other plates grounded and VX floating
.lib cornerCAP.lib cap_typ
.include ../build/signoff/sar_adc/netlists/cdac.spice
vb7 b7 0 dc 0 ac 1
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbt bt 0 0
vss vss 0 0
rbias vx 0 1g
xdut vx b7 b6 b5 b4 b3 b2 b1 b0 bt vss cdac
.control
ac lin 1 1meg 1meg
let ceff = mag(i(vb7))/(2*pi*1e6)
print ceff
.endc
.end

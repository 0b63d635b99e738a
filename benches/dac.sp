capacitor array bit weights from the top-plate response

* One bottom-plate port at a time carries a 1 V AC source and every other port sits at VSS, so
* the top plate's response is that port's share of the whole top-plate capacitance. The top plate
* is biased to VCM through 1 Gohm, which at 1 MHz is over 9,000 times the array's reactance and
* leaves every weight low by under 1e-8 of itself, the same for every port.
.param rbias=1g

* SUPPLIES
vss vss 0 0
vcm cm 0 {vdd/2}
rbias vx cm {rbias}

* BOTTOM PLATES
vb7 b7 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb0 b0 0 dc 0 ac 0
vbt bt 0 dc 0 ac 0
xdut vx b7 b6 b5 b4 b3 b2 b1 b0 bt vss cdac

.control
set num_threads=1
set numdgt=10
foreach port b7 b6 b5 b4 b3 b2 b1 b0 bt
  alter v$port acmag = 1
  ac lin 1 1meg 1meg
  let weight_$port = vm(vx)
  print weight_$port
  alter v$port acmag = 0
  destroy all
end
.endc

.end

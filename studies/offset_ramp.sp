Comparator offset read from a slow input ramp, one mismatch sample a run
.lib cornerMOSlv.lib mos_tt_mismatch
.include ../build/netlist/comparator.spice
.temp 27
.option seed=1
.param vdd=1.2 vcm=0.6 span=10m
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 19.9n 40n)
vinp inp 0 pwl(0 {vcm-span} 4000n {vcm+span})
vinn inn 0 {vcm}
xdut vdd 0 clk inp inn outp outn comparator
c1 outp 0 5f
c2 outn 0 5f
.control
* the offset is -span + 2 span (k - 0.5) / 100 at the first cycle k with a positive dv
set num_threads=1
* at the default reltol of 1e-3 this long transient decides erratically within about 3 mV
option reltol=1e-5 vntol=1e-8 abstol=1e-15
tran 0.2n 4000n
let d = v(outp) - v(outn)
let k = 0
while k < 100
  let sample = 29e-9 + k*40e-9
  meas tran dv find d at=$&sample
  let k = k + 1
  echo "$&k $&dv"
end
.endc
.end

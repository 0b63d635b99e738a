comparator input-referred offset

.param vmid={vdd/2} edge=100p cload=5f
.param trial=0 preset=0
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* ONE TRIAL CYCLE
vclk clk 0 pulse(0 {vdd} 1n {edge} {edge} 1 2)
vinp inp 0 {vmid+trial/2}
vinn inn 0 {vmid-trial/2}
xdut vdd vss clk inp inn outp outn comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The SR latch is set through .ic so that every trial starts from the same state.
.ic v(outp)={vdd*preset} v(outn)={vdd-vdd*preset}

.control
* ngspice defaults to two OpenMP threads
set num_threads=1

* END CHECKS
* Each end starts from the opposite output state, so the output must really move.
let low = -supply/4
let high = supply/4
let low_end = 0
let high_end = 0

alterparam trial = $&low
alterparam preset = 1
reset
tran 20p 11n
let last = length(time) - 1
let const.low_end = v(outn)[last] gt v(outp)[last]
destroy all

alterparam trial = $&high
alterparam preset = 0
reset
tran 20p 11n
let last = length(time) - 1
let const.high_end = v(outp)[last] gt v(outn)[last]
destroy all

* BISECTION
* 14 steps leave 0.04 mV of interval at 1.32 V. A trial that has not resolved by the
* read reads low, which is harmless because it lies that close to the trip point.
alterparam preset = 0
if low_end and high_end
  repeat 14
    let middle = (low + high)/2
    alterparam trial = $&middle
    reset
    tran 20p 11n
    let last = length(time) - 1
    if v(outp)[last] gt v(outn)[last]
      let const.high = middle
    else
      let const.low = middle
    end
    destroy all
  end

  * INP - INN at the trip point, positive when INP must be higher for OUTP to rise
  let offset_mv = 500*(low + high)
  print offset_mv
else
  echo offset search failed: no flip between -vdd/4 and +vdd/4
end
.endc

.end

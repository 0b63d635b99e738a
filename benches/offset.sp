comparator input-referred offset

.param vmid={vdd/2} edge=100p cload=5f
.param preset=1
.csparam supply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* ONE TRIAL CYCLE
* The inputs are DC sources that alter sets between trials, so the deck is loaded only when
* the preset changes.
vclk clk 0 pulse(0 {vdd} 200p {edge} {edge} 1 2)
vinp inp 0 dc {vmid}
vinn inn 0 dc {vmid}
xdut vdd vss clk inp inn outp outn comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The SR latch is set through .ic so that every trial starts from the same state.
.ic v(outp)={vdd*preset} v(outn)={vdd-vdd*preset}

.control
* ngspice defaults to two OpenMP threads
set num_threads=1

let mid = supply/2
let low_end = 0
let high_end = 0

* END CHECKS
* Each end starts from the opposite output state, so the output must really move. The first
* bracket of VDD / 128 either side holds every offset of a working cell. When either end
* fails to flip, both ends are checked again at VDD / 4.
foreach divider 128 4
  if not (low_end and high_end)
    let low = -supply/$divider
    let high = supply/$divider

    let input = mid + low/2
    alter vinp dc = $&input
    let input = mid - low/2
    alter vinn dc = $&input
    tran 20p 3.2n
    let last = length(time) - 1
    let const.low_end = v(outn)[last] gt v(outp)[last]
    destroy all

    alterparam preset = 0
    reset
    let input = mid + high/2
    alter vinp dc = $&input
    let input = mid - high/2
    alter vinn dc = $&input
    tran 20p 3.2n
    let last = length(time) - 1
    let const.high_end = v(outp)[last] gt v(outn)[last]
    destroy all

    if not (low_end and high_end)
      alterparam preset = 1
      reset
    end
  end
end

* BISECTION
* Both brackets end at VDD / 16384, 0.08 mV at 1.32 V, after 8 or 13 steps. A trial that has
* not resolved by the read reads low, which is harmless because it lies that close to the
* trip point.
if low_end and high_end
  while high - low gt supply/10000
    let middle = (low + high)/2
    let input = mid + middle/2
    alter vinp dc = $&input
    let input = mid - middle/2
    alter vinn dc = $&input
    tran 20p 3.2n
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

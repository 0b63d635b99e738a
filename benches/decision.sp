comparator decision time at half-LSB overdrive

.param lsb={vdd/256} overdrive={lsb/2}
.param vmid={vdd/2} shift=0.25
.param period=60n edge=100p ramp=1n cload=5f
.param trial=0 preset=0
.csparam supply={vdd}
.csparam period={period}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TIMED CYCLES
* Every case takes two cycles, a decision of the opposite sign and then the timed one, because
* the SR latch only moves when the sign changes. The sign runs - + + - by cycle, and the common
* mode steps to vmid+shift at cycle 4 and to vmid-shift at cycle 8.
vclk clk 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
vcm cm 0 pwl(0 {vmid}
+ {4*period+period/6} {vmid} {4*period+period/6+ramp} {vmid+shift}
+ {8*period+period/6} {vmid+shift} {8*period+period/6+ramp} {vmid-shift})
vinp inp cm pulse({-overdrive/2} {overdrive/2} {period+period/6} {ramp} {ramp} {2*period-ramp} {4*period})
vinn inn cm pulse({overdrive/2} {-overdrive/2} {period+period/6} {ramp} {ramp} {2*period-ramp} {4*period})
xdut vdd vss clk inp inn outp outn comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* OFFSET TRIAL
vclk_trial clk_trial 0 pulse(0 {vdd} 1n {edge} {edge} 1 2)
vinp_trial inp_trial 0 {vmid+trial/2}
vinn_trial inn_trial 0 {vmid-trial/2}
xtrial vdd vss clk_trial inp_trial inn_trial outp_trial outn_trial comparator
cloadp_trial outp_trial 0 {cload}
cloadn_trial outn_trial 0 {cload}

* The SR latch is set through .ic so that every trial starts from the same state.
.ic v(outp_trial)={vdd*preset} v(outn_trial)={vdd-vdd*preset}

.control
* ngspice defaults to two OpenMP threads
set num_threads=1

* DECISION TIMES
let stop = 12*period
tran 20p $&stop
let half = supply/2
let worst = 0
let measured = 0
let out_pos = v(outp)
let out_neg = v(outn)
let cycle = 1
foreach level mid high low
  foreach sign pos neg
    let start = (cycle + 0.25)*period
    let delay = -1
    meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ out_{$sign} val=$&half rise=1 td=$&start > /dev/null
    if delay gt 0
      let decision_{$sign}_{$level}_ns = 1e9*delay
      print decision_{$sign}_{$level}_ns
      let measured = measured + 1
    end
    if delay gt worst
      let worst = delay
    end
    let cycle = cycle + 2
  end
end

if measured eq 6
  let decision_ns = 1e9*worst
  print decision_ns
else
  echo decision missing in some case
end
destroy all

* OFFSET END CHECKS
let low = -supply/4
let high = supply/4
let low_end = 0
let high_end = 0

alterparam trial = $&low
alterparam preset = 1
reset
tran 20p 11n
let last = length(time) - 1
let const.low_end = v(outn_trial)[last] gt v(outp_trial)[last]
destroy all

alterparam trial = $&high
alterparam preset = 0
reset
tran 20p 11n
let last = length(time) - 1
let const.high_end = v(outp_trial)[last] gt v(outn_trial)[last]
destroy all

* OFFSET BISECTION
alterparam preset = 0
if low_end and high_end
  repeat 14
    let middle = (low + high)/2
    alterparam trial = $&middle
    reset
    tran 20p 11n
    let last = length(time) - 1
    if v(outp_trial)[last] gt v(outn_trial)[last]
      let const.high = middle
    else
      let const.low = middle
    end
    destroy all
  end
  let offset_nominal_mv = 500*(low + high)
  print offset_nominal_mv
else
  echo offset search failed: no flip between -vdd/4 and +vdd/4
end
.endc

.end

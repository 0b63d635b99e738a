comparator decision time at half-LSB overdrive

.param lsb={vdd/256} overdrive={lsb/2}
.param vmid={vdd/2} shift=0.25
.param period=60n edge=100p ramp=1n cload=5f
.param timed=1 trial=0 preset=0
.csparam supply={vdd}
.csparam period={period}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* TIMED CYCLES
* Every case takes two cycles, a decision of the opposite sign and then the timed one, because
* the SR latch only moves when the sign changes. The sign runs - + + - by cycle, and the common
* mode steps to vmid+shift at cycle 4 and to vmid-shift at cycle 8.
* With timed=0 the same sources give one offset trial, a single clock edge at 0.2 ns with a
* steady difference of trial between the inputs. One comparator serves both, because a second
* one idling through the other's transient doubles the time of every step.
.param clock_start={timed ? period/2 : 200p} clock_high={timed ? period/2-edge : 1} clock_period={timed ? period : 2}
.param swing={timed*overdrive/2} step={timed*shift}
vclk clk 0 pulse(0 {vdd} {clock_start} {edge} {edge} {clock_high} {clock_period})
vcm cm 0 pwl(0 {vmid}
+ {4*period+period/6} {vmid} {4*period+period/6+ramp} {vmid+step}
+ {8*period+period/6} {vmid+step} {8*period+period/6+ramp} {vmid-step})
vinp inp cm pulse({trial/2-swing} {trial/2+swing} {period+period/6} {ramp} {ramp} {2*period-ramp} {4*period})
vinn inn cm pulse({swing-trial/2} {-swing-trial/2} {period+period/6} {ramp} {ramp} {2*period-ramp} {4*period})
xdut vdd vss clk inp inn outp outn comparator
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* The SR latch is set through .ic so that every offset trial starts from the same state. The
* timed cycles start from OUTN high, where the first decision leaves it anyway.
.ic v(outp)={vdd*preset} v(outn)={vdd-vdd*preset}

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
* The search of the offset bench, with the trial set by alterparam because the inputs are
* pulse sources.
alterparam timed = 0
let low_end = 0
let high_end = 0
foreach divider 128 4
  if not (low_end and high_end)
    let low = -supply/$divider
    let high = supply/$divider

    alterparam trial = $&low
    alterparam preset = 1
    reset
    tran 20p 3.2n
    let last = length(time) - 1
    let const.low_end = v(outn)[last] gt v(outp)[last]
    destroy all

    alterparam trial = $&high
    alterparam preset = 0
    reset
    tran 20p 3.2n
    let last = length(time) - 1
    let const.high_end = v(outp)[last] gt v(outn)[last]
    destroy all
  end
end

* OFFSET BISECTION
* One step more than the offset bench, to VDD / 32768, because the nominal offset is far
* below the spread of the samples.
if low_end and high_end
  while high - low gt supply/20000
    let middle = (low + high)/2
    alterparam trial = $&middle
    reset
    tran 20p 3.2n
    let last = length(time) - 1
    if v(outp)[last] gt v(outn)[last]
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

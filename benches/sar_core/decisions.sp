* sar_comparator: threshold at the first and at the twelfth decision of a conversion, and its power at tt
xcomp xc vcm ibias az1 az2 conv latch comp vddcomp vss sar_comparator
xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches

* X's sampling capacitance in kit MIM, its bottom plate driven by the search, as in offset.sp
xcx x drive sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
vdrive drive 0 dc 0

* the reference current and the comparator's power at tt of designs/sar_core/sizing.json
* (tests/test_offsetbench.py holds both equal)
.param iref=109.67n power_nw=1260.17

vdd vdd 0 {vdd}
vddcomp vddcomp 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
iref vddcomp ibias {iref}
vin vin 0 {0.1*vdd}

* seven conversions in a row at the phases of designs/sar_core/sizing.json from 360 us of the period
* on, one every 142.5 us (19 bit cycles, so that LATCH keeps its phase): 5 us with the tails off,
* az1, az2, the end of sampling and 12 bit cycles with LATCH from half to 0.9 of each
.param tperiod=142.5u taz1=5u taz2=25u taz2end=45u thold=45u tconv=45.1u tcycle=7.5u tlast=135.1u tedge=20n
.param fire=0.5 release=0.9
vrst rst 0 0
vsamp samp 0 pulse({vdd} 0 {thold} {tedge} {tedge} {tperiod-thold-2*tedge} {tperiod})
vaz1 az1 0 pulse(0 {vdd} {taz1} {tedge} {tedge} {taz2-taz1-tedge} {tperiod})
vaz2 az2 0 pulse(0 {vdd} {taz2+tedge} {tedge} {tedge} {taz2end-taz2-2*tedge} {tperiod})
vconv conv 0 pulse(0 {vdd} {tconv} {tedge} {tedge} {tlast-tconv-tedge} {tperiod})
vclock clock 0 pulse(0 {vdd} {tconv+fire*tcycle} {tedge} {tedge} {(release-fire)*tcycle-tedge} {tcycle})
blatch latch 0 v = v(clock) * u(v(conv) - {vdd/2})
vb11 b11 0 0
vb10 b10 0 0
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

* decisions at 10 ns steps agree with 5 ns to 0.001 LSB; 20 ns moves them by tenths of an LSB
.option reltol=1e-4
.csparam supply={vdd}
.csparam cycle={tcycle}
.csparam start={tconv}
.csparam fire={fire}
.csparam release={release}
.csparam period={tperiod}
.csparam predicted_nw={power_nw}

.control
set num_threads=1
set numdgt=8

let lsb = supply / 4096
let decisions = 12
let conversions = 7

* conversion 0 finds the threshold by the successive approximation of offset.sp over 32 LSB either
* side of VCM. Conversions 1 to 6 halve two intervals of 0.25 LSB either side of it at once, one
* for the first decision and one for the twelfth; decisions 2 to 11 alternate as the code 1010...
* does, at 2048 / 3 / 2^(k-2) LSB from the threshold. Each trial of the first and twelfth decision
* is aimed less the miss of the last conversion's trial at the same decision
let finish = (conversions - 1) * period + start + decisions * cycle
let missed = 0
let mid = 0
let level = 0
let gain = 1
let found = 0
let firstlow = -0.25 * lsb
let firsthigh = 0.25 * lsb
let lastlow = -0.25 * lsb
let lasthigh = 0.25 * lsb
let firsterr = 0
let lasterr = 0
let c = 0
while c < conversions
  let base = c * period + start
  if c = 0
    let low = -32 * lsb
    let high = 32 * lsb
    let trial = 0
  else
    let trial = found + (firstlow + firsthigh) / 2
  end

  * pauses as in offset.sp: X read 40 ns after SAMP falls, moved and read again 10 ns before CONV,
  * the drive's gain onto X measured in conversion 0 only
  delete all
  let next = base - 40n
  stop when time ge $&next
  if c = 0
    tran 10n $&finish 0 10n
    let mid = v(vcm)[length(v(vcm)) - 1]
  else
    resume
  end
  let missed = max(missed, abs(time[length(time) - 1] - next))
  let held = v(x)[length(v(x)) - 1] - mid
  let level = level + (trial - held) / gain
  alter vdrive dc = level
  delete all
  let next = base - 10n
  stop when time ge $&next
  resume
  let missed = max(missed, abs(time[length(time) - 1] - next))
  let moved = v(x)[length(v(x)) - 1] - mid
  if c = 0
    let gain = (moved - held) / (trial - held)
  end

  let k = 0
  while k < decisions
    if c > 0
      if k = 0
        let target = found + (firstlow + firsthigh) / 2
        let trial = target - firsterr
      else
        if k = decisions - 1
          let target = found + (lastlow + lasthigh) / 2
          let trial = target - lasterr
        else
          let sense = 1 - 2 * (k - 2 * floor(k / 2))
          let trial = found - sense * 2048 / 3 / 2^(k - 1) * lsb
        end
      end
    end
    delete all
    let next = base + k * cycle + 200n * (k eq 0)
    stop when time ge $&next
    resume
    let missed = max(missed, abs(time[length(time) - 1] - next))
    let xstart = v(x)[length(v(x)) - 1] - mid
    let level = level + (trial - xstart) / gain
    alter vdrive dc = level

    delete all
    let next = base + (k + fire) * cycle - 20n
    stop when time ge $&next
    resume
    let missed = max(missed, abs(time[length(time) - 1] - next))
    let xnow = v(x)[length(v(x)) - 1] - mid

    delete all
    let next = base + (k + release - 0.05) * cycle
    stop when time ge $&next
    resume
    let missed = max(missed, abs(time[length(time) - 1] - next))
    let high_decided = 0
    let decided = v(comp)[length(v(comp)) - 1]
    if decided > supply / 2
      let high_decided = 1
    end
    if c = 0
      if high_decided = 1
        let high = min(high, xnow)
      else
        let low = max(low, xnow)
      end
      let trial = (low + high) / 2
    else
      if k = 0
        let firsterr = xnow - trial
        if high_decided = 1
          let firsthigh = min(firsthigh, xnow - found)
        else
          let firstlow = max(firstlow, xnow - found)
        end
      end
      if k = decisions - 1
        let lasterr = xnow - trial
        if high_decided = 1
          let lasthigh = min(lasthigh, xnow - found)
        else
          let lastlow = max(lastlow, xnow - found)
        end
      end
    end
    let k = k + 1
  end
  if c = 0
    let found = (low + high) / 2
    let found_lsb = found / lsb
    let low_lsb = low / lsb
    let high_lsb = high / lsb
    echo search_low_lsb = $&low_lsb
    echo search_high_lsb = $&high_lsb
    if abs(found_lsb) > 31.9
      meas tran threshold_beyond_the_span find v(no_such_node) at=1n
    end
  end
  let c = c + 1
end
delete all
resume
if missed > 15n
  meas tran pause_missed find v(no_such_node) at=1n
end

* each interval must have met both senses and end within 0.02 LSB
let first_low_lsb = (found + firstlow) / lsb
let first_high_lsb = (found + firsthigh) / lsb
let twelfth_low_lsb = (found + lastlow) / lsb
let twelfth_high_lsb = (found + lasthigh) / lsb
echo first_low_lsb = $&first_low_lsb
echo first_high_lsb = $&first_high_lsb
echo twelfth_low_lsb = $&twelfth_low_lsb
echo twelfth_high_lsb = $&twelfth_high_lsb
let first_lsb = (first_low_lsb + first_high_lsb) / 2
let twelfth_lsb = (twelfth_low_lsb + twelfth_high_lsb) / 2
if abs(first_lsb - found_lsb) > 0.24
  echo the threshold of the first decision lies beyond 0.25 LSB from the search
  echo beyond_span = 1
  echo history_lsb = 0.25
else
  if abs(twelfth_lsb - found_lsb) > 0.24
    echo the threshold of the twelfth decision lies beyond 0.25 LSB from the search
    echo beyond_span = 1
    echo history_lsb = 0.25
  else
    if first_high_lsb - first_low_lsb > 0.02
      meas tran first_interval_wider_than_resolution find v(no_such_node) at=1n
    end
    if twelfth_high_lsb - twelfth_low_lsb > 0.02
      meas tran twelfth_interval_wider_than_resolution find v(no_such_node) at=1n
    end
    let history_lsb = abs(twelfth_lsb - first_lsb)
    echo beyond_span = 0
    echo found_lsb = $&found_lsb
    echo first_lsb = $&first_lsb
    echo twelfth_lsb = $&twelfth_lsb
    echo history_lsb = $&history_lsb
  end
end

* power over one period of 500 us: conversion 0's az1, az2 and bit cycles as simulated, the tails'
* off current for the rest, read over the last 4 us before conversion 1's az1
meas tran on_a avg i(vddcomp) from=5u to=135.1u
meas tran off_a avg i(vddcomp) from=143.5u to=147.4u
let power_nw = -supply * (on_a * 130.1u + off_a * (500u - 130.1u)) / 500u * 1e9
let power_ratio = abs(predicted_nw - power_nw) / (0.2 * power_nw)
echo power_nw = $&power_nw
echo power_ratio = $&power_ratio
.endc
.end

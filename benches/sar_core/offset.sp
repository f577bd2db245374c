* sar_comparator: residual offset after auto-zero, found by a successive approximation on its own decisions
xcomp xc vcm ibias az1 az2 conv latch comp vddcomp vss sar_comparator
xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches

* X's sampling capacitance (2519 fF in designs/sar_core/sizing.json) in kit MIM; its bottom plate
* moves X from the sampled input to each trial of the search
xcx x drive sky130_fd_pr__cap_mim_m3_1 w=35.5 l=35.5
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
vdrive drive 0 dc 0

* the reference current of designs/sar_core/sizing.json (tests/test_offsetbench.py holds it equal)
.param iref=109.67n

vdd vdd 0 {vdd}
vddcomp vddcomp 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
iref vddcomp ibias {iref}

* the input sampled near VREFN, far from VCM, through az1 and az2
vin vin 0 {0.1*vdd}

* phases of designs/sar_core/sizing.json from 360 us of the period on (tests/test_offsetbench.py
* holds them equal): az1, az2, the end of sampling and the bit cycles with LATCH from half to 0.9
.param taz1=5u taz2=25u taz2end=45u thold=45u tconv=45.1u tcycle=7.5u tedge=20n
.param fire=0.5 release=0.9
vrst rst 0 0
vsamp samp 0 pwl(0 {vdd} {thold} {vdd} {thold+tedge} 0)
vaz1 az1 0 pwl(0 0 {taz1} 0 {taz1+tedge} {vdd} {taz2} {vdd} {taz2+tedge} 0)
vaz2 az2 0 pwl(0 0 {taz2+tedge} 0 {taz2+2*tedge} {vdd} {taz2end} {vdd} {taz2end+tedge} 0)
vconv conv 0 pwl(0 0 {tconv} 0 {tconv+tedge} {vdd})
vlatch latch 0 pulse(0 {vdd} {tconv+fire*tcycle} {tedge} {tedge} {(release-fire)*tcycle-tedge} {tcycle})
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

.option reltol=1e-4
.csparam supply={vdd}
.csparam cycle={tcycle}
.csparam start={tconv}
.csparam fire={fire}
.csparam release={release}

.control
set num_threads=1
set numdgt=8

* the search spans 32 LSB either side of VCM in the conversion's 12 decisions, 64 / 2^12 = 0.016 LSB
let lsb = supply / 4096
let span = 32 * lsb
let decisions = 12

* the run pauses at each time in turn, set as it goes; a pause that lands 15 ns or more after its
* time, past the 10 ns step, voids the run. The drive's gain onto X is measured between the end of sampling and CONV: X is
* read 40 ns after SAMP falls, moved to about VCM and read again 30 ns later
let finish = start + decisions * cycle
let missed = 0
let next = start - 40n
stop when time ge $&next
tran 10n $&finish 0 10n
let missed = max(missed, abs(time[length(time) - 1] - next))
let mid = v(vcm)[length(v(vcm)) - 1]
let held = v(x)[length(v(x)) - 1] - mid
let level = -held
alter vdrive dc = level
delete all
let next = start - 10n
stop when time ge $&next
resume
let missed = max(missed, abs(time[length(time) - 1] - next))
let moved = v(x)[length(v(x)) - 1] - mid
let gain = (moved - held) / level

* each trial is set from X as it stands at the start of its cycle (the first 200 ns after CONV,
* once X and XC have shared their charge), X is read 20 ns before LATCH fires and COMP 0.05 of a
* cycle before LATCH falls; the search keeps the measured X of the last decision of each sense
let low = -span
let high = span
let trial = 0
let k = 0
while k < decisions
  delete all
  let next = start + k * cycle + 200n * (k eq 0)
  stop when time ge $&next
  resume
  let missed = max(missed, abs(time[length(time) - 1] - next))
  let xstart = v(x)[length(v(x)) - 1] - mid
  let level = level + (trial - xstart) / gain
  alter vdrive dc = level

  delete all
  let next = start + (k + fire) * cycle - 20n
  stop when time ge $&next
  resume
  let missed = max(missed, abs(time[length(time) - 1] - next))
  let xnow = v(x)[length(v(x)) - 1] - mid

  delete all
  let next = start + (k + release - 0.05) * cycle
  stop when time ge $&next
  resume
  let missed = max(missed, abs(time[length(time) - 1] - next))
  let decided = v(comp)[length(v(comp)) - 1]
  if decided > supply / 2
    let high = min(high, xnow)
  else
    let low = max(low, xnow)
  end
  let trial = (low + high) / 2
  let k = k + 1
end
delete all
resume
if missed > 15n
  meas tran pause_missed find v(no_such_node) at=1n
end

* a search that met one sense only brackets the threshold by the span and a bound: it prints the
* span as a bound of the offset, with beyond_span = 1, and no signed offset. An interval wider than
* 0.02 LSB, or one whose ends cross, voids the run
let gain_to_x = gain
let low_lsb = low / lsb
let high_lsb = high / lsb
echo gain_to_x = $&gain_to_x
echo low_lsb = $&low_lsb
echo high_lsb = $&high_lsb
if high_lsb > 31.9999
  echo threshold above the span of 32 LSB
  echo beyond_span = 1
  echo offset_lsb = 32
else
  if low_lsb < -31.9999
    echo threshold below the span of -32 LSB
    echo beyond_span = 1
    echo offset_lsb = 32
  else
    let interval_lsb = high_lsb - low_lsb
    echo interval_lsb = $&interval_lsb
    if interval_lsb > 0.02
      meas tran interval_wider_than_resolution find v(no_such_node) at=1n
    end
    if interval_lsb < 0
      meas tran decisions_cross find v(no_such_node) at=1n
    end
    let signed_lsb = (low_lsb + high_lsb) / 2
    let offset_lsb = abs(signed_lsb)
    echo beyond_span = 0
    echo signed_lsb = $&signed_lsb
    echo offset_lsb = $&offset_lsb
  end
end
.endc
.end

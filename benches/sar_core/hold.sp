* sar_switches and sar_dac: droop at X over the hold, input at VREFN, mid-scale and VREFP
xdac x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vss sar_dac
xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches

* ngspice puts gmin (1e-12 S) across every junction, 1.8 pA at 1.8 V and more than twenty times
* the models' own junction current at 85 C (tables/switch_leakage.csv), so it is lowered for the
* floating nodes
* and a droop of tens of microvolts needs a tighter tolerance than the default 1e-3
.options gmin=1e-15 reltol=1e-5 vntol=1e-9 abstol=1e-14

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vin vin 0 0

* phases of designs/sar_core/sizing.json (tests/test_switches.py holds them equal)
.param tpurge=5u tsample=5.1u thold=405u tconv=405.1u tcycle=7.5u tlast=495.1u tedge=20n
vrst rst 0 pwl(0 {vdd} {tpurge} {vdd} {tpurge+tedge} 0)
vsamp samp 0 pwl(0 0 {tsample} 0 {tsample+tedge} {vdd} {thold} {vdd} {thold+tedge} 0)
vconv conv 0 pwl(0 0 {tconv} 0 {tconv+tedge} {vdd} {tlast} {vdd} {tlast+tedge} 0)

* the comparator holds its input at VCM until just before the isolation gate closes; a bench
* switch stands in for its auto-zero switch and 10 fF for its input
vazhold azhold 0 pwl(0 {vdd} {tconv-50n} {vdd} {tconv-50n+tedge} 0)
sxc xc vcm azhold 0 azswitch
.model azswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1e15
cxc xc 0 10f

* after the first decision the bit lines take the pattern that brings X to VCM for this input
* meas keeps seven digits, so X is read as its distance from VCM in mV
bprobe offset 0 v = (v(x) - v(vcm)) * 1000

vwindow window 0 pwl(0 0 {tconv+tcycle} 0 {tconv+tcycle+tedge} 1)
vlow low 0 0
vhigh high 0 0
bb11 b11 0 v = {vdd} * v(window) * v(high)
bb10 b10 0 v = {vdd} * (1 - v(window) * v(low))
bb9 b9 0 v = {vdd} * (1 - v(window) * v(low))
bb8 b8 0 v = {vdd} * (1 - v(window) * v(low))
bb7 b7 0 v = {vdd} * (1 - v(window) * v(low))
bb6 b6 0 v = {vdd} * (1 - v(window) * v(low))
bb5 b5 0 v = {vdd} * (1 - v(window) * v(low))
bb4 b4 0 v = {vdd} * (1 - v(window) * v(low))
bb3 b3 0 v = {vdd} * (1 - v(window) * v(low))
bb2 b2 0 v = {vdd} * (1 - v(window) * v(low))
bb1 b1 0 v = {vdd} * (1 - v(window) * v(low))
bb0 b0 0 v = {vdd} * (1 - v(window) * v(low))

.control
set num_threads=1
set numdgt=12
setplot const
let supply = @vdd[dc]
let lsb = supply / 4096
let inputs = vector(3) * supply / 2
let droops = vector(3)
let index = 0

* X is read from a microsecond after the pattern changes to the last decision, and the drift is
* scaled to the whole hold; the first bit cycle still holds the tail of the sampling edge, which
* the sample bench counts
let scale = (495.1u - 405u) / (495u - 413.6u)
while index < 3
  let value = inputs[index]
  let at_low = index eq 0
  let at_high = index eq 2
  alter vin dc = $&value
  alter vlow dc = $&at_low
  alter vhigh dc = $&at_high
  tran 20n 495u
  meas tran held find v(offset) at=413.6u
  meas tran closed find v(offset) at=495u
  let const.droops[const.index] = (closed - held) / 1000 * const.scale / const.lsb
  setplot const
  let index = index + 1
end

let droop_vrefn_lsb = droops[0]
let droop_mid_lsb = droops[1]
let droop_vrefp_lsb = droops[2]
let droop_lsb = vecmax(abs(droops))
print droop_lsb droop_vrefn_lsb droop_mid_lsb droop_vrefp_lsb
.endc
.end

* sar_switches and sar_dac: sampling pedestal at X over the input range
xdac x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vss sar_dac
xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches

* ngspice puts gmin (1e-12 S) across every junction, 1.8 pA at 1.8 V and more than twenty times
* the models' own junction current at 85 C (tables/switch_leakage.csv), so it is lowered for the
* floating nodes
.options gmin=1e-15

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vin vin 0 {vdd/2}

* sampling pattern: MSB bottom plate at VREFP, the others at VREFN
vb11 b11 0 0
vb10 b10 0 {vdd}
vb9 b9 0 {vdd}
vb8 b8 0 {vdd}
vb7 b7 0 {vdd}
vb6 b6 0 {vdd}
vb5 b5 0 {vdd}
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

* purge, then sample long enough to settle at ss_cold, then open with the sequencer's 20 ns edge;
* the comparator's input is released 50 ns later and the isolation gate closes 0.1 us after the
* input gate opens, as in the timing of designs/sar_core/sizing.json
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
vsamp samp 0 pwl(0 0 1.1u 0 1.12u {vdd} 30u {vdd} 30.02u 0)
vconv conv 0 pwl(0 0 30.1u 0 30.12u {vdd})

* the comparator holds its input at VCM until just before the isolation gate closes; a bench
* switch stands in for its auto-zero switch and 10 fF for its input
vazhold azhold 0 pwl(0 {vdd} 30.05u {vdd} 30.07u 0)
sxc xc vcm azhold 0 azswitch
.model azswitch sw vt={vdd/2} vh=0.1 ron=1k roff=1e15
cxc xc 0 10f

* meas keeps seven digits, so X is read as its distance from the input in mV, 70 ns after the
* input gate opens and again at the MSB decision a bit cycle later
bprobe pedestal 0 v = (v(x) - v(vin)) * 1000

.control
set num_threads=1
setplot const
let supply = @vdd[dc]
let lsb = supply / 4096
let inputs = vector(9) * supply / 8
let pedestals = vector(9)
let decisions = vector(9)
let index = 0

* tran switches to its own plot, so the results are kept in const
while index < 9
  let value = inputs[index]
  alter vin dc = $&value
  tran 5n 37.7u
  meas tran opened find v(pedestal) at=30.09u
  meas tran decided find v(pedestal) at=37.6u
  let const.pedestals[const.index] = opened
  let const.decisions[const.index] = decided
  setplot const
  let index = index + 1
end

* straight-line fits of the pedestal (mV) against the input (V)
let xmean = mean(inputs)
let spread = mean((inputs - xmean) * (inputs - xmean))
let ymean = mean(pedestals)
let slope = mean((inputs - xmean) * (pedestals - ymean)) / spread
let pedestal_residual_lsb = vecmax(abs(pedestals - ymean - slope * (inputs - xmean))) / (lsb * 1000)
let pedestal_slope = 1 + slope / 1000
let pedestal_mid_mv = ymean + slope * (supply / 2 - xmean)
let ymean = mean(decisions)
let slope = mean((inputs - xmean) * (decisions - ymean)) / spread
let decision_residual_lsb = vecmax(abs(decisions - ymean - slope * (inputs - xmean))) / (lsb * 1000)
let decision_slope = 1 + slope / 1000
print pedestal_residual_lsb pedestal_slope pedestal_mid_mv decision_residual_lsb decision_slope
.endc
.end

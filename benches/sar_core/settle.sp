* sar_switches and sar_dac: bit-line settling at X, MSB and sub-array MSB
xdac x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vss sar_dac
xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches

* ngspice puts gmin (1e-12 S) across every junction, 1.8 pA at 1.8 V and more than twenty times
* the models' own junction current at 85 C (tables/switch_leakage.csv), so it is lowered for the
* floating nodes
* and an error of tens of microvolts needs a tighter tolerance than the default 1e-3
.options gmin=1e-15 reltol=1e-5 vntol=1e-9 abstol=1e-14

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}

* an input just above VCM, so that the MSB step takes X to just above VREFN, where a kick below
* the rail would open the junctions on X
vin vin 0 {vdd/2 + vdd/256}

* purge, sample, then the MSB falls to VREFN at 25 us and D5 rises to VREFP at 50 us (7.5 us bit cycle)
.param tcycle=7.5u tedge=20n tmsb=25u tsub=50u
vrst rst 0 pwl(0 {vdd} 1u {vdd} {1u+tedge} 0)
vsamp samp 0 pwl(0 0 1.1u 0 {1.1u+tedge} {vdd} 20u {vdd} {20u+tedge} 0)
vconv conv 0 pwl(0 0 20.1u 0 {20.1u+tedge} {vdd})
vb11 b11 0 pwl(0 0 {tmsb} 0 {tmsb+tedge} {vdd})
vb10 b10 0 {vdd}
vb9 b9 0 {vdd}
vb8 b8 0 {vdd}
vb7 b7 0 {vdd}
vb6 b6 0 {vdd}
vb5 b5 0 pwl(0 {vdd} {tsub} {vdd} {tsub+tedge} 0)
vb4 b4 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}

* meas keeps seven digits, so X is read as its distance from VCM in mV
bprobe offset 0 v = (v(x) - v(vcm)) * 1000

.control
set num_threads=1
set numdgt=12
tran 5n 72.6u
let supply = v(vdd)[0]
let lsb = supply / 4096

* each step is judged at half a bit cycle against X two bit cycles after the edge
meas tran msb_half find v(offset) at=28.76u
meas tran msb_final find v(offset) at=40.01u
meas tran sub_half find v(offset) at=53.76u
meas tran sub_final find v(offset) at=65.01u
meas tran x_lowest min v(x) from=24u to=40u
let msb_lsb = abs(msb_half - msb_final) / 1000 / lsb
let sub_lsb = abs(sub_half - sub_final) / 1000 / lsb
let bitline_lsb = max(msb_lsb, sub_lsb)
let x_lowest_mv = x_lowest * 1000
print bitline_lsb msb_lsb sub_lsb x_lowest_mv
.endc
.end

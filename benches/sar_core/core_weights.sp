* sar_core bit-line weights at X, on the assembled core, X and Y floating
.include header.spice
.include cells.spice

* the reference current of designs/sar_core/sizing.json; the comparator only needs a bias point here
.param iref=109.67n

* the core in the conversion state: RST, SAMP, both AZ phases, CONV and LATCH low, so X and Y float
* and XC is cut off from X; the bit-line controls in the sampling pattern (D11 at VREFP, the rest at VREFN)
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vin vin 0 {vdd/2}
ibias vdd ibias {iref}
vrst rst 0 0
vsamp samp 0 0
vaz1 az1 0 0
vaz2 az2 0 0
vconv conv 0 0
vlatch latch 0 0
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

xcore vdd vss vrefp vrefn vcm vin ibias rst samp az1 az2 conv latch
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp sar_core

* each bit line is held at the level that its driver gives it, by a source on the core's labelled
* net (a top-level node named xcore.NET is that net of the flattened core); the AC drive of one line
* at a time moves X by that bit's weight. The line's own driver only adds current into the source.
vd11 xcore.d11 0 dc {vdd} ac 0
vd10 xcore.d10 0 dc 0 ac 0
vd9 xcore.d9 0 dc 0 ac 0
vd8 xcore.d8 0 dc 0 ac 0
vd7 xcore.d7 0 dc 0 ac 0
vd6 xcore.d6 0 dc 0 ac 0
vd5 xcore.d5 0 dc 0 ac 0
vd4 xcore.d4 0 dc 0 ac 0
vd3 xcore.d3 0 dc 0 ac 0
vd2 xcore.d2 0 dc 0 ac 0
vd1 xcore.d1 0 dc 0 ac 0
vd0 xcore.d0 0 dc 0 ac 0

* X and Y float in the converter. The switches' leakage would carry a floating node far from VCM
* at DC, so 1 MH to VCM holds each at VCM for the operating point of a conversion; at 1 MHz it
* loads X (2.6 pF) by about 1e-8 of its admittance
lx xcore.x vcm 1e6
ly xcore.y vcm 1e6

.control
set num_threads=1
set numdgt=12

* alter on a source keeps the sample's mismatch; @v[acmag] would set dc instead
foreach bit d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  alter v$bit ac = 1
  ac lin 1 1meg 1meg
  let weight_$bit = real(v(xcore.x))
  print weight_$bit
  alter v$bit ac = 0
end
.endc
.end

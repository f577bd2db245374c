* made-up sar_core for the power bench: resistors that draw a known power from VDD, VREFP and VCM,
* IBIAS into a resistor, and a comparator on an ideal DAC, X = VIN + VREF (P - 2048) / 4096 with P the
* complement of B11..B0; the test sets vdd
.subckt sar_core vdd vss vrefp vrefn vcm vin ibias rst samp az1 az2 conv latch
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp
rsupply vdd vss 1meg
rreference vrefp vss 2meg
rcommon vcm vss 4meg
rbias ibias vss 1meg
bpattern pattern 0 v = 4095 - (2048 * (v(b11) > v(vdd) / 2) + 1024 * (v(b10) > v(vdd) / 2)
+ + 512 * (v(b9) > v(vdd) / 2) + 256 * (v(b8) > v(vdd) / 2) + 128 * (v(b7) > v(vdd) / 2)
+ + 64 * (v(b6) > v(vdd) / 2) + 32 * (v(b5) > v(vdd) / 2) + 16 * (v(b4) > v(vdd) / 2)
+ + 8 * (v(b3) > v(vdd) / 2) + 4 * (v(b2) > v(vdd) / 2) + 2 * (v(b1) > v(vdd) / 2) + (v(b0) > v(vdd) / 2))
bcomp comp 0 v = v(vin) + v(vrefp) * (v(pattern) - 2048) / 4096 > v(vcm) ? v(vdd) : 0
.ends

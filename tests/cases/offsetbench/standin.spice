* made-up stand-ins for the offset and decisions benches: a comparator whose threshold at XC is
* {offset} LSB while LATCH is high, plus {drift} LSB from 100 us into each 142.5 us conversion,
* ideal switches for sar_switches and a plain 2 fF/um2 capacitor for the kit MIM; the test sets
* vdd, offset and drift

.subckt sar_comparator xc vcm ibias az1 az2 conv latch comp vdd vss
.model held sw vt=0 vh=0.1 ron=100 roff=1e14
shold xc vcm hold 0 held
bhold hold 0 v = v(vdd) / 2 - v(conv)
rbias ibias vss 1meg
vlater later 0 pulse(0 1 100u 1n 1n 42u 142.5u)
bcomp comp 0 v = v(latch) > v(vdd) / 2 ? (v(xc) - v(vcm) > (offset + drift * v(later)) * v(vdd) / 4096 ? v(vdd) : 0) : v(vdd)
.ends

.subckt sar_switches x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss
.model closed sw vt=1.65 vh=0.1 ron=100 roff=1e14
sinput x vin samp 0 closed
sisolation x xc conv 0 closed
rpurge y vss 1meg
rd11 d11 vss 1meg
rd10 d10 vss 1meg
rd9 d9 vss 1meg
rd8 d8 vss 1meg
rd7 d7 vss 1meg
rd6 d6 vss 1meg
rd5 d5 vss 1meg
rd4 d4 vss 1meg
rd3 d3 vss 1meg
rd2 d2 vss 1meg
rd1 d1 vss 1meg
rd0 d0 vss 1meg
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2f * w * l}
.ends

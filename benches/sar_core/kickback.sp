* sar_latch kick: two sar_preamp with output offset storage driving sar_latch, both decisions near the threshold
* sizes of designs/sar_core/sizing.json (tests/test_latchbench.py holds them equal)
.param iref=248.792n waz=4.82 wtail=0.65 ltail=4
.param delta_lsb=0.1 lsb={vdd/4096}

* bench timing: az1 and az2 of 20 us each, then one 7.5 us bit cycle with LATCH from half to 0.9 of it
.param taz2=20u tconv=40.1u tfire=43.85u treset=46.85u tend=47.6u

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vaz1 az1 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
vaz2 az2 0 pwl(0 {vdd} 40u {vdd} 40.02u 0)
vlatch latch 0 pwl(0 0 {tfire} 0 {tfire+20n} {vdd} {treset} {vdd} {treset+20n} 0)

* tail bias of both stages: a reference of one tail device's size carries half the tail current
iref vdd bias {iref}
xref bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L={ltail} W={wtail} nf=1

* one chain for each decision; XC sits at VCM through the auto-zero and steps by delta at the conversion
vxcpos xcpos cm pwl(0 0 {tconv} 0 {tconv+20n} {delta_lsb*lsb})
vxcneg xcneg cm pwl(0 0 {tconv} 0 {tconv+20n} {-delta_lsb*lsb})

.subckt chain xc cm az1 az2 latch comp bias vdd vss waz=4.82
xfirst xc cm outp outn bias vdd vss sar_preamp
xaz1p nextp outp sky130_fd_pr__cap_mim_m3_1 w={waz} l={waz}
xaz1n nextn outn sky130_fd_pr__cap_mim_m3_1 w={waz} l={waz}
xs1p nextp az1 cm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
xs1n nextn az1 cm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
xsecond nextp nextn secondp secondn bias vdd vss sar_preamp
xaz2p latchp secondp sky130_fd_pr__cap_mim_m3_1 w={waz} l={waz}
xaz2n latchn secondn sky130_fd_pr__cap_mim_m3_1 w={waz} l={waz}
xs2p latchp az2 cm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
xs2n latchn az2 cm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
xlatch latchp latchn latch comp vdd vss sar_latch
.ends

xpos xcpos cm az1 az2 latch comppos bias vdd vss chain waz={waz}
xneg xcneg cm az1 az2 latch compneg bias vdd vss chain waz={waz}

.option reltol=1e-4

.meas tran tconv param='tconv'
.meas tran tfire param='tfire'
.meas tran treset param='treset'
.meas tran tend param='tend'
.meas tran delta_v param='delta_lsb*lsb'
.meas tran lsb_v param='lsb'

.control
set num_threads=1
tran 10n 47.8u
let kickpos = v(xpos.latchp) - v(xpos.latchn)
let kickneg = v(xneg.latchp) - v(xneg.latchn)
wrdata kick.txt kickpos kickneg v(comppos) v(compneg) v(latch)
.endc
.end

* sar_comparator kick: the latch fired near the threshold after az1 and az2, both decisions, at the labelled latch inputs
* the reference current of designs/sar_core/sizing.json (tests/test_latch.py holds it and the timing equal)
.param iref=109.67n
.param delta_lsb=0.1 lsb={vdd/4096}

* bench timing: az1 and az2 of 20 us each, then one 7.5 us bit cycle with LATCH from half to 0.9 of it
.param taz2=20u tconv=40.1u tfire=43.85u treset=46.85u tend=47.6u

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vaz1 az1 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
vaz2 az2 0 pwl(0 0 20.02u 0 20.04u {vdd} 40u {vdd} 40.02u 0)
vconv conv 0 pwl(0 0 {tconv} 0 {tconv+20n} {vdd})
vlatch latch 0 pwl(0 0 {tfire} 0 {tfire+20n} {vdd} {treset} {vdd} {treset+20n} 0)
ipos vdd ibiaspos {iref}
ineg vdd ibiasneg {iref}

* one comparator for each decision; XC sits at VCM through the auto-zero and steps by delta at the conversion
vxcpos xcpos vcm pwl(0 0 {tconv+20n} 0 {tconv+40n} {delta_lsb*lsb})
vxcneg xcneg vcm pwl(0 0 {tconv+20n} 0 {tconv+40n} {-delta_lsb*lsb})
xpos xcpos vcm ibiaspos az1 az2 conv latch comppos vdd vss sar_comparator
xneg xcneg vcm ibiasneg az1 az2 conv latch compneg vdd vss sar_comparator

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
let kickpos = v(xpos.lp) - v(xpos.ln)
let kickneg = v(xneg.lp) - v(xneg.ln)
wrdata kick.txt kickpos kickneg v(comppos) v(compneg) v(latch)
.endc
.end

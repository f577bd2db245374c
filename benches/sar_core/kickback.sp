* sar_core kick: the latch fired near the threshold after sampling, az1 and az2, both decisions, at X and at the labelled latch inputs
* the reference current of designs/sar_core/sizing.json (tests/test_latch.py holds it and the timing equal)
.param iref=109.67n

* X sits delta either side of VCM through the decision: a first pass finds how far the end of
* sampling and the isolation gate's closing move X (design review, S2), and the second samples an
* input shifted back by that much
.param delta_lsb=0.1 lsb={vdd/4096} shiftpos=0 shiftneg=0

* bench timing from 360 us of the period on: az1 and az2 of 20 us each at the end of sampling, then
* one 7.5 us bit cycle with LATCH from half to 0.9 of it
.param taz1=5u taz2=25u thold=45u tconv=45.1u tfire=48.85u treset=51.85u tend=52.6u

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vrst rst 0 0
vsamp samp 0 pwl(0 {vdd} {thold} {vdd} {thold+20n} 0)
vaz1 az1 0 pwl(0 0 {taz1} 0 {taz1+20n} {vdd} {taz2} {vdd} {taz2+20n} 0)
vaz2 az2 0 pwl(0 0 {taz2+20n} 0 {taz2+40n} {vdd} {thold} {vdd} {thold+20n} 0)
vconv conv 0 pwl(0 0 {tconv} 0 {tconv+20n} {vdd})
vlatch latch 0 pwl(0 0 {tfire} 0 {tfire+20n} {vdd} {treset} {vdd} {treset+20n} 0)
ipos vdd ibiaspos {iref}
ineg vdd ibiasneg {iref}

* the sampling pattern on the bit lines through the first decision: the MSB plates on VREFP
vb11 b11 0 0
vhigh high 0 {vdd}

* one core for each decision
vinpos vinpos vcm {delta_lsb*lsb+shiftpos}
vinneg vinneg vcm {-delta_lsb*lsb+shiftneg}
xpos vdd vss vrefp vrefn vcm vinpos ibiaspos rst samp az1 az2 conv latch
+ b11 high high high high high high high high high high high comppos sar_core
xneg vdd vss vrefp vrefn vcm vinneg ibiasneg rst samp az1 az2 conv latch
+ b11 high high high high high high high high high high high compneg sar_core

.option reltol=1e-4

.meas tran tconv param='tconv'
.meas tran tfire param='tfire'
.meas tran treset param='treset'
.meas tran tend param='tend'
.meas tran delta_v param='delta_lsb*lsb'
.meas tran lsb_v param='lsb'

.control
set num_threads=1
set numdgt=8
tran 10n 48u
let movedpos = v(xpos.x) - v(vinpos)
let movedneg = v(xneg.x) - v(vinneg)
let backpos = -movedpos[length(movedpos) - 1]
let backneg = -movedneg[length(movedneg) - 1]
alterparam shiftpos = $&backpos
alterparam shiftneg = $&backneg
reset
tran 10n 52.8u
let kickpos = v(xpos.xcomp.lp) - v(xpos.xcomp.ln)
let kickneg = v(xneg.xcomp.lp) - v(xneg.xcomp.ln)
wrdata kick.txt kickpos kickneg v(comppos) v(compneg) v(latch) v(xpos.x) v(xneg.x)
.endc
.end

* sar_comparator in the conversion state: gain from XC to the latch's inputs, input-referred noise and supply current
xcomp xc vcm ibias az1 az2 conv latch comp vddcomp vss sar_comparator

* the reference current of designs/sar_core/sizing.json (tests/test_comparator.py holds it equal)
.param iref=109.67n

vdd vdd 0 {vdd}
vddcomp vddcomp 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
iref vdd ibias {iref}
vconv conv 0 {vdd}
vlatch latch 0 0

* the AZ switches held just into weak inversion by a replica of their size, about 50 Gohm to VCM, in
* place of the charge that az1 and az2 leave on the floating nodes; the DC point needs a path there
ihold vdd hold 0.5p
xhold hold hold vcm vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1
vaz1 az1 hold 0
vaz2 az2 hold 0
.option gmin=1e-15
vin xc vcm dc 0 ac 1

.control
set num_threads=1
set numdgt=8
op
let current_ua = -i(vddcomp) * 1e6
let hold_mv = (v(xcomp.lp) - v(vcm)) * 1000
print current_ua hold_mv

* the AZ nodes float on their open switches, so the gain is read at 1 kHz, far above their leakage's corner
ac dec 50 100 1g
let response = mag(v(xcomp.lp) - v(xcomp.ln))
meas ac gain find response at=1k

* noise from 2 kHz, the conversion rate, below which the auto-zero removes it, referred to XC
noise v(xcomp.lp,xcomp.ln) vin dec 50 2k 1g
setplot noise2
let noise_uv = sqrt(onoise_total ^ 2) / ac1.gain * 1e6
print noise_uv
.endc
.end

* sar_preamp: gain, bandwidth, input-referred noise and supply current, loaded as in the comparator
xfirst inp inn outp outn bias vddfirst vss sar_preamp
xsecond nextp nextn secondp secondn bias vddsecond vss sar_preamp

* sizes of designs/sar_core/sizing.json (tests/test_preamp.py holds them equal)
.param iref=248.792n waz=5.395 wtail=0.65 ltail=4

* output offset storage: the AZ capacitors have their bottom plates on the first stage's outputs,
* and the second stage's inputs rest at VCM through 1 Tohm, as its open AZ switches leave them
xazp nextp outp sky130_fd_pr__cap_mim_m3_1 w={waz} l={waz}
xazn nextn outn sky130_fd_pr__cap_mim_m3_1 w={waz} l={waz}
rrestp nextp vcm 1e12
rrestn nextn vcm 1e12

* tail bias: a reference of one tail device's size carries half the tail current
iref vdd bias {iref}
xref bias bias vss vss sky130_fd_pr__nfet_g5v0d10v5 L={ltail} W={wtail} nf=1

vdd vdd 0 {vdd}
vddfirst vddfirst 0 {vdd}
vddsecond vddsecond 0 {vdd}
vss vss 0 0
vcm vcm 0 {vdd/2}
vdiff inp vcm dc 0 ac 1
vinn inn vcm 0

.control
set num_threads=1
set numdgt=8
op
let current_ua = -i(vddfirst) * 1e6
print current_ua

* gain at 1 kHz, well above the 3 Hz of the rest resistors and below the stage's pole
ac dec 50 100 1g
let response = mag(v(outp) - v(outn))
meas ac gain find response at=1k
let corner_gain = gain / sqrt(2)
meas ac bandwidth_hz when response=$&corner_gain fall=1

* noise over the bandwidth: output noise from 2 kHz, the conversion rate, below which the auto-zero
* removes it, divided by the gain
noise v(outp,outn) vdiff dec 50 2k 1g
setplot noise2
let noise_uv = sqrt(onoise_total ^ 2) / ac1.gain * 1e6
print noise_uv
.endc
.end

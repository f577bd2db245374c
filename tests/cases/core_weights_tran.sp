* test case: sar_core bit-line weights from a transient, the step of a floating X as each bit line in
* turn is driven by its own switch from VREFN to VREFP; a second simulation of benches/sar_core/core_weights.sp
.include header.spice
.include cells.spice

* the reference current of designs/sar_core/sizing.json; the comparator only needs a bias point here
.param iref=109.67n

* RST purges X and Y until trst; the MSB line leaves the sampling pattern (VREFP) for VREFN meanwhile.
* From t0 on each bit line in turn, D11 first, rises at t0 + k*period and falls back half a period
* later. X and Y float from trst on
.param trst=2u tmsb=1u t0=4u period=3u edge=10n

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vin vin 0 {vdd/2}
ibias vdd ibias {iref}
vrst rst 0 pwl(0 {vdd} {trst} {vdd} {trst+edge} 0)
vsamp samp 0 0
vaz1 az1 0 0
vaz2 az2 0 0
vconv conv 0 0
vlatch latch 0 0

* a bit line sits at VREFP while its control is low
vb11 b11 0 pwl(0 0 {tmsb} 0 {tmsb+edge} {vdd} {t0+0*period} {vdd} {t0+0*period+edge} 0
+ {t0+0*period+period/2} 0 {t0+0*period+period/2+edge} {vdd})
vb10 b10 0 pwl(0 {vdd} {t0+1*period} {vdd} {t0+1*period+edge} 0 {t0+1*period+period/2} 0 {t0+1*period+period/2+edge} {vdd})
vb9 b9 0 pwl(0 {vdd} {t0+2*period} {vdd} {t0+2*period+edge} 0 {t0+2*period+period/2} 0 {t0+2*period+period/2+edge} {vdd})
vb8 b8 0 pwl(0 {vdd} {t0+3*period} {vdd} {t0+3*period+edge} 0 {t0+3*period+period/2} 0 {t0+3*period+period/2+edge} {vdd})
vb7 b7 0 pwl(0 {vdd} {t0+4*period} {vdd} {t0+4*period+edge} 0 {t0+4*period+period/2} 0 {t0+4*period+period/2+edge} {vdd})
vb6 b6 0 pwl(0 {vdd} {t0+5*period} {vdd} {t0+5*period+edge} 0 {t0+5*period+period/2} 0 {t0+5*period+period/2+edge} {vdd})
vb5 b5 0 pwl(0 {vdd} {t0+6*period} {vdd} {t0+6*period+edge} 0 {t0+6*period+period/2} 0 {t0+6*period+period/2+edge} {vdd})
vb4 b4 0 pwl(0 {vdd} {t0+7*period} {vdd} {t0+7*period+edge} 0 {t0+7*period+period/2} 0 {t0+7*period+period/2+edge} {vdd})
vb3 b3 0 pwl(0 {vdd} {t0+8*period} {vdd} {t0+8*period+edge} 0 {t0+8*period+period/2} 0 {t0+8*period+period/2+edge} {vdd})
vb2 b2 0 pwl(0 {vdd} {t0+9*period} {vdd} {t0+9*period+edge} 0 {t0+9*period+period/2} 0 {t0+9*period+period/2+edge} {vdd})
vb1 b1 0 pwl(0 {vdd} {t0+10*period} {vdd} {t0+10*period+edge} 0 {t0+10*period+period/2} 0 {t0+10*period+period/2+edge} {vdd})
vb0 b0 0 pwl(0 {vdd} {t0+11*period} {vdd} {t0+11*period+edge} 0 {t0+11*period+period/2} 0 {t0+11*period+period/2+edge} {vdd})

xcore vdd vss vrefp vrefn vcm vin ibias rst samp az1 az2 conv latch
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp sar_core

* X and the line a tenth of a period before each rising edge and a twentieth after it (the line settles
* in nanoseconds, and the floating X droops through the open switches over the rest of the pulse)
.meas tran before_d11 find v(xcore.x) at={t0+0*period-period/10}
.meas tran after_d11 find v(xcore.x) at={t0+0*period+period/20}
.meas tran low_d11 find v(xcore.d11) at={t0+0*period-period/10}
.meas tran high_d11 find v(xcore.d11) at={t0+0*period+period/20}
.meas tran before_d10 find v(xcore.x) at={t0+1*period-period/10}
.meas tran after_d10 find v(xcore.x) at={t0+1*period+period/20}
.meas tran low_d10 find v(xcore.d10) at={t0+1*period-period/10}
.meas tran high_d10 find v(xcore.d10) at={t0+1*period+period/20}
.meas tran before_d9 find v(xcore.x) at={t0+2*period-period/10}
.meas tran after_d9 find v(xcore.x) at={t0+2*period+period/20}
.meas tran low_d9 find v(xcore.d9) at={t0+2*period-period/10}
.meas tran high_d9 find v(xcore.d9) at={t0+2*period+period/20}
.meas tran before_d8 find v(xcore.x) at={t0+3*period-period/10}
.meas tran after_d8 find v(xcore.x) at={t0+3*period+period/20}
.meas tran low_d8 find v(xcore.d8) at={t0+3*period-period/10}
.meas tran high_d8 find v(xcore.d8) at={t0+3*period+period/20}
.meas tran before_d7 find v(xcore.x) at={t0+4*period-period/10}
.meas tran after_d7 find v(xcore.x) at={t0+4*period+period/20}
.meas tran low_d7 find v(xcore.d7) at={t0+4*period-period/10}
.meas tran high_d7 find v(xcore.d7) at={t0+4*period+period/20}
.meas tran before_d6 find v(xcore.x) at={t0+5*period-period/10}
.meas tran after_d6 find v(xcore.x) at={t0+5*period+period/20}
.meas tran low_d6 find v(xcore.d6) at={t0+5*period-period/10}
.meas tran high_d6 find v(xcore.d6) at={t0+5*period+period/20}
.meas tran before_d5 find v(xcore.x) at={t0+6*period-period/10}
.meas tran after_d5 find v(xcore.x) at={t0+6*period+period/20}
.meas tran low_d5 find v(xcore.d5) at={t0+6*period-period/10}
.meas tran high_d5 find v(xcore.d5) at={t0+6*period+period/20}
.meas tran before_d4 find v(xcore.x) at={t0+7*period-period/10}
.meas tran after_d4 find v(xcore.x) at={t0+7*period+period/20}
.meas tran low_d4 find v(xcore.d4) at={t0+7*period-period/10}
.meas tran high_d4 find v(xcore.d4) at={t0+7*period+period/20}
.meas tran before_d3 find v(xcore.x) at={t0+8*period-period/10}
.meas tran after_d3 find v(xcore.x) at={t0+8*period+period/20}
.meas tran low_d3 find v(xcore.d3) at={t0+8*period-period/10}
.meas tran high_d3 find v(xcore.d3) at={t0+8*period+period/20}
.meas tran before_d2 find v(xcore.x) at={t0+9*period-period/10}
.meas tran after_d2 find v(xcore.x) at={t0+9*period+period/20}
.meas tran low_d2 find v(xcore.d2) at={t0+9*period-period/10}
.meas tran high_d2 find v(xcore.d2) at={t0+9*period+period/20}
.meas tran before_d1 find v(xcore.x) at={t0+10*period-period/10}
.meas tran after_d1 find v(xcore.x) at={t0+10*period+period/20}
.meas tran low_d1 find v(xcore.d1) at={t0+10*period-period/10}
.meas tran high_d1 find v(xcore.d1) at={t0+10*period+period/20}
.meas tran before_d0 find v(xcore.x) at={t0+11*period-period/10}
.meas tran after_d0 find v(xcore.x) at={t0+11*period+period/20}
.meas tran low_d0 find v(xcore.d0) at={t0+11*period-period/10}
.meas tran high_d0 find v(xcore.d0) at={t0+11*period+period/20}

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set numdgt=12
tran 5n 40u
.endc
.end

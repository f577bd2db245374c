* sar_dac kT/C noise at X, sampling path through a poly resistor
.include header.spice
.include cells.spice

xdac x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 sar_dac

* resistors in place of the sampling switches, because the kit's fully-on
* nfet_g5v0d10v5 gives negative thermal noise in .noise
* about 11.6 kohm each, so both poles sit near 5 MHz, deep inside the band
xrin vin x 0 sky130_fd_pr__res_high_po_0p35 l=10 mult=1 m=1
xrcm vcm y 0 sky130_fd_pr__res_high_po_0p35 l=10 mult=1 m=1
vin vin 0 dc {vdd/2} ac 1
vcm vcm 0 dc {vdd/2}

* sampling pattern
vd11 d11 0 dc {vdd}
vd10 d10 0 dc 0
vd9 d9 0 dc 0
vd8 d8 0 dc 0
vd7 d7 0 dc 0
vd6 d6 0 dc 0
vd5 d5 0 dc 0
vd4 d4 0 dc 0
vd3 d3 0 dc 0
vd2 d2 0 dc 0
vd1 d1 0 dc 0
vd0 d0 0 dc 0

.control
set num_threads=1
set numdgt=12

* the integral needs 50 points a decade to come within 0.01 %; the second
* run, wider and twice as dense, shows that it has converged
noise v(x) vin dec 50 1 1e12
let total_band = onoise_total
print total_band
noise v(x) vin dec 100 0.1 1e13
let total_wide = onoise_total
print total_wide
.endc
.end

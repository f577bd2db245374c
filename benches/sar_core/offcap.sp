* sar_switches: capacitance at X and at Y with every switch open, tt
.include header.spice
.include cells.spice

xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches

vdd vdd 0 3.3
vss vss 0 0
vrefp vrefp 0 3.3
vrefn vrefn 0 0
vcm vcm 0 1.65
vin vin 0 1.65
vsamp samp 0 0
vrst rst 0 0
vconv conv 0 0
vb11 b11 0 0
vb10 b10 0 3.3
vb9 b9 0 3.3
vb8 b8 0 3.3
vb7 b7 0 3.3
vb6 b6 0 3.3
vb5 b5 0 3.3
vb4 b4 0 3.3
vb3 b3 0 3.3
vb2 b2 0 3.3
vb1 b1 0 3.3
vb0 b0 0 3.3

* X and Y at VCM, each driven in turn; XC floats as it does while the isolation gate is open
vx x 0 dc 1.65 ac 0
vy y 0 dc 1.65 ac 0
rxc xc 0 1e15

.control
set num_threads=1
set numdgt=12
alter vx ac = 1
ac lin 1 1meg 1meg
let off_x_ff = -imag(i(vx)) / (2 * pi * 1e6) * 1e15
print off_x_ff
alter vx ac = 0
alter vy ac = 1
ac lin 1 1meg 1meg
let off_y_ff = -imag(i(vy)) / (2 * pi * 1e6) * 1e15
print off_y_ff
.endc
.end

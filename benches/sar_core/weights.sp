* sar_dac bit-line weights at X, X and Y floating
.include header.spice
.include cells.spice

xdac x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 sar_dac

* the plates float in the converter; 1e15 ohm only gives them an operating point
* and loads X by under 1e-7 of its admittance at 1 MHz
rx x 0 1e15
ry y 0 1e15

vd11 d11 0 dc 0 ac 0
vd10 d10 0 dc 0 ac 0
vd9 d9 0 dc 0 ac 0
vd8 d8 0 dc 0 ac 0
vd7 d7 0 dc 0 ac 0
vd6 d6 0 dc 0 ac 0
vd5 d5 0 dc 0 ac 0
vd4 d4 0 dc 0 ac 0
vd3 d3 0 dc 0 ac 0
vd2 d2 0 dc 0 ac 0
vd1 d1 0 dc 0 ac 0
vd0 d0 0 dc 0 ac 0

.control
set num_threads=1
set numdgt=12

* alter on a source keeps the sample's mismatch; @v[acmag] would set dc instead
foreach bit d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  alter v$bit ac = 1
  ac lin 1 1meg 1meg
  let weight_$bit = real(v(x))
  print weight_$bit
  alter v$bit ac = 0
end
.endc
.end

* sar_latch: input-referred offset of one mismatch sample, found by bisection on the input
xlatch inp inn latch comp vdd vss sar_latch

.param vin=0
vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vinp inp cm {vin/2}
vinn inn cm {-vin/2}

* LATCH as the sequencer drives it, 20 ns edges; COMP is read 30 ns after the edge ends
vlatch latch 0 pulse(0 {vdd} 10n 20n 20n 200n 400n)

* decisions on a millivolt went the wrong way at ngspice's default reltol
.option reltol=1e-4

.control
set num_threads=1
let low = -0.04
let high = 0.04
let steps = 0
* 12 halvings of 80 mV: 0.02 mV
while steps < 12
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 20p 60n
  meas tran decided find v(comp) at=59n
  if decided > 0.5 * v(vdd)[0]
    let high = middle
  else
    let low = middle
  end
  let steps = steps + 1
end

* a threshold at either end of the range lies outside it: no figure, and an error that voids the run
if high = 0.04
  meas tran threshold_above_range find v(no_such_node) at=1n
else
  if low = -0.04
    meas tran threshold_below_range find v(no_such_node) at=1n
  else
    let offset_mv = (low + high) / 2 * 1000
    print offset_mv
  end
end
.endc
.end

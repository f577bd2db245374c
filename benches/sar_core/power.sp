* sar_core: power over one 500 us conversion under the sequencer, and the code it gives
xcore vdd vss vrefp vrefn vcm vin ibias rst samp az1 az2 conv latch
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp sar_core

* the reference current and the predicted power of the comparator and the DAC at tt, of
* designs/sar_core/sizing.json (tests/test_powerbench.py holds them equal), the reference drawn from VDD
* so that it counts there; the input 52.5 LSB above mid-scale, where the parasitic capacitance at X,
* about 1.3 % of its sampling capacitance, moves the code by under an LSB
.param iref=109.67n predicted_nw=1322.71 vin_lsb=2100.5

vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vdd}
vrefn vrefn 0 0
vcm vcm 0 {vdd/2}
vin vin 0 {vin_lsb*vdd/4096}
iref vdd ibias {iref}

* rtl/sar_seq.v, compiled by make views, with bridges that drive {vdd} and decide at {vdd}/2
acomp [comp] [comp_d] todigital
.model todigital adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [comp_d] [rst_d samp_d az1_d az2_d conv_d latch_d b11_d b10_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d
+ b1_d b0_d] null sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_seq"]
acontrols [rst_d samp_d az1_d az2_d conv_d latch_d b11_d b10_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d]
+ [rst samp az1 az2 conv latch b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

.option reltol=1e-4
.csparam supply={vdd}
.csparam vin_code={vin_lsb}
.csparam predicted={predicted_nw}

.control
set num_threads=1
set numdgt=8
* steps of at most 10 ns keep a step back after a sequencer event within the Verilog's 10 ns unit,
* which the Icarus shim then does not report as a time reversal
tran 10n 500u 0 10n

* the average of V times I over the supplies, the references and VCM over the period
let vdd_p = -v(vdd) * i(vdd)
let vrefp_p = -v(vrefp) * i(vrefp)
let vrefn_p = -v(vrefn) * i(vrefn)
let vcm_p = -v(vcm) * i(vcm)
meas tran vdd_w avg vdd_p from=0 to=500u
meas tran vrefp_w avg vrefp_p from=0 to=500u
meas tran vrefn_w avg vrefn_p from=0 to=500u
meas tran vcm_w avg vcm_p from=0 to=500u
let analog_uw = (vdd_w + vrefp_w + vrefn_w + vcm_w) * 1e6
let vdd_uw = vdd_w * 1e6
let vrefp_uw = vrefp_w * 1e6
let vrefn_uw = vrefn_w * 1e6
let vcm_uw = vcm_w * 1e6
let power_ratio = abs(predicted * 1e-3 - analog_uw) / (0.2 * analog_uw)
echo vdd_uw = $&vdd_uw
echo vrefp_uw = $&vrefp_uw
echo vrefn_uw = $&vrefn_uw
echo vcm_uw = $&vcm_uw
echo analog_uw = $&analog_uw
echo power_ratio = $&power_ratio

* the code on B11..B0 in the output phase against the ideal one for the input
let code = 0
let weight = 2048
foreach bit b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
  meas tran level find v($bit) at=497u
  if level > supply / 2
    let code = code + weight
  end
  let weight = weight / 2
end
let ideal = floor(vin_code)
let code_error = code - ideal
echo code = $&code
echo ideal_code = $&ideal
echo code_error = $&code_error
if abs(code_error) > 4
  meas tran code_off_by_more_than_4_lsb find v(no_such_node) at=1n
end
.endc
.end

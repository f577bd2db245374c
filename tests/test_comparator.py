import json
import math
import pathlib

import pytest

from dolcap import comparatorbench, comparatorcell, comparatorchain
from dolcap.preampbench import PostError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "sar_core" / "sizing.json"


def test_two_equal_poles_by_hand():
    # 1 / (1 + x^2)^2 integrates to pi/4 over x from 0 to infinity
    assert comparatorchain.noise_bandwidth(1e6, 1e6) == pytest.approx(math.pi / 4 * 1e6)


def test_a_far_second_pole_leaves_the_first_alone():
    assert comparatorchain.noise_bandwidth(1e6, 1e12) == pytest.approx(math.pi / 2 * 1e6, rel=1e-5)
    assert comparatorchain.noise_bandwidth(1e6, 2e6) == comparatorchain.noise_bandwidth(2e6, 1e6)


def test_the_second_stage_is_divided_by_the_gain_before_it():
    alone = comparatorchain.input_noise(1e-15, 0.0, 6.0, 1e6, 1e6)
    both = comparatorchain.input_noise(1e-15, 1e-15, 6.0, 1e6, 1e6)
    assert both == pytest.approx(alone * math.sqrt(1 + 1 / 36))
    with pytest.raises(comparatorchain.ChainError, match="not positive"):
        comparatorchain.input_noise(1e-15, 1e-15, 0.0, 1e6, 1e6)


def test_the_chain_noise_adds_the_1_over_f_part():
    # white 1e-15 V2/Hz a stage through two poles, and 1/f of 1e-10 V2 from 1 kHz to far below the poles
    stage = {"thermal_density": 1e-15, "flicker_terms": [(1e-10, 1.0)]}
    thermal = comparatorchain.input_noise(1e-15, 1e-15, 10.0, 1e6, 1e6)
    slow = 1e-10 * (math.log(1e6 / 1e3) - 0.5) * (1 + 1 / 100)
    found = comparatorchain.chain_noise(stage, 10.0, 1e6, 1e6, 1e3)
    assert found == pytest.approx(math.sqrt(thermal ** 2 + slow), rel=2e-3)
    assert comparatorchain.chain_noise({**stage, "flicker_terms": []}, 10.0, 1e6, 1e6, 1e3) == pytest.approx(thermal)


def test_the_reference_is_read_inside_the_sweep():
    points = [(50e-9, 110e-9), (100e-9, 230e-9), (150e-9, 350e-9)]
    assert comparatorchain.reference_for(points, 170e-9) == pytest.approx(75e-9)
    assert comparatorchain.tail_at(points, 125e-9) == pytest.approx(290e-9)
    with pytest.raises(comparatorchain.ChainError, match="outside the mirror sweep"):
        comparatorchain.reference_for(points, 351e-9)
    with pytest.raises(comparatorchain.ChainError, match="outside the mirror sweep"):
        comparatorchain.tail_at(points, 151e-9)


def test_the_coupling_of_two_capacitors_by_hand():
    quiet = dict.fromkeys(("drive_same_ff", "drive_other_ff", "between_ff", "out_same_ff", "out_other_ff",
                           "still_ff"), 0.0)
    assert comparatorchain.coupling(49e-15, 41e-15, quiet) == pytest.approx(49 / 90)
    parts = {**quiet, "drive_same_ff": 1.0, "between_ff": 0.5, "out_other_ff": 0.1, "still_ff": 2.0}
    # 50 fF across, against 41 + 2 + 2 * 0.5 + (1 + 10) * 0.1 fF
    assert comparatorchain.coupling(49e-15, 41e-15, parts, gain=10.0) == pytest.approx(50 / (50 + 45.1))


def test_the_committed_chain_is_the_product_of_its_parts():
    section = json.loads(SIZING.read_text())
    designed = {entry["corner"]: entry for entry in section["preamp"]["designed"]["corners"]}
    for name, entry in section["comparator"]["predicted"]["corners"].items():
        expected = designed[name]["gain"] ** 2 * entry["a1"] * entry["a2"]
        assert entry["gain"] == pytest.approx(expected, rel=1e-4), name
        assert 0 < entry["a1"] < 1 and 0 < entry["a2"] < 1, name


NETLIST = """* made up
.subckt sar_comparator XC VSS
C1 I2P VSS 3f
C2 I2P O1P 2f
C3 i2p o1n 0.5f
C4 I2P I2N 1f
C5 O2N I2P 0.25f
C6 I2P XSECOND_TAIL 0.5f
C7 LP VSS 4f
C8 VDD VSS 9f
.ends
"""


def test_the_wiring_by_role(tmp_path):
    path = tmp_path / "sar_comparator.spice"
    path.write_text(NETLIST)
    parts = comparatorchain.wiring(path)["second_input"]
    assert parts == pytest.approx({"drive_same_ff": 2.0, "drive_other_ff": 0.5, "between_ff": 1.0,
                                   "out_same_ff": 0.0, "out_other_ff": 0.25, "still_ff": 3.5})
    assert comparatorchain.wiring(path)["latch_input"]["still_ff"] == pytest.approx(4.0)


def test_a_garbled_or_missing_extraction_fails(tmp_path):
    path = tmp_path / "sar_comparator.spice"
    path.write_text(NETLIST.replace("C7 LP VSS 4f", "C7 LP VSS four"))
    with pytest.raises(comparatorchain.ChainError, match="line 9"):
        comparatorchain.wiring(path)
    path.write_text(NETLIST.replace("C7 LP VSS 4f\n", ""))
    with pytest.raises(comparatorchain.ChainError, match="no wiring capacitance on LP"):
        comparatorchain.wiring(path)
    with pytest.raises(comparatorchain.ChainError, match="file not found"):
        comparatorchain.wiring(tmp_path / "none.spice")


def values(**changes):
    printed = {"current_ua": 0.996, "hold_mv": -1.6, "gain": 60.0, "noise_uv": 100.0}
    printed.update(changes)
    return {name: figure for name, figure in printed.items() if figure is not None}


PREDICTION = {"gain": 60.0 * 1.15, "noise_uv": 100.0, "supply_a": 0.996e-6}
ALLOWED = {"preamp_gain": 0.15, "comparator_noise_uv": 0.25}


def test_the_ratios_by_hand():
    ratios = comparatorbench.ratios(values(), PREDICTION, ALLOWED)
    assert ratios["gain_ratio"] == pytest.approx(1.0)
    assert ratios["noise_uv_ratio"] == pytest.approx(0.0)
    just_past = comparatorbench.ratios(values(noise_uv=100.0 / 1.2501), PREDICTION, ALLOWED)["noise_uv_ratio"]
    assert just_past > 1.0


@pytest.mark.parametrize("name", ["gain", "noise_uv", "current_ua", "hold_mv"])
def test_a_missing_measure_fails(name):
    with pytest.raises(PostError, match=name):
        comparatorbench.ratios(values(**{name: None}), PREDICTION, ALLOWED)


def test_a_garbled_measure_or_a_drifted_hold_fails():
    with pytest.raises(PostError, match="gain"):
        comparatorbench.ratios(values(gain=float("nan")), PREDICTION, ALLOWED)
    with pytest.raises(PostError, match="beyond 20 mV"):
        comparatorbench.ratios(values(hold_mv=-20.5), PREDICTION, ALLOWED)


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(PostError, match="file not found"):
        comparatorbench.run_from_environment({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt"})
    with pytest.raises(PostError, match="must be set"):
        comparatorbench.run_from_environment({"SIGNOFF_DIR": str(tmp_path)})


def test_the_deck_holds_the_reference_of_the_sizing():
    import re
    text = (ROOT / "benches" / "sar_core" / "comparator.sp").read_text()
    reference = float(re.search(r"\.param iref=([0-9.]+)n", text).group(1)) * 1e-9
    predicted = json.loads(SIZING.read_text())["comparator"]["predicted"]["reference_a"]
    assert reference == pytest.approx(predicted, rel=1e-4)


def test_every_own_cell_is_placed_once_with_its_ports():
    placed = comparatorcell.cells_placed()
    assert [name for name, *_ in placed] == ["XFIRST", "XSECOND", "XLATCH"]
    text = comparatorcell.spice(comparatorcell.START, {"w_um": 4.82, "l_um": 4.82})
    assert "m=" not in " ".join(line for line in text.splitlines() if line.startswith(("XFIRST", "XSECOND", "XLATCH")))
    assert text.count("sky130_fd_pr__cap_mim_m3_1 W=4.82 L=4.82") == 4


def test_the_power_by_hand():
    corner = {"name": "tt", "vdd": 3.3}
    predicted = {"reference_a": 100e-9, "corners": {"tt": {"supply_a": 1e-6}}}
    figures = comparatorchain.power(corner, predicted, 0.25, 0.5e-12, {"period_us": 500.0})
    assert figures["preamplifiers_w"] == pytest.approx(1e-6 * 3.3 * 0.25)
    assert figures["reference_w"] == pytest.approx(330e-9)
    # 12 decisions a conversion at 2 kS/s
    assert figures["latch_w"] == pytest.approx(0.5e-12 * 3.3 * 24000)
    assert figures["total_w"] == pytest.approx(sum(value for name, value in figures.items() if name != "total_w"))


def test_two_equal_poles_settle_by_hand():
    # (1 + t/tau) exp(-t/tau) for equal poles; a far second pole leaves exp(-t/tau)
    tau = 1 / (2 * math.pi * 1e6)
    assert comparatorchain.residue(3 * tau, 1e6, 1e6) == pytest.approx(4 * math.exp(-3))
    assert comparatorchain.residue(3 * tau, 1e6, 1e9) == pytest.approx(math.exp(-3), rel=2e-3)
    time = comparatorchain.settling(1e6, 1e9, 1.0, math.exp(-5))
    assert time == pytest.approx(5 * tau, rel=2e-3)


def test_a_swing_that_never_settles_fails():
    with pytest.raises(comparatorchain.ChainError, match="does not settle"):
        comparatorchain.settling(1e6, 1e6, 1.0, 1e-60)
    assert comparatorchain.settling(1e6, 1e6, 0.001, 0.002) == 0.0


def test_the_offset_sigma_by_hand():
    """A_vt of 8.5059 mV um gives 18.56 mV for one 0.42 x 0.5 um switch and 26.25 mV for the pair; half the
    channel charge difference, 0.5 x 2.5 fF/um2 x 0.21 um2 x 26.25 mV = 6.891 aC, over 50 fF and the stage gain
    sqrt(100 / 0.4) = 15.81, and the second pair's share sqrt(1 + 1 / (0.8 x 15.81)^2), is 8.744 uV or
    0.01085 LSB at 3.3 V; the latch's 4 mV over a chain gain of 100 is 0.04965 LSB; together 0.05082 LSB."""
    figures = {"gain": 100.0, "a1": 0.8, "a2": 0.5, "c_az_ff": 50.0}
    found = comparatorchain.offset_sigma({"vdd": 3.3}, figures, 4.0, 2.5e-15)
    assert found["switch_pair_mv"] == pytest.approx(26.25, rel=1e-3)
    assert found["switches_lsb"] == pytest.approx(0.01085, rel=1e-3)
    assert found["latch_lsb"] == pytest.approx(0.04965, rel=1e-3)
    assert found["sigma_lsb"] == pytest.approx(0.05082, rel=1e-3)

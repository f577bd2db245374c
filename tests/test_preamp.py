import json
import pathlib
import re

import pytest

from dolcap import preamp, preampbench

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"
DECK = ROOT / "benches/sar_core/preamp.sp"
ALLOWED = {"preamp_gain": 0.15, "preamp_bandwidth_hz": 0.20, "comparator_noise_uv": 0.25}
PREDICTION = {"gain": 10.0, "bandwidth_hz": 1e6, "stage_noise_v": 150e-6, "current_a": 0.5e-6}


def test_bench_runs_the_sized_preamplifier():
    section = json.loads(SIZING.read_text())["preamp"]
    found = re.search(r"^\.param (.+)$", DECK.read_text(), re.MULTILINE).group(1)
    values = dict(re.findall(r"(\w+)=(\S+)", found))
    assert float(values["iref"].rstrip("n")) * 1e-9 == pytest.approx(section["bias_reference_a"], rel=1e-5)
    assert float(values["waz"]) == section["az"]["w_um"] == section["az"]["l_um"]
    assert float(values["wtail"]) == section["sizes"]["tail"]["w"]
    assert float(values["ltail"]) == section["sizes"]["tail"]["l"]


def test_every_device_has_its_group_size():
    sizes = {"input": {"w": 2.0, "l": 1.0}, "load": {"w": 0.5, "l": 8.0}, "tail": {"w": 0.6, "l": 4.0}}
    parts = preamp.devices(sizes)
    assert len(parts) == 18
    loads = [part for part in parts if part[2] == "load"]
    assert len(loads) == 10 and {(part[7], part[8]) for part in loads} == {(0.5, 8.0)}

    # three diode units and two cross-coupled units on each output
    for output, other in (("OUTN", "OUTP"), ("OUTP", "OUTN")):
        on_output = [part for part in loads if part[3] == output]
        assert sorted(part[4] for part in on_output) == sorted([output] * 3 + [other] * 2)


def test_missing_or_garbled_size_fails():
    with pytest.raises(ValueError, match="no size for tail"):
        preamp.devices({"input": {"w": 1, "l": 1}, "load": {"w": 1, "l": 1}})
    with pytest.raises(ValueError, match="load"):
        preamp.devices({"input": {"w": 1, "l": 1}, "load": {"w": "wide", "l": 1}, "tail": {"w": 1, "l": 1}})


def bench(gain=10.0, bandwidth=1e6, noise=150.0, current=0.5):
    return {"gain": gain, "bandwidth_hz": bandwidth, "noise_uv": noise, "current_ua": current}


def test_ratio_by_hand():
    values = preampbench.ratios(bench(gain=11.0), PREDICTION, ALLOWED)
    assert values["gain_ratio"] == pytest.approx(1.0 / (0.15 * 11.0))
    assert values["bandwidth_hz_ratio"] == pytest.approx(0.0)
    assert values["worst_ratio"] == values["gain_ratio"]


@pytest.mark.parametrize("figure, just_past", [("gain", 10.0 / 0.849), ("bandwidth", 1e6 / 0.799),
                                                ("noise", 150.0 / 0.749), ("current", 0.5 / 0.9499)])
def test_just_past_each_tolerance(figure, just_past):
    values = preampbench.ratios(bench(**{figure: just_past}), PREDICTION, ALLOWED)
    assert 1.0 < values["worst_ratio"] < 1.01


@pytest.mark.parametrize("gain, bandwidth, worst", [
    (12.0, 1.1e6, 2.0 / (0.15 * 12.0)),
    (10.5, 1.5e6, 0.5e6 / (0.2 * 1.5e6)),
])
def test_worst_ratio_in_both_orders(gain, bandwidth, worst):
    values = preampbench.ratios(bench(gain=gain, bandwidth=bandwidth), PREDICTION, ALLOWED)
    assert values["gain_ratio"] != pytest.approx(values["bandwidth_hz_ratio"])
    assert values["worst_ratio"] == pytest.approx(worst)


def test_missing_figure_fails():
    values = bench()
    values.pop("noise_uv")
    with pytest.raises(preampbench.PostError, match="no usable noise_uv"):
        preampbench.ratios(values, PREDICTION, ALLOWED)


@pytest.mark.parametrize("current", [float("nan"), 0.0, float("inf")])
def test_a_garbled_current_fails(current):
    """A NaN current once left the worst ratio to the other figures, as max() passes over NaN."""
    with pytest.raises(preampbench.PostError, match="no usable current_ua"):
        preampbench.ratios(bench(current=current), PREDICTION, ALLOWED)
    values = bench()
    values.pop("current_ua")
    with pytest.raises(preampbench.PostError, match="no usable current_ua"):
        preampbench.ratios(values, PREDICTION, ALLOWED)


def test_garbled_log_and_unknown_corner_fail(tmp_path):
    with pytest.raises(preampbench.PostError, match="run.log: ngspice: Error: no such vector"):
        preampbench.printed("gain = 10\nError: no such vector\n", "run.log")
    with pytest.raises(preampbench.PostError, match="no prediction at corner nocorner"):
        preampbench.predicted("nocorner", SIZING)
    log = tmp_path / "missing"
    environment = {"SIGNOFF_DIR": str(log), "SIGNOFF_CORNER": "tt"}
    with pytest.raises(preampbench.PostError, match="run.log: file not found"):
        preampbench.run_from_environment(environment)
    with pytest.raises(preampbench.PostError, match="file not found"):
        preampbench.tolerances(tmp_path / "tolerances.toml")


def test_output_wiring_by_hand(tmp_path):
    netlist = tmp_path / "sar_preamp.spice"
    netlist.write_text(".subckt sar_preamp INP INN OUTP OUTN BIAS VDD VSS\n"
                       "C0 OUTP VDD 10f\nC1 OUTN VDD 12f\nC2 OUTP OUTN 1f\nC3 OUTP VSS 500a\n.ends\n")
    found = preamp.wiring(netlist)
    assert found["outp_ff"] == pytest.approx(11.5) and found["outn_ff"] == pytest.approx(13.0)
    assert found["out_ff"] == pytest.approx((11.5 + 13.0) / 2 + 1.0)


def test_garbled_or_empty_wiring_fails(tmp_path):
    netlist = tmp_path / "sar_preamp.spice"
    netlist.write_text("C0 OUTP VDD 10q\n")
    with pytest.raises(ValueError, match="line 1: capacitor not read"):
        preamp.wiring(netlist)
    netlist.write_text("C0 INP VDD 10f\n")
    with pytest.raises(ValueError, match="no wiring capacitance on OUTP or OUTN"):
        preamp.wiring(netlist)
    with pytest.raises(ValueError, match="file not found"):
        preamp.wiring(tmp_path / "none.spice")

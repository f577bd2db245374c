import json
import pathlib
import re
import subprocess
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "sar_core"
SIZING = ROOT / "designs" / "sar_core" / "sizing.json"
STANDIN = ROOT / "tests" / "cases" / "offsetbench" / "standin.spice"
RESOLUTION_LSB = 0.02
PRINTED = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", re.M)


def run(tmp_path, deck, offset, drift=0.0):
    """The bench deck with the made-up comparator and switches of tests/cases, at 3.3 V."""
    text = (BENCHES / deck).read_text()
    assert text.count("\n.end\n") == 1
    text = text.replace("\n.end\n", f"\n.param vdd=3.3 offset={offset:g} drift={drift:g}\n.include {STANDIN}\n.end\n")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in PRINTED.findall(log)}, log


@pytest.mark.parametrize("offset", [0.123, -0.2])
def test_the_search_finds_a_made_up_offset_within_its_resolution(tmp_path, offset):
    printed, log = run(tmp_path, "offset.sp", offset)
    assert printed["low_lsb"] <= offset <= printed["high_lsb"]
    assert printed["interval_lsb"] <= RESOLUTION_LSB
    assert printed["offset_lsb"] == pytest.approx(abs(offset), abs=RESOLUTION_LSB / 2)
    assert printed["beyond_span"] == 0

    # two pauses before CONV and three in each of the 12 bit cycles, never more
    assert log.count("condition met") == 2 + 3 * 12


def test_an_offset_just_inside_the_span_is_measured(tmp_path):
    printed, _ = run(tmp_path, "offset.sp", 31.9)
    assert printed["beyond_span"] == 0
    assert printed["signed_lsb"] == pytest.approx(31.9, abs=RESOLUTION_LSB / 2)


@pytest.mark.parametrize("offset", [32.1, -32.1])
def test_an_offset_just_outside_the_span_is_reported_beyond_it(tmp_path, offset):
    """The span bounds the offset, which fails the offset row; no signed offset is printed as if measured."""
    printed, log = run(tmp_path, "offset.sp", offset)
    assert printed["beyond_span"] == 1
    assert printed["offset_lsb"] == 32
    assert "signed_lsb" not in printed
    assert ("above" if offset > 0 else "below") + " the span" in log


@pytest.mark.parametrize("drift", [0.08, -0.08])
def test_the_twelfth_decision_against_the_first_in_both_orders(tmp_path, drift):
    printed, _ = run(tmp_path, "decisions.sp", -0.05, drift)
    assert printed["first_low_lsb"] <= -0.05 <= printed["first_high_lsb"]
    assert printed["twelfth_low_lsb"] <= -0.05 + drift <= printed["twelfth_high_lsb"]
    assert printed["history_lsb"] == pytest.approx(abs(drift), abs=RESOLUTION_LSB)
    assert printed["beyond_span"] == 0


def test_a_threshold_that_moves_past_the_searched_interval_is_reported_beyond_it(tmp_path):
    printed, log = run(tmp_path, "decisions.sp", 0.1, 0.3)
    assert printed["beyond_span"] == 1
    assert printed["history_lsb"] == 0.25
    assert "first_lsb" not in printed
    assert "lies beyond 0.25 LSB" in log


def test_the_power_of_a_comparator_that_draws_only_its_reference_by_hand(tmp_path):
    """The made-up comparator draws IBIAS alone, 3.3 V x 109.67 nA, against the 1260.17 nW predicted."""
    printed, _ = run(tmp_path, "decisions.sp", 0.0)
    assert printed["power_nw"] == pytest.approx(3.3 * 109.67, rel=1e-4)
    assert printed["power_ratio"] == pytest.approx(abs(1260.17 - 361.911) / (0.2 * 361.911), rel=1e-4)


def parameters(deck):
    text = (BENCHES / deck).read_text()
    found = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+[a-z]?)", line):
                scale = {"u": 1e-6, "n": 1e-9}.get(value[-1], 1.0)
                found[name] = float(value.rstrip("un")) * scale
    return found


@pytest.mark.parametrize("deck", ["offset.sp", "decisions.sp"])
def test_the_decks_hold_the_phases_and_the_reference_of_the_sizing(deck):
    sizing = json.loads(SIZING.read_text())
    timing = sizing["switches"]["timing"]
    phases = timing["phases_us"]
    origin = phases["az1"][0] - 5.0
    found = parameters(deck)
    assert found["taz1"] == pytest.approx((phases["az1"][0] - origin) * 1e-6)
    assert found["taz2"] == pytest.approx((phases["az2"][0] - origin) * 1e-6)
    assert found["taz2end"] == pytest.approx((phases["az2"][1] - origin) * 1e-6)
    assert found["thold"] == pytest.approx((phases["sample"][1] - origin) * 1e-6)
    assert found["tconv"] == pytest.approx((phases["conversion"][0] - origin) * 1e-6)
    assert found["tcycle"] == pytest.approx(timing["bit_cycle_us"] * 1e-6)
    assert found["fire"] == sizing["latch"]["timing"]["fire_share"]
    assert found["release"] == sizing["latch"]["timing"]["reset_share"]
    assert found["iref"] == pytest.approx(sizing["comparator"]["predicted"]["reference_a"], rel=1e-4)
    if deck == "decisions.sp":
        assert found["tlast"] == pytest.approx((phases["conversion"][1] - origin) * 1e-6)
        assert found["power_nw"] == pytest.approx(sizing["comparator"]["power_tt"]["total_nw"], rel=1e-5)


def test_the_sigma_row_holds_the_sizing_prediction_within_the_locked_tolerance():
    sizing = json.loads(SIZING.read_text())
    predicted = sizing["comparator"]["offset_sigma_tt"]["sigma_lsb"]
    tolerance = tomllib.loads((ROOT / "signoff" / "tolerances.toml").read_text())["sar_core"]["offset_sigma_lsb"]
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sar_core.toml").read_text())["spec"]}
    row = rows["offset_sigma"]
    assert row["min"] == pytest.approx(predicted / (1 + tolerance), abs=1e-5)
    assert row["max"] == pytest.approx(predicted / (1 - tolerance), abs=1e-5)
    assert row["samples"] == 50 and row["statistic"] == "sigma"

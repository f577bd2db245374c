import json
import pathlib
import re
import subprocess

import pytest

from dolcap import sequencer

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sar_core" / "power.sp"
SIZING = ROOT / "designs" / "sar_core" / "sizing.json"
STANDIN = ROOT / "tests" / "cases" / "powerbench" / "standin.spice"
PRINTED = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", re.M)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sarseq")
    sequencer.write(SIZING, folder)
    subprocess.run(["iverilog", "-g2005", "-I", str(folder), "-o", str(folder / "sar_seq"), str(ROOT / "rtl" / "sar_seq.v")],
                   check=True)
    return folder / "sar_seq"


def run(tmp_path, compiled, change=None):
    """The power deck on the made-up sar_core of tests/cases at 3.3 V, one 500 us conversion."""
    text = DECK.read_text().replace("$ROOT/build/rtl/sar_seq", str(compiled))
    if change:
        text = change(text)
    text = text.replace("\n.end\n", f"\n.param vdd=3.3\n.include {STANDIN}\n.end\n")
    (tmp_path / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in PRINTED.findall(log)}, log


def test_the_power_of_a_made_up_core_by_hand(tmp_path, compiled):
    """VDD: 3.3^2 / 1 Mohm and 3.3 V x 109.67 nA, 11.2519 uW; VREFP: 3.3^2 / 2 Mohm, 5.445 uW; VCM:
    1.65^2 / 4 Mohm, 0.6806 uW; VREFN at 0 V draws none: 17.3775 uW in all."""
    printed, _ = run(tmp_path, compiled)
    assert printed["vdd_uw"] == pytest.approx(11.2519, rel=1e-4)
    assert printed["vrefp_uw"] == pytest.approx(5.445, rel=1e-4)
    assert printed["vcm_uw"] == pytest.approx(0.680625, rel=1e-4)
    assert printed["vrefn_uw"] == pytest.approx(0.0, abs=1e-9)
    assert printed["analog_uw"] == pytest.approx(17.3775, rel=1e-4)
    assert printed["power_ratio"] == pytest.approx(abs(1.32271 - 17.3775) / (0.2 * 17.3775), rel=1e-4)

    # the made-up comparator decides on an ideal DAC, so the sequencer gives the ideal code
    assert printed["code"] == 2100 and printed["code_error"] == 0


@pytest.mark.parametrize("shift, voided", [(3, False), (-3, False), (6, True), (-6, True)])
def test_a_code_more_than_4_lsb_off_voids_the_run(tmp_path, compiled, shift, voided):
    """The made-up core converts an input moved by shift LSB while the deck expects the code of the
    unmoved one."""
    printed, log = run(tmp_path, compiled, lambda text: text.replace(
        "vin vin 0 {vin_lsb*vdd/4096}", f"vin vin 0 {{(vin_lsb{shift:+d})*vdd/4096}}"))
    assert printed["code_error"] == shift
    assert ("code_off_by_more_than_4_lsb" in log and "failed" in log) == voided


def test_a_missing_supply_fails(tmp_path, compiled):
    printed, log = run(tmp_path, compiled, lambda text: text.replace("vcm vcm 0 {vdd/2}\n", ""))
    assert "analog_uw" not in printed
    assert re.search(r"error", log, re.I)


def test_the_deck_holds_the_reference_and_the_prediction_of_the_sizing():
    sizing = json.loads(SIZING.read_text())
    text = DECK.read_text()
    reference = float(re.search(r"iref=([0-9.]+)n", text).group(1)) * 1e-9
    predicted = float(re.search(r"predicted_nw=([0-9.]+)", text).group(1))
    assert reference == pytest.approx(sizing["comparator"]["predicted"]["reference_a"], rel=1e-4)
    assert predicted == pytest.approx(sizing["comparator"]["power_tt"]["with_dac_nw"], rel=1e-5)

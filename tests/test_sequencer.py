import copy
import json
import pathlib
import re
import subprocess

import pytest

from dolcap import sequencer

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "sar_core" / "sizing.json"
TESTBENCH = ROOT / "tests" / "cases" / "sarseq" / "tb.v"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sarseq")
    sequencer.write(SIZING, folder)
    return folder


def convert(folder, vin_lsb, sense=1):
    """One period of sar_seq with the made-up comparator of tests/cases at an input of vin_lsb."""
    binary = folder / f"tb_{vin_lsb}_{sense}"
    subprocess.run(["iverilog", "-g2005", "-I", str(folder), f"-Ptb.VIN_LSB={vin_lsb}", f"-Ptb.SENSE={sense}",
                    "-o", str(binary), str(ROOT / "rtl" / "sar_seq.v"), str(TESTBENCH)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    printed = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return {name: int(value) for name, value in printed.items()}


@pytest.mark.parametrize("vin_lsb, code", [(0.5, 0), (4095.5, 4095), (2048.5, 2048), (2047.5, 2047),
                                           (1023.5, 1023), (1024.5, 1024)])
def test_the_code_at_both_ends_mid_scale_and_either_side_of_a_carry(folder, vin_lsb, code):
    printed = convert(folder, vin_lsb)
    assert printed["code"] == code
    assert printed["conv"] == 0

    # the bit lines are back at the sampling pattern, MSB plate on VREFP, while RST holds X and Y
    assert printed["purged"] == 0b0111_1111_1111 and printed["rst"] == 1


@pytest.mark.parametrize("vin_lsb, code", [(2048.5, 0), (1000.5, 4095)])
def test_a_comparator_of_the_wrong_sense_is_caught(folder, vin_lsb, code):
    """Each wrong decision moves X further from VCM, so the code runs to the far end of the range rather
    than to the complement of the right one; either way it is not the right code."""
    printed = convert(folder, vin_lsb, sense=0)
    assert printed["code"] == code
    assert printed["code"] != int(vin_lsb)


def test_the_phases_in_the_verilog_are_those_of_the_sizing():
    sizing = json.loads(SIZING.read_text())
    timing = sizing["switches"]["timing"]
    spans = timing["phases_us"]
    text = sequencer.include(SIZING)
    found = {name: int(value) * sequencer.UNIT_NS for name, value in re.findall(r"localparam integer (\w+) = (\d+);", text)}
    for name, span in (("PURGE", "purge"), ("SAMPLE", "sample"), ("AZ1", "az1"), ("AZ2", "az2"),
                       ("CONV", "conversion")):
        assert found[f"{name}_START"] == pytest.approx(spans[span][0] * 1000)
        assert found[f"{name}_END"] == pytest.approx(spans[span][1] * 1000)
    assert found["CYCLE"] == pytest.approx(timing["bit_cycle_us"] * 1000)
    assert found["PERIOD"] == pytest.approx(timing["period_us"] * 1000)
    assert found["FIRE"] == pytest.approx(found["CYCLE"] * sizing["latch"]["timing"]["fire_share"])
    assert found["RELEASE"] == pytest.approx(found["CYCLE"] * sizing["latch"]["timing"]["reset_share"])

    # the isolation gate closes within 0.5 us after the input gate opens
    assert 0 < found["CONV_START"] - found["SAMPLE_END"] <= 500


@pytest.mark.parametrize("change, message", [
    (lambda s: s["switches"]["timing"]["phases_us"].pop("az2"), "no 'az2'"),
    (lambda s: s["switches"]["timing"]["phases_us"].__setitem__("az1", [395.0, 385.0]), "not in the order"),
    (lambda s: s["switches"]["timing"].__setitem__("bit_cycle_us", 7.0), "not twelve bit cycles"),
    (lambda s: s["switches"]["timing"].__setitem__("period_us", "500"), "not a time"),
    (lambda s: s["latch"]["timing"].__setitem__("reset_share", 1.2), "does not fire and release"),
])
def test_a_missing_or_garbled_phase_fails(change, message):
    sizing = copy.deepcopy(json.loads(SIZING.read_text()))
    change(sizing)
    with pytest.raises(sequencer.SequencerError, match=message):
        sequencer.phases(sizing)


def test_a_phase_off_the_verilog_unit_fails(tmp_path):
    sizing = copy.deepcopy(json.loads(SIZING.read_text()))
    sizing["switches"]["timing"]["edge_ns"] = 25
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(sequencer.SequencerError, match="EDGE at 25 ns is not a whole number of 10 ns units"):
        sequencer.include(path)

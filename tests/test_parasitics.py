import json
import pathlib

import pytest

from dolcap import cli, sar

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / sar.EXTRACTED
COMMITTED = ROOT / sar.PARASITICS
CASES = ROOT / "tests" / "cases" / "extracted"

# just under one 0.005 um grid step of the bridge width, about 0.045 fF
STALE_FF = 0.04


@pytest.fixture(scope="module")
def fresh():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED}: missing; run `make views extract` first")
    return sar.parasitics(EXTRACTED)


@pytest.mark.parametrize("figure", ["cp_y_ff", "c_xy_ff", "cp_x_ff", "sub_sum_ff"])
def test_committed_parasitics_are_this_layouts(fresh, figure):
    committed = json.loads(COMMITTED.read_text())
    assert abs(committed[figure] - fresh[figure]) <= STALE_FF, (
        f"{COMMITTED} is stale: {figure} {committed[figure]} fF, the extraction gives {fresh[figure]} fF; "
        "run make parasitics and make size")


@pytest.mark.parametrize("figure", ["off_x_ff", "off_y_ff"])
def test_committed_switch_capacitance_is_this_layouts(fresh, figure):
    committed = json.loads(COMMITTED.read_text())["switches"]
    assert abs(committed[figure] - fresh["switches"][figure]) <= STALE_FF, (
        f"{COMMITTED} is stale: switches {figure} {committed[figure]} fF, the extraction gives "
        f"{fresh['switches'][figure]} fF; run make parasitics and make size")


def test_committed_preamp_wiring_is_this_layouts(fresh):
    committed = json.loads(COMMITTED.read_text())["preamp"]
    assert abs(committed["out_ff"] - fresh["preamp"]["out_ff"]) <= STALE_FF, (
        f"{COMMITTED} is stale: preamp out_ff {committed['out_ff']} fF, the extraction gives "
        f"{fresh['preamp']['out_ff']} fF; run make parasitics and make size")


def test_every_bit_is_read(fresh):
    assert [fresh["bits"][name]["units"] for name in sar.capdac.NAMES] == [32, 16, 8, 4, 2, 1] * 2
    assert fresh["sub_sum_ff"] == pytest.approx(sum(fresh["bits"][name]["capacitance_ff"]
                                                    for name in sar.capdac.SUB_BITS))


def test_tiny_array_by_hand():
    figures = sar.parasitics(CASES / "tiny.spice")
    unit = 2.0 * 5.0 * 5.0
    assert figures["bits"]["D6"]["capacitance_ff"] == pytest.approx(unit + 2.5)
    assert figures["c_xy_ff"] == pytest.approx(unit + 0.25)
    assert figures["cp_x_ff"] == pytest.approx(7.0)
    assert figures["cp_y_ff"] == pytest.approx(3.0)
    assert figures["sub_sum_ff"] == pytest.approx(6 * unit)


@pytest.mark.parametrize("change, words", [
    (None, "file not found"),
    (("Cw2 Y VSS 3.0f", "Cw2 Y VSS 3.0q"), "not read"),
    (("X12 Y X", "X12 W X"), "bridge devices"),
])
def test_bad_extraction_fails_in_one_line_and_writes_nothing(tmp_path, capsys, change, words):
    netlist = tmp_path / "sar_dac.spice"
    if change:
        netlist.write_text((CASES / "tiny.spice").read_text().replace(*change))
    out = tmp_path / "parasitics.json"
    out.write_text("kept")
    assert cli.main(["parasitics", "sar", "--extracted", str(netlist), "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert words in message and str(netlist) in message and message.count("\n") == 1
    assert out.read_text() == "kept"


def test_netlist_without_y_fails(tmp_path, capsys):
    text = (CASES / "tiny.spice").read_text()
    text = text.replace(" Y ", " Q ").replace(" Y\n", " Q\n")
    netlist = tmp_path / "sar_dac.spice"
    netlist.write_text(text)
    assert cli.main(["parasitics", "sar", "--extracted", str(netlist), "--out", str(tmp_path / "p.json")]) == 2
    assert "no node Y" in capsys.readouterr().err

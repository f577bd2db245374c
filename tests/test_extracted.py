import pathlib

import pytest

from dolcap import capdac
from dolcap.extracted import Extraction, ExtractionError, parasitics, unit_figures

CASES = pathlib.Path(__file__).parent / "cases" / "extracted"
LAW = capdac.Law("combined", 2.0, 0.15, 0.47)


def test_reads_devices_and_wiring():
    extraction = Extraction(CASES / "tiny.spice", LAW)
    unit = 2.0 * 5.0 * 5.0
    assert extraction.capacitance("X", "D6") == (pytest.approx(unit + 2.5), 1)
    assert extraction.capacitance("Y", "D0") == (pytest.approx(unit), 1)
    assert extraction.between("VSS", "Y") == pytest.approx(3.0)
    assert extraction.devices[("VSS", "VSS")] == 1


def test_unit_figures():
    figures = unit_figures(Extraction(CASES / "tiny.spice", LAW))
    assert figures["unit_D6_ff"] == pytest.approx(52.5)
    assert figures["unit_main_ff"] == pytest.approx(50 + 2.5 / 6)
    assert figures["bridge_ff"] == pytest.approx(50.25)
    assert figures["c_xy_ff"] == pytest.approx(0.25)
    assert figures["cp_y_ff"] == pytest.approx(3.0)
    assert figures["cp_x_ff"] == pytest.approx(7.0)


def test_missing_file(tmp_path):
    with pytest.raises(ExtractionError, match="file not found"):
        Extraction(tmp_path / "none.spice", LAW)


def test_garbled_line_fails(tmp_path):
    text = (CASES / "tiny.spice").read_text().replace("Cw2 Y VSS 3.0f", "Cw2 Y VSS 3.0q")
    (tmp_path / "garbled.spice").write_text(text)
    with pytest.raises(ExtractionError, match="line 20: not read"):
        Extraction(tmp_path / "garbled.spice", LAW)


def test_missing_bit_fails(tmp_path):
    text = (CASES / "tiny.spice").read_text().replace("X5 X D6", "X5 X D7")
    (tmp_path / "short.spice").write_text(text)
    with pytest.raises(ExtractionError, match="from X to D6"):
        unit_figures(Extraction(tmp_path / "short.spice", LAW))


def changed(tmp_path, *changes):
    text = (CASES / "tiny.spice").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "changed.spice"
    path.write_text(text)
    return path


def fails_in_one_line(path, words, read=lambda path: Extraction(path, LAW)):
    with pytest.raises(ExtractionError) as error:
        read(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ") and words in message and "\n" not in message


@pytest.mark.parametrize("change, words", [
    (("l=2 w=4.85", "l=2"), "line 17: sky130_fd_pr__cap_mim_m3_1 without w and l"),
    (("l=2 w=4.85", "w=4.85"), "line 17: sky130_fd_pr__cap_mim_m3_1 without w and l"),
    (("l=2 w=4.85", ""), "line 17: sky130_fd_pr__cap_mim_m3_1 without w and l"),
    (("\n+ w=4.85", ""), "line 14: sky130_fd_pr__cap_mim_m3_1 without w and l"),
])
def test_mim_without_w_and_l_fails(tmp_path, change, words):
    fails_in_one_line(changed(tmp_path, change), words)


def test_no_subckt_line_fails(tmp_path):
    fails_in_one_line(changed(tmp_path, (".subckt tiny ", "* ports ")), "no .subckt line")


def test_no_mim_device_fails(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(".subckt tiny X Y VSS\nCw0 X VSS 7f\nCw1 Y VSS 3f\n.ends\n")
    fails_in_one_line(path, "no sky130_fd_pr__cap_mim_m3_1 device")


def test_sample_without_a_value_fails():
    values = {f"X{index}": 50.0 for index in range(13)}
    fails_in_one_line(CASES / "tiny.spice", "no sample value for X13", lambda path: Extraction(path, LAW, values))
    values["X13"] = 20.0
    assert Extraction(CASES / "tiny.spice", LAW, values).capacitance("Y", "X") == (pytest.approx(50.25), 1)


@pytest.mark.parametrize("change, count", [
    (("X12 Y X", "X12 Y VSS"), 0),
    (("X13 VSS VSS", "X13 Y X"), 2),
])
def test_bridge_count_other_than_one_fails(tmp_path, change, count):
    fails_in_one_line(changed(tmp_path, change), f"{count} bridge devices from Y to X, expected 1",
                      lambda path: unit_figures(Extraction(path, LAW)))


# 0.4 fF and 0.1 fF from X to the sub array's D3 and D2, on top of 7 fF from X to VSS
SUB_LINE_WIRING = ("Cw4 X Y 0.25f", "Cw4 X Y 0.25f\nCw5 X D3 0.4f\nCw6 D2 X 1e-16")


def test_wiring_to_a_sub_bit_line_adds_to_cp_x(tmp_path):
    figures = parasitics(Extraction(changed(tmp_path, SUB_LINE_WIRING), LAW))
    assert figures["cp_x_ff"] == pytest.approx(7.5)
    assert figures["cp_y_ff"] == pytest.approx(3.0)
    assert figures["bits"]["D3"]["capacitance_ff"] == pytest.approx(50.0)


def test_unit_figures_add_the_sub_bit_line_wiring_to_cp_x(tmp_path):
    figures = unit_figures(Extraction(changed(tmp_path, SUB_LINE_WIRING), LAW))
    assert figures["cp_x_ff"] == pytest.approx(7.5)


# an extraction of sar_core: the kit's transistors beside the capacitors, and nets in lower case
CORE_LINES = ("Cw4 X Y 0.25f", "Cw4 X Y 0.25f\nX20 d6 B6 VREFN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.11 w=0.42 l=0.5\n"
                               "X21 d6 B6 VREFP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5\nCw7 x vss 1f")


def test_transistors_are_counted_and_passed_over(tmp_path):
    extraction = Extraction(changed(tmp_path, CORE_LINES), LAW)
    assert extraction.transistors == {"sky130_fd_pr__nfet_g5v0d10v5": 1, "sky130_fd_pr__pfet_g5v0d10v5": 1}
    assert extraction.capacitance("X", "D6") == (pytest.approx(2.0 * 5.0 * 5.0 + 2.5), 1)


def test_nets_in_lower_case_are_read_as_upper(tmp_path):
    figures = parasitics(Extraction(changed(tmp_path, CORE_LINES), LAW))
    assert figures["cp_x_ff"] == pytest.approx(8.0)
    lower = changed(tmp_path, ("X5 X D6", "X5 x d6"), ("Cw1 X D6", "Cw1 x d6"))
    assert Extraction(lower, LAW).capacitance("X", "D6") == (pytest.approx(2.0 * 5.0 * 5.0 + 2.5), 1)


@pytest.mark.parametrize("line", ["X20 d6 B6 VREFN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                  "X20 d6 B6 VREFN sky130_fd_pr__nfet_g5v0d10v5"])
def test_an_unknown_subcircuit_line_fails(tmp_path, line):
    fails_in_one_line(changed(tmp_path, ("Cw4 X Y 0.25f", f"Cw4 X Y 0.25f\n{line}")), "line 23: not read")

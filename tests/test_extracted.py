import pathlib

import pytest

from dolcap import capdac
from dolcap.extracted import Extraction, ExtractionError, unit_figures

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

import json
import pathlib

import pytest

from dolcap import benchmark, gmid, optimise, switchtables
from dolcap.switchtables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def typical():
    return [corner for corner in switchtables.corners() if corner["name"] == "tt"]


def widths_in(text):
    return [token for token in text.split() if token.startswith("W=")]


def test_a_step_of_the_search_reaches_the_netlist(tmp_path):
    """SLSQP's step in log10 of a width must change the W that ngspice reads: a deck that wrote six
    significant digits hid it, so that the ngspice search saw no slope in either width (design
    review P5)."""
    model = benchmark.NgspiceModel(typical(), tmp_path)
    width = 2.510357639
    stepped = width * 10 ** optimise.NGSPICE_STEP
    first, _ = model.deck(typical()[0], [("nfet", width, 2.0)])
    second, _ = model.deck(typical()[0], [("nfet", stepped, 2.0)])
    assert widths_in(first) != widths_in(second)
    assert float(widths_in(second)[0][2:]) / float(widths_in(first)[0][2:]) == pytest.approx(10 ** optimise.NGSPICE_STEP,
                                                                                                rel=1e-9)


def test_the_deck_loads_the_combined_models_on_one_thread(tmp_path):
    model = benchmark.NgspiceModel(typical(), tmp_path)
    text, _ = model.deck(typical()[0], [("pfet", 0.42, 8.0)])
    assert "libs.tech/combined/" in text
    assert "set num_threads=1" in text


def test_the_ngspice_model_against_the_tables_at_a_swept_width(tmp_path):
    """A second simulation of one point: the benchmark's own sweep of an nfet at W = 1 um against the
    committed table at the same width and current, within 1 % in gm, gds and gate capacitance."""
    corners = typical()
    model = benchmark.NgspiceModel(corners, tmp_path)
    tables = optimise.TableModel(gmid.read_all())
    request = [("nfet", 1.0, 2.0, 100e-9)]
    swept = model.devices(corners[0], request)[0]
    read = tables.devices(corners[0], request)[0]
    for name in ("gm", "gds", "cgg"):
        assert swept[name] == pytest.approx(read[name], rel=0.01), name
    assert swept["vgs"] == pytest.approx(read["vgs"], abs=2e-3)


def test_a_current_outside_the_sweep_fails_naming_the_device(tmp_path):
    corners = typical()
    model = benchmark.NgspiceModel(corners, tmp_path)
    with pytest.raises(optimise.OptimiseError, match=r"nfet W = 1 L = 2 at tt: .* outside the sweep") as caught:
        model.devices(corners[0], [("nfet", 1.0, 2.0, 1.0)])
    assert "\n" not in str(caught.value)


def test_a_kit_of_nokit_fails(tmp_path):
    with pytest.raises(TableError, match="nokit"):
        benchmark.NgspiceModel(typical(), tmp_path, pdk="nokit")


def test_a_missing_sizing_fails_naming_the_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing.json"):
        benchmark.run(sizing_path=tmp_path / "nothing.json", out=tmp_path / "out.json", folder=tmp_path)


def test_the_committed_result_names_its_generator_and_both_searches():
    result = json.loads((ROOT / benchmark.OUT).read_text())
    assert result["generator"] == benchmark.COMMAND
    for side in ("tables", "ngspice"):
        assert {"seconds", "evaluations", "area_um2", "feasible", "values"} <= set(result[side])
    assert result["speedup"] == pytest.approx(result["ngspice"]["seconds"] / result["tables"]["seconds"])

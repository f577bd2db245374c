import json
import pathlib

import pytest

from dolcap import cli, sar, sizingfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"


def test_sizing_is_repeatable(monkeypatch):
    # the chain's passes run ngspice for minutes; test_chainsizing.py repeats their last pass instead
    committed = json.loads(SIZING.read_text())
    monkeypatch.setattr(sar.chainsizing, "size", lambda *arguments, **options: (
        committed["preamp"], committed["latch"], committed["comparator"]))
    assert sar.size() == committed


def test_drawn_views_equal_the_committed(tmp_path):
    written = sar.draw(sizingfile.read_sizing(SIZING), tmp_path)
    assert sorted(path.name for path in written) == ["sar_comparator.sch", "sar_comparator.sym", "sar_comparator.tcl",
                                                     "sar_core.sch", "sar_core.sym", "sar_core.tcl",
                                                     "sar_dac.sch", "sar_dac.sym", "sar_dac.tcl",
                                                     "sar_latch.sch", "sar_latch.sym", "sar_latch.tcl",
                                                     "sar_preamp.sch", "sar_preamp.sym", "sar_preamp.tcl",
                                                     "sar_switches.sch", "sar_switches.sym", "sar_switches.tcl"]
    for path in written:
        assert path.read_text() == (ROOT / "designs/sar_core" / path.name).read_text()


@pytest.mark.parametrize("text, words", [
    (None, "file not found"),
    ("{unit: 1", "not JSON"),
    ('{"version": 0, "unit": {"w_um": 4}}', "version 0"),
    ('{"version": 1, "unit": {"w_um": 4}}', "version 1"),
    ('{"version": 2, "unit": {"w_um": 4}}', "version 2"),
    ('{"version": 3, "unit": {"w_um": -4}, "bridge": {"w_um": 4, "l_um": 4}, "layout": {}, "array": {}, '
     '"switches": {}, "preamp": {}, "latch": {}}', "unit.w_um -4 is not a size"),
    ('{"version": 3, "unit": {"w_um": 4}, "bridge": {"w_um": 4, "l_um": 0}, "layout": {}, "array": {}, '
     '"switches": {}, "preamp": {}, "latch": {}}', "bridge.l_um 0 is not a size"),
    ('{"version": 3, "unit": {"w_um": 4}, "bridge": {"w_um": 4, "l_um": 4}, "array": {}}', "no 'layout'"),
    ('{"version": 3, "unit": {"w_um": 4}, "layout": {}, "array": {}}', "no 'bridge'"),
    ('{"version": 3, "unit": {"w_um": 4}, "bridge": {"w_um": 4, "l_um": 4}, "layout": {}, "array": {}}',
     "no 'switches'"),
    ('{"version": 3, "unit": {"w_um": 4}, "bridge": {"w_um": 4, "l_um": 4}, "layout": {}, "array": {}, '
     '"switches": {"sizes": {"driver_n": {"w": 0.42}}}, "preamp": {}, "latch": {}}', "switch sizes: no size for driver_p"),
    ('{"version": 3, "unit": {"w_um": 4}, "bridge": {"w_um": 4, "l_um": 4}, "layout": {}, "array": {}, '
     '"switches": {}}', "no 'preamp'"),
    ('{"version": 3, "unit": {"w_um": 4}, "bridge": {"w_um": 4, "l_um": 4}, "layout": {}, "array": {}, '
     '"switches": {}, "preamp": {}}', "no 'latch'"),
])
def test_bad_sizing_fails_in_one_line(tmp_path, capsys, text, words):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    assert cli.main(["draw", "sar", "--sizing", str(path), "--out", str(tmp_path / "out")]) == 2
    message = capsys.readouterr().err
    assert words in message and str(path) in message and message.count("\n") == 1
    assert not (tmp_path / "out").exists()


def test_wrong_kit_fails_in_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "sar", "--out", str(out)]) == 2
    message = capsys.readouterr().err
    assert "nokit" in message and message.count("\n") == 1
    assert not out.exists()

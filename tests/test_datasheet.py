import json
import pathlib

import pytest

from dolcap import datasheet
from dolcap.datasheet import DatasheetError, read_report, sar_core

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"


def report(tmp_path, **changes):
    body = {"version": "1.6c", "verdict": "OPEN", "figures": {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4},
            "checks": {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}}
    body.update(changes)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(body))
    return path


def test_run_without_layout_script_fails(tmp_path):
    with pytest.raises(DatasheetError, match="did not read build/designs/sar_core/sar_dac.tcl"):
        sar_core(ROOT / "designs/sar_core/sizing.json", CASES / "tiny.spice", report(tmp_path, inputs={}))


def test_passing_report_reads(tmp_path):
    assert read_report(report(tmp_path))["verdict"] == "OPEN"


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="file not found"):
        read_report(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "report.json").write_text("{verdict")
    with pytest.raises(DatasheetError, match="not JSON"):
        read_report(tmp_path / "report.json")


def test_failed_check_fails(tmp_path):
    checks = {"drc": {"status": "pass"}, "lvs": {"status": "fail"}, "pex": {"status": "pass"}}
    with pytest.raises(DatasheetError, match="lvs did not pass"):
        read_report(report(tmp_path, checks=checks))


def test_report_without_section_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError, match="no 'figures'"):
        read_report(path)


def test_report_without_figure_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no figure sar_dac.wiring_fF"):
        read_report(report(tmp_path, figures={"sar_dac.area_um2": 7668.7}))


def test_report_without_dnl_yield_fails(tmp_path):
    inputs = {"build/designs/sar_core/sar_dac.tcl": "0" * 64}
    with pytest.raises(DatasheetError, match="no figure spec.dnl_yield"):
        sar_core(ROOT / "designs/sar_core/sizing.json", CASES / "tiny.spice", report(tmp_path, inputs=inputs),
                 runs=tmp_path / "runs", figures_folder=tmp_path / "figures")


CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
LOGS = {
    "hold": ("run.log", {"held": -26.10722, "closed": -26.10751, "droop_lsb": 0.0421, "droop_vrefn_lsb": -0.0421,
                         "droop_mid_lsb": 0.0012, "droop_vrefp_lsb": 0.0023}),
    "settle": ("run.log", {"msb_final": -1609.64, "sub_final": -1584.275, "bitline_lsb": 0.0035, "msb_lsb": 0.0035,
                           "sub_lsb": 0.0, "x_lowest_mv": 40.36}),
    "sample": ("run.log", {"pedestal_residual_lsb": 0.123, "pedestal_slope": 1.0008, "pedestal_mid_mv": -0.251,
                           "decision_residual_lsb": 0.1, "decision_slope": 0.9989}),
    "noise": ("command.log", {"ktc_uv": 39.9, "plain_ktc_uv": 39.89, "sim_uv": 39.91, "ktc_error_pct": 0.0251,
                              "c_xx_ff": 2603.8}),
}
ROWS = {"hold": ("hold", "droop_lsb"), "settle": ("settle", "bitline_lsb"),
        "pedestal": ("sample", "pedestal_residual_lsb"), "ktc_noise": ("noise", "ktc_error_pct")}


def switch_run(tmp_path, drop=None):
    runs = tmp_path / "spec"
    for bench, (log, figures) in LOGS.items():
        for corner in CORNERS:
            folder = runs / bench / corner
            folder.mkdir(parents=True)
            (folder / log).write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()
                                              if name != drop))
    values = ["row,where,value,unit,netlist"] + [f"{row},{corner},{LOGS[bench][1][name]:.6e},,layout"
                                                 for row, (bench, name) in ROWS.items() for corner in CORNERS]
    (runs / "values.csv").write_text("\n".join(values) + "\n")
    figures = {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4, "sar_switches.area_um2": 1717.6,
               "sar_switches.wiring_fF": 151.2,
               **{f"spec.{row}": float(f"{LOGS[bench][1][name]:.6e}") for row, (bench, name) in ROWS.items()}}
    checks = {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}
    checks["spec"] = {"items": [{"name": row, "status": "pass"} for row in ROWS]}
    inputs = {f"build/designs/sar_core/{cell}.tcl": "0" * 64 for cell in ("sar_dac", "sar_switches")}
    return runs, report(tmp_path, figures=figures, checks=checks, inputs=inputs)


def test_switch_tables_carry_the_run(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path)
    monkeypatch.chdir(ROOT)
    text = "\n".join(datasheet.switch_section(ROOT / "designs/sar_core/sizing.json", path, runs))
    assert "port       direction  layer  function" in text
    assert "MNS " in text and "tt       1.65     " in text
    assert "hold       hold.droop_lsb                0.1 LSB   0.0421" in text
    assert "0.123" in text and "39.910" in text


def test_missing_switch_log_fails(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path)
    (runs / "settle" / "ss_hot" / "run.log").unlink()
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="settle/ss_hot/run.log: file not found"):
        datasheet.switch_section(ROOT / "designs/sar_core/sizing.json", path, runs)


def test_missing_figure_in_log_fails(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path, drop="droop_mid_lsb")
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="hold/tt/run.log: no 'droop_mid_lsb = number' line"):
        datasheet.switch_section(ROOT / "designs/sar_core/sizing.json", path, runs)


def test_sizing_without_switches_fails(tmp_path):
    sizing = json.loads((ROOT / "designs/sar_core/sizing.json").read_text())
    del sizing["switches"]
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises(DatasheetError, match="sizing.json: no 'switches' section"):
        sar_core(tmp_path / "sizing.json", CASES / "tiny.spice", report(tmp_path))

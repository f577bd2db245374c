import json
import pathlib

import pytest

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

import json

import pytest

from dolcap.datasheet import DatasheetError, read_report


def report(tmp_path, **changes):
    body = {"version": "1.6c", "verdict": "OPEN", "figures": {},
            "checks": {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}}
    body.update(changes)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(body))
    return path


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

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


PREAMP_FACTORS = {"gain": ("gain", 1.1), "bandwidth_hz": ("bandwidth_hz", 0.9), "noise_uv": ("stage_noise_v", 1.05e6),
                  "current_ua": ("current_a", 1.01e6)}


def preamp_run(tmp_path, figures_drop=None):
    from dolcap import preampbench

    sizing = json.loads((ROOT / "designs/sar_core/sizing.json").read_text())
    predicted = {entry["corner"]: entry for entry in sizing["preamp"]["predicted"]["corners"]}
    allowed = preampbench.tolerances(ROOT / "signoff/tolerances.toml")
    runs = tmp_path / "spec"
    worst = {}
    for corner in CORNERS:
        folder = runs / "preamp" / corner
        folder.mkdir(parents=True)
        printed = {name: float(f"{predicted[corner][key] * factor:.6e}")
                   for name, (key, factor) in PREAMP_FACTORS.items()}
        (folder / "run.log").write_text("".join(f"{name}        =  {figure:.6e}\n" for name, figure in printed.items()))
        ratios = preampbench.ratios(printed, predicted[corner], allowed)
        (folder / "post.log").write_text("".join(f"{name} = {figure:.6g}\n" for name, figure in ratios.items()))
        worst[corner] = float(f"{ratios['worst_ratio']:.6g}")
    (runs / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"preamp_prediction,{corner},{worst[corner]},,layout\n" for corner in CORNERS))
    figures = {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4, "sar_preamp.area_um2": 1296.4,
               "sar_preamp.wiring_fF": 105.8, "spec.preamp_prediction": max(worst.values())}
    figures.pop(figures_drop, None)
    checks = {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}
    checks["spec"] = {"items": [{"name": "preamp_prediction", "status": "pass"}]}
    deck = datasheet.digest(ROOT / "benches/sar_core/preamp.sp")
    inputs = {"build/designs/sar_core/sar_preamp.tcl": "1" * 64, "benches/sar_core/preamp.sp": deck + "0" * 52}
    plot = tmp_path / "gmid.png"
    plot.write_bytes(b"\x89PNG\r\n")
    return runs, report(tmp_path, figures=figures, checks=checks, inputs=inputs), plot


def test_preamp_tables_carry_the_run(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    monkeypatch.chdir(ROOT)
    text = "\n".join(datasheet.preamp_section(ROOT / "designs/sar_core/sizing.json", path, runs, figure=plot,
                                              benchmark_path=tmp_path / "preamp_benchmark.json"))
    assert "port  direction  layer" in text and "BIAS  input" in text
    assert "input  input pair          M1A, M2A, M2B, M1B" in text
    assert "gain of each stage              at least 9.78" in text
    gain = json.loads((ROOT / "designs/sar_core/sizing.json").read_text())["preamp"]["predicted"]["corners"][0]
    assert gain["corner"] == "tt"
    assert f"tt       {gain['gain']:.2f}  {gain['gain'] * PREAMP_FACTORS['gain'][1]:.2f}" in text
    assert "drawn sar_preamp, transistors only          1296.4" in text
    assert f".. figure:: {plot}" in text
    assert "``dolcap benchmark preamp`` has not been\nrun" in text


@pytest.mark.parametrize("slow_area, feasible, verdict", [
    (111.0, True, "within the 5 % of area"),
    (115.7, True, "within the 5 % of area"),        # 4.93 % apart
    (115.8, True, "more than 5 % apart"),            # 5.01 % apart
    (104.7, True, "more than 5 % apart"),            # the tables' area the larger, by 5.06 %
    (111.0, False, "misses a budget"),
])
def test_preamp_benchmark_is_tabled(tmp_path, monkeypatch, slow_area, feasible, verdict):
    runs, path, plot = preamp_run(tmp_path)
    (tmp_path / "preamp_benchmark.json").write_text(json.dumps({
        "step_log10": 1e-4,
        "tables": {"seconds": 2.5, "evaluations": 80, "area_um2": 110.0, "feasible": True},
        "ngspice": {"seconds": 900.0, "evaluations": 80, "ngspice_runs": 400, "ngspice_cpu_seconds": 4000.0,
                    "area_um2": slow_area, "feasible": feasible},
        "speedup": 360.0}))
    monkeypatch.chdir(ROOT)
    text = " ".join(datasheet.preamp_section(ROOT / "designs/sar_core/sizing.json", path, runs, figure=plot,
                                             benchmark_path=tmp_path / "preamp_benchmark.json"))
    flat = " ".join(text.split())
    assert "ngspice in the loop 900" in flat and "360 times faster" in flat
    assert "step as 0.0001 in log10" in flat and "4000 s of processor time" in flat
    assert verdict in flat
    others = {"within the 5 % of area", "more than 5 % apart", "misses a budget"} - {verdict}
    assert not any(other in flat for other in others)


def test_missing_preamp_log_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    (runs / "preamp" / "ss_hot" / "run.log").unlink()
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="preamp/ss_hot/run.log: file not found"):
        datasheet.preamp_section(ROOT / "designs/sar_core/sizing.json", path, runs, figure=plot)


def test_missing_gmid_plot_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    plot.unlink()
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="gmid.png: file not found"):
        datasheet.preamp_section(ROOT / "designs/sar_core/sizing.json", path, runs, figure=plot)


def test_missing_preamp_figure_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path, figures_drop="sar_preamp.area_um2")
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="no figure sar_preamp.area_um2"):
        datasheet.preamp_section(ROOT / "designs/sar_core/sizing.json", path, runs, figure=plot)


def test_post_ratio_off_the_prediction_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    post = runs / "preamp" / "tt" / "post.log"
    post.write_text(post.read_text().replace("gain_ratio = ", "gain_ratio = 1"))
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="tt/post.log: gain_ratio"):
        datasheet.preamp_section(ROOT / "designs/sar_core/sizing.json", path, runs, figure=plot)


def test_sizing_without_preamp_fails(tmp_path):
    sizing = json.loads((ROOT / "designs/sar_core/sizing.json").read_text())
    del sizing["preamp"]
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises(DatasheetError, match="sizing.json: no 'preamp' section"):
        sar_core(tmp_path / "sizing.json", CASES / "tiny.spice", report(tmp_path))

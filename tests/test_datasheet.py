import contextlib
import hashlib
import json
import pathlib
import re

import pytest

from dolcap import comparator, comparatorbench, datasheet, noisebench, preampbench, sar, switchtables
from dolcap.datasheet import DatasheetError, read_report, sar_core

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
SIZING = ROOT / "designs/sar_core/sizing.json"
ORDERS = [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")]       # the worse corner first in the corners, then last


def report(tmp_path, **changes):
    body = {"version": "1.6c", "verdict": "OPEN", "figures": {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4},
            "checks": {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}}
    body.update(changes)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(body))
    return path


def test_run_without_layout_script_fails(tmp_path):
    with pytest.raises(DatasheetError, match="did not read build/designs/sar_core/sar_dac.tcl"):
        sar_core(SIZING, CASES / "tiny.spice", report(tmp_path, inputs={}))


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
        sar_core(SIZING, CASES / "tiny.spice", report(tmp_path, inputs=inputs),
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


def switch_run(tmp_path, drop=None, changed=None):
    """A signoff run of the sampling path; changed is {(bench, corner): {name: figure}} over LOGS."""
    printed = {(bench, corner): {**figures, **(changed or {}).get((bench, corner), {})}
               for bench, (_, figures) in LOGS.items() for corner in CORNERS}
    runs = tmp_path / "spec"
    for (bench, corner), figures in printed.items():
        folder = runs / bench / corner
        folder.mkdir(parents=True)
        (folder / LOGS[bench][0]).write_text("".join(f"{name} = {value:.6e}\n" for name, value in figures.items()
                                                     if name != drop))
    values = ["row,where,value,unit,netlist"] + [f"{row},{corner},{printed[bench, corner][name]:.6e},,layout"
                                                 for row, (bench, name) in ROWS.items() for corner in CORNERS]
    (runs / "values.csv").write_text("\n".join(values) + "\n")
    figures = {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4, "sar_switches.area_um2": 1717.6,
               "sar_switches.wiring_fF": 151.2,
               **{f"spec.{row}": max(float(f"{printed[bench, corner][name]:.6e}") for corner in CORNERS)
                  for row, (bench, name) in ROWS.items()}}
    checks = {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}
    checks["spec"] = {"items": [{"name": row, "status": "pass"} for row in ROWS]}
    inputs = {f"build/designs/sar_core/{cell}.tcl": "0" * 64 for cell in ("sar_dac", "sar_switches")}
    return runs, report(tmp_path, figures=figures, checks=checks, inputs=inputs)


def test_switch_tables_carry_the_run(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path)
    monkeypatch.chdir(ROOT)
    text = "\n".join(datasheet.switch_section(SIZING, path, runs))
    assert "port       direction  layer  function" in text
    assert "MNS " in text and "tt       1.65     " in text
    assert "hold       hold.droop_lsb                0.1 LSB   0.0421" in text
    assert "0.123" in text and "39.910" in text


def test_missing_switch_log_fails(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path)
    (runs / "settle" / "ss_hot" / "run.log").unlink()
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="settle/ss_hot/run.log: file not found"):
        datasheet.switch_section(SIZING, path, runs)


def test_missing_figure_in_log_fails(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path, drop="droop_mid_lsb")
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="hold/tt/run.log: no 'droop_mid_lsb = number' line"):
        datasheet.switch_section(SIZING, path, runs)


def test_sizing_without_switches_fails(tmp_path):
    sizing = json.loads((SIZING).read_text())
    del sizing["switches"]
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises(DatasheetError, match="sizing.json: no 'switches' section"):
        sar_core(tmp_path / "sizing.json", CASES / "tiny.spice", report(tmp_path))


PREAMP_FACTORS = {"gain": ("gain", 1.1), "bandwidth_hz": ("bandwidth_hz", 0.9), "noise_uv": ("stage_noise_v", 1.05e6),
                  "current_ua": ("current_a", 1.01e6)}


def preamp_run(tmp_path, figures_drop=None, sizing=SIZING, factors=None):
    """A signoff run of the preamp bench; factors is {corner: {name: factor}} over PREAMP_FACTORS."""
    sizing = json.loads(pathlib.Path(sizing).read_text())
    predicted = {entry["corner"]: entry for entry in sizing["preamp"]["predicted"]["corners"]}
    allowed = preampbench.tolerances(ROOT / "signoff/tolerances.toml")
    runs = tmp_path / "spec"
    worst = {}
    for corner in CORNERS:
        folder = runs / "preamp" / corner
        folder.mkdir(parents=True)
        printed = {name: float(f"{predicted[corner][key] * (factors or {}).get(corner, {}).get(name, factor):.6e}")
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
    deck = hashlib.sha256((ROOT / "benches/sar_core/preamp.sp").read_bytes()).hexdigest()
    inputs = {"build/designs/sar_core/sar_preamp.tcl": "1" * 64, "benches/sar_core/preamp.sp": deck}
    plot = tmp_path / "gmid.png"
    plot.write_bytes(b"\x89PNG\r\n")
    return runs, report(tmp_path, figures=figures, checks=checks, inputs=inputs), plot


def test_preamp_tables_carry_the_run(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    monkeypatch.chdir(ROOT)
    text = "\n".join(datasheet.preamp_section(SIZING, path, runs, figure=plot,
                                              benchmark_path=tmp_path / "preamp_benchmark.json"))
    assert "port  direction  layer" in text and "BIAS  input" in text
    assert "input  input pair          M1A, M2A, M2B, M1B" in text
    assert "Budgets" not in text.splitlines() and "Area minimum" not in text.splitlines()
    assert "sar_comparator gives under Area minimum" in " ".join(text.split())
    gain = json.loads((SIZING).read_text())["preamp"]["predicted"]["corners"][0]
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
    text = " ".join(datasheet.preamp_section(SIZING, path, runs, figure=plot,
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
        datasheet.preamp_section(SIZING, path, runs, figure=plot)


def test_missing_gmid_plot_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    plot.unlink()
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="gmid.png: file not found"):
        datasheet.preamp_section(SIZING, path, runs, figure=plot)


def test_missing_gmid_table_fails(tmp_path, monkeypatch):
    """A width in tables/widths.json whose table was never swept into build/tables."""
    runs, path, plot = preamp_run(tmp_path)
    monkeypatch.chdir(ROOT)
    body = json.loads((ROOT / "tables/widths.json").read_text())
    body["nfet"]["widths"] = sorted(body["nfet"]["widths"] + [2.0])
    widths = tmp_path / "widths.json"
    widths.write_text(json.dumps(body))
    with pytest.raises(DatasheetError, match=r"build/tables/gmid_nfet_w2.csv: file not found \(run make tables\)"):
        preamp_text(path, runs, plot, widths_file=widths)


@pytest.mark.parametrize("drop", ["refused", "count"])
def test_sizing_without_refused_sizes_fails(tmp_path, monkeypatch, drop):
    monkeypatch.chdir(ROOT)

    def change(body):
        minimum = body["comparator"]["minimum"]
        del (minimum if drop == "refused" else minimum["refused"])[drop]

    runs, path = comparator_run(tmp_path)
    with failing(True, f"comparator.minimum(.refused)?: no '{drop}'"):
        comparator_text(path, runs, sizing_copy(tmp_path, change))


def test_missing_preamp_figure_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path, figures_drop="sar_preamp.area_um2")
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="no figure sar_preamp.area_um2"):
        datasheet.preamp_section(SIZING, path, runs, figure=plot)


def test_post_ratio_off_the_prediction_fails(tmp_path, monkeypatch):
    runs, path, plot = preamp_run(tmp_path)
    post = runs / "preamp" / "tt" / "post.log"
    post.write_text(post.read_text().replace("gain_ratio = ", "gain_ratio = 1"))
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="tt/post.log: gain_ratio"):
        datasheet.preamp_section(SIZING, path, runs, figure=plot)


def test_sizing_without_preamp_fails(tmp_path):
    sizing = json.loads((SIZING).read_text())
    del sizing["preamp"]
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    with pytest.raises(DatasheetError, match="sizing.json: no 'preamp' section"):
        sar_core(tmp_path / "sizing.json", CASES / "tiny.spice", report(tmp_path))


def scale_value(runs, row, corner, factor):
    """The run's values.csv with the entry of row at corner scaled by factor."""
    path = runs / "values.csv"
    lines = [line.split(",") for line in path.read_text().splitlines()]
    path.write_text("".join(",".join(fields[:2] + [repr(float(fields[2]) * factor)] + fields[3:]
                                     if fields[:2] == [row, corner] else fields) + "\n" for fields in lines))


def scale_figure(path, name, factor):
    body = json.loads(path.read_text())
    body["figures"][name] *= factor
    path.write_text(json.dumps(body))


def row_of(text, *first):
    """The cells of the table row that starts with the cells first."""
    return next(line.split() for line in text.splitlines() if line.split()[:len(first)] == list(first))


def switch_text(path, runs, sizing=SIZING):
    return "\n".join(datasheet.switch_section(sizing, path, runs))


def preamp_text(path, runs, plot, sizing=SIZING, **options):
    return "\n".join(datasheet.preamp_section(sizing, path, runs, figure=plot,
                                              benchmark_path=path.parent / "preamp_benchmark.json", **options))


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("worse, less", ORDERS)
def test_switch_row_takes_the_worst_corner(tmp_path, monkeypatch, row, worse, less):
    bench, name = ROWS[row]
    figure = LOGS[bench][1][name]
    runs, path = switch_run(tmp_path, changed={(bench, worse): {name: 3 * figure}, (bench, less): {name: 2 * figure}})
    monkeypatch.chdir(ROOT)
    assert row_of(switch_text(path, runs), row, f"{bench}.{name}")[-3:-1] == [f"{3 * figure:#.3g}", worse]


@pytest.mark.parametrize("worse, less", ORDERS)
def test_switch_text_takes_the_worst_decision_and_lowest_x(tmp_path, monkeypatch, worse, less):
    runs, path = switch_run(tmp_path, changed={
        ("sample", worse): {"decision_residual_lsb": 0.3}, ("sample", less): {"decision_residual_lsb": 0.2},
        ("settle", worse): {"x_lowest_mv": 20.0}, ("settle", less): {"x_lowest_mv": 30.0}})
    monkeypatch.chdir(ROOT)
    flat = " ".join(switch_text(path, runs).split())
    assert f"The decision residual reaches 0.300 LSB at {worse}, above the 0.25 LSB" in flat
    assert f"at 20.0 mV or more ({worse})" in flat


@pytest.mark.parametrize("row", ROWS)
@pytest.mark.parametrize("held, off", [("values", 0.0), ("values", 1e-6), ("report", 0.0), ("report", 1e-6)])
def test_switch_figure_is_held_to_the_logs(tmp_path, monkeypatch, row, held, off):
    bench, name = ROWS[row]
    runs, path = switch_run(tmp_path)
    if held == "values":
        scale_value(runs, row, "ss_hot", 1 + off)
        match = f"{bench}/ss_hot/{LOGS[bench][0]}: {name} = "
    else:
        scale_figure(path, f"spec.{row}", 1 + off)
        match = f"figure spec.{row} is"
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match=match) if off else contextlib.nullcontext():
        switch_text(path, runs)


def test_switch_row_missing_from_the_values_fails(tmp_path, monkeypatch):
    runs, path = switch_run(tmp_path)
    values = runs / "values.csv"
    kept = [line for line in values.read_text().splitlines() if not line.startswith("pedestal,ss_hot,")]
    values.write_text("\n".join(kept) + "\n")
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="values.csv: no pedestal at ss_hot"):
        switch_text(path, runs)


@pytest.mark.parametrize("worse, less", ORDERS)
def test_preamp_row_takes_the_worst_corner(tmp_path, monkeypatch, worse, less):
    runs, path, plot = preamp_run(tmp_path, factors={worse: {"gain": 1.3}, less: {"gain": 1.2}})
    monkeypatch.chdir(ROOT)
    assert row_of(preamp_text(path, runs, plot), "preamp_prediction", "preamp.worst_ratio")[-2] == worse


@pytest.mark.parametrize("worse, less", ORDERS)
def test_design_network_takes_the_worst_corners(tmp_path, monkeypatch, worse, less):
    sizing = json.loads(SIZING.read_text())
    for label in ("designed", "predicted"):
        for entry in sizing["preamp"][label]["corners"]:
            entry["gain"] = {worse: 9.0, less: 9.5}.get(entry["corner"], entry["gain"])
    designed = {entry["corner"]: entry for entry in sizing["preamp"]["designed"]["corners"]}
    for entry in designed.values():   # the other corners well inside both, so that the pair decides
        entry.update(bandwidth_hz=900e3, noise_v=100e-6)
    designed[worse].update(bandwidth_hz=500e3, noise_v=160e-6)
    designed[less].update(bandwidth_hz=600e3, noise_v=150e-6)
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    runs, path, plot = preamp_run(tmp_path, sizing=tmp_path / "sizing.json")
    monkeypatch.chdir(ROOT)
    flat = " ".join(preamp_text(path, runs, plot, tmp_path / "sizing.json").split())
    assert f"the least gain is 9.00 at {worse}" in flat
    assert f"the least bandwidth 500 kHz at {worse}" in flat
    assert f"the most noise 160.0 uV at {worse}" in flat


@pytest.mark.parametrize("held, off", [("values", 0.0), ("values", 1e-6), ("report", 0.0), ("report", 1e-6),
                                       ("post", 0.0), ("post", 2e-5)])   # the post step's tolerance is 1e-5
def test_preamp_figure_is_held_to_the_logs(tmp_path, monkeypatch, held, off):
    runs, path, plot = preamp_run(tmp_path)
    post = runs / "preamp" / "ss_hot" / "post.log"
    if held == "values":
        scale_value(runs, "preamp_prediction", "ss_hot", 1 + off)
        match = "ss_hot/post.log: worst_ratio = "
    elif held == "report":
        scale_figure(path, "spec.preamp_prediction", 1 + off)
        match = "figure spec.preamp_prediction is"
    else:
        ratio = float(post.read_text().split("gain_ratio = ")[1].split()[0])
        post.write_text(post.read_text().replace(f"gain_ratio = {ratio:.6g}", f"gain_ratio = {ratio * (1 + off)!r}"))
        match = "ss_hot/post.log: gain_ratio = "
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match=match) if off else contextlib.nullcontext():
        preamp_text(path, runs, plot)


def dac_run(tmp_path, yield_off=0.0, trimmed=None, **options):
    """Four weight-bench samples, three within 1 LSB, a report of their yield plus yield_off, and the sizing with
    trimmed = {key: shift} added to its trimmed prediction; options go to dac_section."""
    runs = tmp_path / "dnl"
    for seed, within in enumerate((1, 1, 0, 1), start=1):
        figures = {"within_1lsb": within, "max_abs_dnl_lsb": 0.5 + seed / 10, "max_abs_inl_lsb": 0.3,
                   "main_carry_lsb": -0.02 * seed, "sub_dac_weight": 1 / 64,
                   **{f"weight_d{bit}": 2.0 ** (bit - 12) for bit in range(12)}}
        (runs / f"tt_sample_{seed}").mkdir(parents=True)
        (runs / f"tt_sample_{seed}" / "command.log").write_text("".join(f"{name} = {value}\n"
                                                                          for name, value in figures.items()))
    sizing = json.loads(SIZING.read_text())
    for key, shift in (trimmed or {}).items():
        sizing["predicted_extracted"]["trimmed"][key] += shift
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    path = report(tmp_path, figures={"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4,
                                     "spec.dnl_yield": 0.75 + yield_off},
                  inputs={"build/designs/sar_core/sar_dac.tcl": "0" * 64})
    return "\n".join(datasheet.dac_section(tmp_path / "sizing.json", CASES / "tiny.spice", path, runs,
                                           figures_folder=tmp_path / "figures", **options))


def test_dac_section_carries_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    predicted = json.loads(SIZING.read_text())["predicted_extracted"]["trimmed"]["dnl_yield"]
    assert row_of(dac_run(tmp_path), "DNL", "yield", "(limit")[-2:] == [f"{predicted:g}", "0.75"]


def test_dnl_yield_off_the_sample_logs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="the sample logs give a DNL yield of 0.75"):
        dac_run(tmp_path, yield_off=1e-6)


@pytest.mark.parametrize("trimmed", [{"main_carry_dnl_lsb": 1.1e-3}, {"main_carry_dnl_lsb": -1.1e-3},
                                     {"dnl_yield": 1.1e-6}, {"dnl_yield": -1.1e-6}])
def test_sizing_off_its_model_fails(tmp_path, monkeypatch, trimmed):
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="parasitics.json: gives a main carry"):
        dac_run(tmp_path, trimmed=trimmed)


DNL_YIELD = 'name = "dnl_yield"\nfigure = "dnl.within_1lsb"\nmin = 0.9\n'
NO_BOUND = r"no \[\[spec\]\] row dnl_yield with a min"


def limits_copy(tmp_path, old=DNL_YIELD, new=DNL_YIELD):
    """A copy of the signoff configuration that includes a copy of its limits with old replaced by new."""
    limits = (ROOT / "signoff/sar_core.limits.toml").read_text()
    assert limits.count(old) == 1
    (tmp_path / "sar_core.limits.toml").write_text(limits.replace(old, new))
    config = (ROOT / "signoff/sar_core.toml").read_text()
    included = 'include = "signoff/sar_core.limits.toml"'
    assert config.count(included) == 1
    (tmp_path / "sar_core.toml").write_text(config.replace(included,
                                                           f'include = "{tmp_path / "sar_core.limits.toml"}"'))
    return tmp_path / "sar_core.toml"


def tolerances_copy(tmp_path, old, new):
    text = (ROOT / "signoff/tolerances.toml").read_text()
    assert text.count(old) == 1
    (tmp_path / "tolerances.toml").write_text(text.replace(old, new))
    return tmp_path / "tolerances.toml"


@contextlib.contextmanager
def failing(fails, match):
    """A one-line DatasheetError matching match where fails, and no error at all where not."""
    if not fails:
        yield
        return
    with pytest.raises(DatasheetError, match=match) as raised:
        yield
    assert "\n" not in str(raised.value)


# the report's DNL yield is 0.75, so the verdict flips between 0.75 and 0.7501
@pytest.mark.parametrize("least, verdict", [(0.7, "meets"), (0.75, "meets"), (0.7501, "misses"), (0.95, "misses")])
def test_dnl_yield_limit_is_read(tmp_path, monkeypatch, least, verdict):
    config = limits_copy(tmp_path, new=DNL_YIELD.replace("min = 0.9", f"min = {least}"))
    monkeypatch.chdir(ROOT)
    text = dac_run(tmp_path, config=config)
    flat = " ".join(text.split())
    assert row_of(text, "DNL", "yield", "(limit", f"{least:g})")[-1] == "0.75"
    assert f"The DNL yield of the assembled, trimmed sar_core {verdict} the limit of {least:g} at tt." in flat
    assert not re.search(r"limit (of )?0\.9(?!\d)", flat)


@pytest.mark.parametrize("old, new, stated", [
    ("dnl_sigma_lsb = 0.30", "dnl_sigma_lsb = 0.25", "against the 25 % of dnl_sigma_lsb"),
    ("sub_dac_weight = 0.02", "sub_dac_weight = 0.015", "against the 1.5 % of sub_dac_weight"),
])
def test_dac_tolerances_are_read(tmp_path, monkeypatch, old, new, stated):
    tolerances = tolerances_copy(tmp_path, old, new)
    monkeypatch.chdir(ROOT)
    assert stated in " ".join(dac_run(tmp_path, tolerances_path=tolerances).split())


@pytest.mark.parametrize("where, old, new, match", [
    ("limits", DNL_YIELD, DNL_YIELD.replace('"dnl_yield"', '"dnl_yield_tt"'), NO_BOUND),
    ("limits", DNL_YIELD, DNL_YIELD.replace("min = 0.9\n", ""), NO_BOUND),
    ("limits", DNL_YIELD, DNL_YIELD.replace("min = 0.9", "max = 0.9"), NO_BOUND),
    ("limits", DNL_YIELD, DNL_YIELD.replace("min = 0.9", 'min = "0.9"'), NO_BOUND),
    ("limits", DNL_YIELD, DNL_YIELD.replace("min = 0.9", "min = 0.9 0.95"), "sar_core.limits.toml: not TOML"),
    ("tolerances", "dnl_sigma_lsb = 0.30", "", r"no \[sar_core\] dnl_sigma_lsb"),
    ("tolerances", "sub_dac_weight = 0.02", "", r"no \[sar_core\] sub_dac_weight"),
    ("tolerances", "dnl_sigma_lsb = 0.30", 'dnl_sigma_lsb = "30 %"', r"no \[sar_core\] dnl_sigma_lsb"),
    ("tolerances", "sub_dac_weight = 0.02", "sub_dac_weight = 0", r"no \[sar_core\] sub_dac_weight"),
    ("tolerances", "sub_dac_weight = 0.02", "sub_dac_weight = -0.02", r"no \[sar_core\] sub_dac_weight"),
    ("tolerances", "\n[sar_core]\n", "\n[sar_dac]\n", r"no \[sar_core\] dnl_sigma_lsb"),
    ("tolerances", "sub_dac_weight = 0.02", "sub_dac_weight = = 0.02", "tolerances.toml: not TOML"),
])
def test_dac_limits_missing_or_garbled_fail(tmp_path, monkeypatch, where, old, new, match):
    if where == "limits":
        options = {"config": limits_copy(tmp_path, old, new)}
    else:
        options = {"tolerances_path": tolerances_copy(tmp_path, old, new)}
    monkeypatch.chdir(ROOT)
    with failing(True, match):
        dac_run(tmp_path, **options)


@pytest.mark.parametrize("missing, match", [("config", "absent.toml: file not found"),
                                            ("limits", "sar_core.limits.toml: file not found"),
                                            ("tolerances", "absent.toml: file not found")])
def test_dac_limits_file_missing_fails(tmp_path, monkeypatch, missing, match):
    options = {"config": limits_copy(tmp_path)}
    if missing == "config":
        options["config"] = tmp_path / "absent.toml"
    elif missing == "limits":
        (tmp_path / "sar_core.limits.toml").unlink()
    else:
        options["tolerances_path"] = tmp_path / "absent.toml"
    monkeypatch.chdir(ROOT)
    with failing(True, match):
        dac_run(tmp_path, **options)


# offsets as multiples of a check's relative tolerance, just past it and just inside it, in both senses
OFFSETS = [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)]

# the tolerances of the sections' checks: the budgets, wiring, deck, bias and kT/C are relative, designed
# against predicted too, and the post step's ratios are relative and absolute
CHECK_TOLERANCE = 1e-4
DESIGNED_TOLERANCE = 1e-6
POST_TOLERANCE = (1e-5, 1e-6)
BUDGETS = ("offset_max_lsb", "kick_max_lsb", "noise_max_v", "current_max_a", "settle_max_s", "duty")
DECK_PARAMETERS = {"iref": lambda preamp: preamp["bias_reference_a"], "waz": lambda preamp: preamp["az"]["w_um"],
                   "wtail": lambda preamp: preamp["sizes"]["tail"]["w"],
                   "ltail": lambda preamp: preamp["sizes"]["tail"]["l"]}


def sizing_copy(tmp_path, change):
    """A copy of sizing.json after change(sizing)."""
    sizing = json.loads(SIZING.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def by_corner(sizing, label):
    return {entry["corner"]: entry for entry in sizing["preamp"][label]["corners"]}


def bench_copy(tmp_path, report_path, parameter, figure):
    """benches/sar_core with one .param of preamp.sp set to figure, and the report's sha256 of that deck."""
    benches = tmp_path / "benches"
    benches.mkdir()
    deck = (ROOT / "benches/sar_core/preamp.sp").read_text()
    lines = re.findall(r"^\.param .*$", deck, re.MULTILINE)
    assert len(lines) == 1 and f"{parameter}=" in lines[0]
    (benches / "preamp.sp").write_text(deck.replace(lines[0], re.sub(rf"\b{parameter}=\S+", f"{parameter}={figure!r}",
                                                                     lines[0])))
    body = json.loads(report_path.read_text())
    body["inputs"][f"{benches}/preamp.sp"] = hashlib.sha256((benches / "preamp.sp").read_bytes()).hexdigest()
    report_path.write_text(json.dumps(body))
    return benches


def post_ratio(runs, corner, key, change):
    """The post log at corner with key rewritten as change(ratio), the ratio computed unrounded from the run log;
    returns that ratio."""
    folder = runs / "preamp" / corner
    printed = {name: float(figure)
               for name, figure in re.findall(r"^(\w+)\s*=\s*(\S+)$", (folder / "run.log").read_text(), re.MULTILINE)}
    allowed = preampbench.tolerances(ROOT / "signoff/tolerances.toml")
    exact = preampbench.ratios(printed, by_corner(json.loads(SIZING.read_text()), "predicted")[corner], allowed)[key]
    post = folder / "post.log"
    text = post.read_text()
    assert len(re.findall(rf"^{key} = ", text, re.MULTILINE)) == 1
    post.write_text(re.sub(rf"^{key} = \S+$", f"{key} = {change(exact)!r}", text, flags=re.MULTILINE))
    return exact


@pytest.mark.parametrize("key", BUDGETS)
@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_budget_off_the_comparator_fails(tmp_path, monkeypatch, key, offset, fails):
    monkeypatch.chdir(ROOT)
    sizing = json.loads(SIZING.read_text())
    again = comparator.budgets(switchtables.corners(switchtables.LIMITS), sizing["switches"]["timing"],
                               sizing["predicted"]["dac_power_nw"], sizing["switches"]["predicted"]["ktc_uv"])
    path = sizing_copy(tmp_path, lambda body: body["comparator"]["budgets"].update(
        {key: again[key] * (1 + offset * CHECK_TOLERANCE)}))
    runs, report_path = comparator_run(tmp_path, sizing=path)
    with failing(fails, rf"comparator.budgets: {key} is .*, dolcap.comparator gives"):
        comparator_text(report_path, runs, path)


@pytest.mark.parametrize("label", ["design", "bench"])
@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_network_wiring_off_the_extraction_fails(tmp_path, monkeypatch, label, offset, fails):
    monkeypatch.chdir(ROOT)
    extracted = json.loads((ROOT / sar.PARASITICS).read_text())["preamp"]["out_ff"]
    path = sizing_copy(tmp_path, lambda body: body["preamp"]["network"][label].update(
        wire_ff=extracted * (1 + offset * CHECK_TOLERANCE)))
    runs, report_path, plot = preamp_run(tmp_path, sizing=path)
    with failing(fails, rf"preamp.network.{label}: wire_ff .* is not the extracted {extracted} fF"):
        preamp_text(report_path, runs, plot, path)


@pytest.mark.parametrize("parameter", DECK_PARAMETERS)
@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_deck_parameter_off_the_sizing_fails(tmp_path, monkeypatch, parameter, offset, fails):
    monkeypatch.chdir(ROOT)
    runs, report_path, plot = preamp_run(tmp_path)
    expected = DECK_PARAMETERS[parameter](json.loads(SIZING.read_text())["preamp"])
    benches = bench_copy(tmp_path, report_path, parameter, expected * (1 + offset * CHECK_TOLERANCE))
    with failing(fails, rf"benches/preamp.sp: {parameter} is .*, .*sizing.json has"):
        preamp_text(report_path, runs, plot, benches=benches)


@pytest.mark.parametrize("digit", [0, 11, 12, 63])
def test_deck_off_the_run_fails(tmp_path, monkeypatch, digit):
    monkeypatch.chdir(ROOT)
    runs, report_path, plot = preamp_run(tmp_path)
    body = json.loads(report_path.read_text())
    sha = body["inputs"]["benches/sar_core/preamp.sp"]
    body["inputs"]["benches/sar_core/preamp.sp"] = sha[:digit] + f"{(int(sha[digit], 16) + 1) % 16:x}" + sha[digit + 1:]
    report_path.write_text(json.dumps(body))
    with failing(True, r"preamp.sp: sha256 [0-9a-f]{12}, the run read [0-9a-f]{12} \(run signoff again\)"):
        preamp_text(report_path, runs, plot)


@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_bias_off_half_the_tail_fails(tmp_path, monkeypatch, offset, fails):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["preamp"].update(
        tail_current_a=2 * body["preamp"]["bias_reference_a"] * (1 + offset * CHECK_TOLERANCE)))
    runs, report_path, plot = preamp_run(tmp_path, sizing=path)
    with failing(fails, "preamp: bias_reference_a .* is not half of tail_current_a"):
        preamp_text(report_path, runs, plot, path)


@pytest.mark.parametrize("key", ["gain", "gm_id_input", "gm_id_load", "output_v"])
@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_designed_off_the_predicted_fails(tmp_path, monkeypatch, key, offset, fails):
    monkeypatch.chdir(ROOT)

    def change(body):
        by_corner(body, "designed")["ss_hot"][key] = by_corner(body, "predicted")["ss_hot"][key] * (
            1 + offset * DESIGNED_TOLERANCE)

    path = sizing_copy(tmp_path, change)
    runs, report_path, plot = preamp_run(tmp_path, sizing=path)
    with failing(fails, f"preamp: {key} at ss_hot differs between designed and predicted"):
        preamp_text(report_path, runs, plot, path)


@pytest.mark.parametrize("key", ["gain_ratio", "bandwidth_hz_ratio", "noise_uv_ratio", "current_ratio"])
@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_post_ratio_just_off_the_prediction(tmp_path, monkeypatch, key, offset, fails):
    monkeypatch.chdir(ROOT)
    runs, report_path, plot = preamp_run(tmp_path)
    exact = post_ratio(runs, "ss_hot", key, lambda ratio: ratio * (1 + offset * POST_TOLERANCE[0]))
    assert exact * POST_TOLERANCE[0] > POST_TOLERANCE[1]
    with failing(fails, f"ss_hot/post.log: {key} = "):
        preamp_text(report_path, runs, plot)


# a gain exactly at the prediction gives a ratio of 0, where the check's absolute tolerance holds
@pytest.mark.parametrize("offset, fails", [(1.1, True), (0.9, False)])
def test_post_ratio_near_zero_is_held_absolutely(tmp_path, monkeypatch, offset, fails):
    monkeypatch.chdir(ROOT)
    runs, report_path, plot = preamp_run(tmp_path, factors={"ss_hot": {"gain": 1.0}})
    assert post_ratio(runs, "ss_hot", "gain_ratio", lambda ratio: ratio + offset * POST_TOLERANCE[1]) == 0
    with failing(fails, "ss_hot/post.log: gain_ratio = "):
        preamp_text(report_path, runs, plot)


def ktc_of(sizing):
    capacitance = sizing["switches"]["predicted"]["capacitance_ff"]
    matrix = [[capacitance["c_xx"], -capacitance["c_xy"]], [-capacitance["c_xy"], capacitance["c_yy"]]]
    return noisebench.ktc(matrix, sizing["specification"]["temp_c"])


@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_ktc_off_the_capacitance_fails(tmp_path, monkeypatch, offset, fails):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["switches"]["predicted"].update(
        ktc_uv=ktc_of(body) * (1 + offset * CHECK_TOLERANCE)))
    runs, report_path = switch_run(tmp_path)
    with failing(fails, "switches.predicted: ktc_uv .* is not the kT/C of capacitance_ff"):
        switch_text(report_path, runs, path)


@pytest.mark.parametrize("temp_c", [None, "27", 85.0])
def test_ktc_at_another_temperature_fails(tmp_path, monkeypatch, temp_c):
    monkeypatch.chdir(ROOT)

    def change(body):
        body["switches"]["predicted"]["ktc_uv"] = ktc_of(body)
        if temp_c is None:
            del body["specification"]["temp_c"]
        else:
            body["specification"]["temp_c"] = temp_c

    runs, report_path = switch_run(tmp_path)
    with failing(True, f"is not the kT/C of capacitance_ff at the specification's temperature {temp_c}"):
        switch_text(report_path, runs, sizing_copy(tmp_path, change))


GARBLED = "a garbled figure ends in a traceback, not in a one-line DatasheetError"


@pytest.mark.parametrize("field, change", [
    pytest.param("duty", lambda body: body["comparator"]["budgets"].update(duty="0.26")),
    pytest.param("latch_area", lambda body: body["comparator"]["minimum"]["values"].update(latch_area="7.5")),
    pytest.param("margin", lambda body: body["comparator"]["minimum"]["binding"][0].update(margin=None)),
    pytest.param("wire_ff", lambda body: body["preamp"]["network"]["design"].update(wire_ff="25.93")),
    pytest.param("tail_current_a", lambda body: body["preamp"].update(tail_current_a="4.97584e-07")),
    pytest.param("gm_id_load", lambda body: by_corner(body, "designed")["ss_hot"].update(gm_id_load="7.87369")),
    pytest.param("ktc_uv", lambda body: body["switches"]["predicted"].update(ktc_uv="39.8494"),
                 marks=pytest.mark.xfail(strict=True, raises=TypeError, reason=GARBLED)),
])
def test_garbled_checked_figure_fails(tmp_path, monkeypatch, field, change):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, change)
    with failing(True, field):
        if field == "ktc_uv":
            runs, report_path = switch_run(tmp_path)
            switch_text(report_path, runs, path)
        elif field in ("duty", "latch_area", "margin"):
            runs, report_path = comparator_run(tmp_path, sizing=path)
            comparator_text(report_path, runs, path)
        else:
            runs, report_path, plot = preamp_run(tmp_path, sizing=path)
            preamp_text(report_path, runs, plot, path)


def test_garbled_deck_sha_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    runs, report_path, plot = preamp_run(tmp_path)
    body = json.loads(report_path.read_text())
    body["inputs"]["benches/sar_core/preamp.sp"] = "not a sha256"
    report_path.write_text(json.dumps(body))
    with failing(True, "preamp.sp: sha256 [0-9a-f]{12}, the run read not a sha256 "):
        preamp_text(report_path, runs, plot)


COMPARATOR_FACTORS = {"gain": ("gain", 1.1, 1.0), "noise_uv": ("noise_uv", 1.2, 1.0),
                      "current_ua": ("supply_a", 1.01, 1e6), "hold_mv": (None, -1.6, 1.0)}


def comparator_run(tmp_path, sizing=SIZING):
    """A signoff run of the chain bench, each figure its prediction times the factor of COMPARATOR_FACTORS."""
    predicted = json.loads(pathlib.Path(sizing).read_text())["comparator"]["predicted"]["corners"]
    allowed = comparatorbench.tolerances(ROOT / "signoff/tolerances.toml")
    runs = tmp_path / "spec"
    worst = {"gain_ratio": {}, "noise_uv_ratio": {}}
    for corner in CORNERS:
        folder = runs / "chain" / corner
        folder.mkdir(parents=True)
        printed = {name: float(f"{(predicted[corner][key] if key else 1.0) * factor * scale:.6e}")
                   for name, (key, factor, scale) in COMPARATOR_FACTORS.items()}
        (folder / "run.log").write_text("".join(f"{name} = {figure:.6e}\n" for name, figure in printed.items()))
        ratios = comparatorbench.ratios(printed, predicted[corner], allowed)
        (folder / "post.log").write_text("".join(f"{name} = {figure:.6g}\n" for name, figure in ratios.items()))
        for key in worst:
            worst[key][corner] = float(f"{ratios[key]:.6g}")
    (runs / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},{worst[key][corner]},,layout\n" for row, key in (("comparator_gain", "gain_ratio"),
                                                                          ("comparator_noise", "noise_uv_ratio"))
        for corner in CORNERS))
    figures = {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4, "sar_comparator.area_um2": 10524.8,
               "sar_comparator.wiring_fF": 527.5, "spec.comparator_gain": max(worst["gain_ratio"].values()),
               "spec.comparator_noise": max(worst["noise_uv_ratio"].values())}
    checks = {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}
    checks["spec"] = {"items": [{"name": row, "status": "pass"} for row in ("comparator_gain", "comparator_noise")]}
    deck = hashlib.sha256((ROOT / "benches/sar_core/comparator.sp").read_bytes()).hexdigest()
    inputs = {"build/designs/sar_core/sar_comparator.tcl": "2" * 64, "benches/sar_core/comparator.sp": deck}
    return runs, report(tmp_path, figures=figures, checks=checks, inputs=inputs)


def comparator_text(path, runs, sizing=SIZING, **options):
    return "\n".join(datasheet.comparator_section(sizing, path, runs, **options))


def test_comparator_tables_carry_the_run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    runs, path = comparator_run(tmp_path)
    text = comparator_text(path, runs)
    flat = " ".join(text.split())
    section = json.loads(SIZING.read_text())["comparator"]
    budgets, minimum = section["budgets"], section["minimum"]
    assert row_of(text, "offset", "at", "XC")[3:7] == ["at", "most", f"{budgets['offset_max_lsb']:.2f}", "LSB"]
    assert row_of(text, "kick", "at", "XC")[3:7] == ["at", "most", f"{budgets['kick_max_lsb']:.2f}", "LSB"]
    assert row_of(text, "budget", f"{budgets['offset_max_lsb']:.3f}")[2:] == [
        f"{budgets['kick_max_lsb']:.3f}", f"{budgets['noise_max_v'] * 1e6:.1f}", f"{budgets['settle_max_s'] * 1e6:.2f}"]
    assert row_of(text, "counted", "area", "at", "the", "minimum")[-2:] == [f"{minimum['area_um2']:.2f}", "um2"]
    assert row_of(text, "W", "L", "of", "one", "latch")[-3] == f"{minimum['values']['latch_area']:.2f}"
    for entry in minimum["binding"]:
        assert row_of(text, entry["constraint"], f"{entry['margin'] * 100:.1f}", "%", entry["corner"])
    for number, entry in enumerate(minimum["passes"], start=1):
        assert f"{entry['area_um2']:.2f}" in row_of(text, str(number), *entry["law"].split())
    tt = section["predicted"]["corners"]["tt"]
    assert row_of(text, "tt", f"{tt['offset_latch_lsb']:.3f}")[-2:] == [f"{tt['noise_with_ktc_uv']:.1f}",
                                                                        f"{tt['settle_us']:.2f}"]
    assert "The prediction holds every budget at every corner" in flat


def test_comparator_prediction_over_a_budget_is_stated(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["comparator"]["predicted"]["corners"]["ss_hot"].update(
        offset_lsb=0.45))
    runs, report_path = comparator_run(tmp_path, sizing=path)
    flat = " ".join(comparator_text(report_path, runs, path).split())
    assert "The prediction misses the budgets in offset_lsb 0.45 LSB at ss_hot over 0.4." in flat
    assert "The prediction holds" not in flat


@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_binding_off_the_minimum_fails(tmp_path, monkeypatch, offset, fails):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["comparator"]["minimum"]["binding"][0].update(
        margin=body["comparator"]["minimum"]["binding"][0]["margin"] * (1 + offset * CHECK_TOLERANCE)))
    runs, report_path = comparator_run(tmp_path, sizing=path)
    with failing(fails, r"comparator.minimum.binding: \w+ at \w+ has a margin of .*, the minimum's corners give"):
        comparator_text(report_path, runs, path)


def test_binding_that_leaves_out_a_constraint_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["comparator"]["minimum"]["binding"].pop())
    runs, report_path = comparator_run(tmp_path, sizing=path)
    with failing(True, "comparator.minimum.binding: lists .*, the minimum's corners bind"):
        comparator_text(report_path, runs, path)


@pytest.mark.parametrize("key", ["area_um2", "latch_target_mv", "latch_sigma_mv"])
@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_last_pass_off_the_minimum_fails(tmp_path, monkeypatch, key, offset, fails):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["comparator"]["minimum"]["passes"][-1].update(
        {key: body["comparator"]["minimum"]["passes"][-1][key] * (1 + offset * CHECK_TOLERANCE)}))
    runs, report_path = comparator_run(tmp_path, sizing=path)
    with failing(fails, rf"comparator.minimum.passes\[\d+\]: {key} is .*, .* gives"):
        comparator_text(report_path, runs, path)


@pytest.mark.parametrize("offset, fails", OFFSETS)
def test_cell_area_off_its_devices_fails(tmp_path, monkeypatch, offset, fails):
    monkeypatch.chdir(ROOT)
    path = sizing_copy(tmp_path, lambda body: body["comparator"]["minimum"]["law"].update(
        cell_um2=body["comparator"]["minimum"]["law"]["cell_um2"] * (1 + offset * CHECK_TOLERANCE)))
    runs, report_path = comparator_run(tmp_path, sizing=path)
    with failing(fails, "comparator.minimum.law: cell_um2 is .*, the cell's own devices give"):
        comparator_text(report_path, runs, path)


@pytest.mark.parametrize("where, key", [
    (("comparator",), "budgets"), (("comparator",), "minimum"), (("comparator", "budgets"), "settle_max_s"),
    (("comparator", "minimum"), "law"), (("comparator", "minimum"), "passes"),
    (("comparator", "minimum", "values"), "latch_area"), (("comparator", "minimum", "law"), "cell_um2"),
    (("comparator", "predicted", "corners", "ff_hot"), "noise_with_ktc_uv"),
    (("comparator", "predicted", "corners", "tt"), "ktc_noise_uv"),
])
def test_comparator_sizing_without_a_key_fails(tmp_path, monkeypatch, where, key):
    monkeypatch.chdir(ROOT)

    def change(body):
        for name in where:
            body = body[name]
        del body[key]

    path = sizing_copy(tmp_path, change)
    runs, report_path = comparator_run(tmp_path)
    with failing(True, f"{'.'.join(where)}: no '{key}'"):
        comparator_text(report_path, runs, path)

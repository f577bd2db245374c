import hashlib
import json
import math
import pathlib
import re

import pytest

from dolcap import gmid, latch, latchbench, latchsizing, mismatch, optimise
from dolcap.preampbench import PostError
from dolcap.write import devices, latchlayout

ROOT = pathlib.Path(__file__).resolve().parents[1]
TABLE = ROOT / mismatch.TABLE
SIZING = ROOT / "designs" / "sar_core" / "sizing.json"


@pytest.fixture(scope="module")
def model():
    return optimise.TableModel(gmid.read_all(ROOT / gmid.FOLDER, ROOT / gmid.WIDTHS_FILE))


def shifts_of(sizes, others=0.05):
    """Made-up sensitivities: each input finger moves the threshold by half its shift, every other device by others."""
    shifts = {}
    for instance, _, group, *_ in latchsizing.seen(sizes):
        shifts[instance] = 0.5 if group == "input" else others
    return shifts


def test_offset_sums_every_device_that_sees_the_input():
    sizes = latch.START
    sigma, parts = latchsizing.offset(sizes, shifts_of(sizes), TABLE)
    expected = 0.0
    for instance, kind, group, *_, w, l in latchsizing.seen(sizes):
        expected += (mismatch.sigma_vt(kind, w, l, path=TABLE) * (0.5 if group == "input" else 0.05)) ** 2
    assert sigma == pytest.approx(math.sqrt(expected))
    assert "M3" in parts and "M10" in parts and "M12" in parts
    assert "MDL" not in parts and "MBN" not in parts


def test_offset_of_the_pair_alone_by_hand():
    # four fingers each moving the threshold by half: the pair's sigma is the law at twice one finger's area
    sizes = latch.START
    shifts = {name: (0.5 if name in ("M1A", "M1B", "M2A", "M2B") else 0.0) for name in shifts_of(sizes)}
    sigma, _ = latchsizing.offset(sizes, shifts, TABLE)
    w, l = sizes["input"]["w"], sizes["input"]["l"]
    single = mismatch.law("nfet", path=TABLE)["a_vt_mv_um"] * 1e-3 / math.sqrt(2 * w * l)
    assert sigma == pytest.approx(single * math.sqrt(2), rel=1e-6)


def test_a_target_just_past_the_least_area_grows_the_input():
    sizes = latch.START
    shifts = shifts_of(sizes)
    l = sizes["input"]["l"]
    w = latchsizing.width_for(5e-3, sizes, shifts, l, TABLE)
    met = {**sizes, "input": {"w": w, "l": l}}
    assert latchsizing.offset(met, shifts, TABLE)[0] <= 5e-3
    below = {**sizes, "input": {"w": w - gmid.GRID, "l": l}}
    assert latchsizing.offset(below, shifts, TABLE)[0] > 5e-3
    assert latchsizing.width_for(4.99e-3, sizes, shifts, l, TABLE) > w


def test_a_target_that_the_other_devices_alone_miss_is_refused():
    sizes = latch.START
    with pytest.raises(latchsizing.LatchError, match="besides the input pair"):
        latchsizing.width_for(1e-4, sizes, shifts_of(sizes, others=0.5), sizes["input"]["l"], TABLE)


def test_a_missing_sensitivity_fails():
    shifts = shifts_of(latch.START)
    del shifts["M3"]
    with pytest.raises(latchsizing.LatchError, match="M3"):
        latchsizing.offset(latch.START, shifts, TABLE)


@pytest.mark.parametrize("order", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_the_worst_corner_is_picked_in_both_orders(order):
    values = {"ss_cold": {"peak_v": 4e-3, "decision_s": 9e-9}, "ff_hot": {"peak_v": 5e-3, "decision_s": 2e-9}}
    per_corner = {name: values[name] for name in order}
    assert latchsizing.worst(per_corner, "peak_v") == {"corner": "ff_hot", "value": 5e-3}
    assert latchsizing.worst(per_corner, "decision_s") == {"corner": "ss_cold", "value": 9e-9}


def test_no_corners_fail():
    with pytest.raises(latchsizing.LatchError, match="no corners"):
        latchsizing.worst({}, "peak_v")


def test_a_finger_outside_the_tables_is_refused(model):
    corner = {"name": "tt"}
    latchsizing.drawable(model, corner, "nfet", 2.0, 1.0)
    with pytest.raises(latchsizing.LatchError, match="outside the searched"):
        latchsizing.drawable(model, corner, "nfet", 7.0, 1.0)
    with pytest.raises(latchsizing.LatchError, match="no gm/ID table at that length"):
        latchsizing.drawable(model, corner, "nfet", 2.0, 3.0)
    sizes = {**latch.START, "release": {"w": 6.0, "l": 1.0}}
    with pytest.raises(latchsizing.LatchError, match=r"release \(M7\)"):
        latchsizing.check_tables(model, [corner], sizes)


def test_the_latch_input_in_reset_is_under_its_full_oxide(model):
    """ngspice's input capacitance of the committed latch in reset, per um2 of its two fingers on a side, lies
    under Cox, because the tail is off and the channels are barely formed."""
    sizing = json.loads(SIZING.read_text())
    finger = sizing["latch"]["sizes"]["input"]
    corner = {"name": "tt"}
    read = sizing["comparator"]["predicted"]["corners"]["tt"]["latch_input_ff"] * 1e-15
    assert 0.2 < read / (2 * finger["w"] * finger["l"]) / model.cox(corner) < 1.0
    # 11.6 nm of oxide alone gives 2.98 fF/um2; poly depletion and the inversion layer take a little
    assert 2.2e-15 < model.cox(corner) < 2.98e-15


def test_the_shifted_device_is_the_only_change():
    plain = latchsizing.subcircuit(latch.START, "a").splitlines()
    shifted = latchsizing.subcircuit(latch.START, "a", "M7").splitlines()
    assert len(shifted) == len(plain) + 1
    assert any(line.startswith("VM7shift X M7_gate") for line in shifted)
    assert any(line.startswith("XM7 DP M7_gate VSS VSS") for line in shifted)


def test_committed_sizing_meets_its_budgets():
    section = json.loads(SIZING.read_text())["latch"]
    assert section["offset"]["sigma_mv"] <= section["offset"]["target_mv"]
    assert max(section["kick"]["at_xc_lsb"].values()) <= section["kick"]["budget_lsb"]
    assert section["decision"]["worst"]["ns"] <= section["decision"]["window_ns"]
    for group, size in section["sizes"].items():
        assert gmid.SEARCHED[0] <= size["w"] <= gmid.SEARCHED[1], group
        assert size["l"] in gmid.LENGTHS, group


def test_the_chosen_size_repeats_its_offset(tmp_path):
    sizing = json.loads(SIZING.read_text())
    section = sizing["latch"]
    corner = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0}
    shifts, _ = latchsizing.sensitivities(section["sizes"], corner, gmid.library(), sizing["switches"]["timing"]["edge_ns"],
                                          tmp_path)
    sigma, _ = latchsizing.offset(section["sizes"], shifts, TABLE)
    assert sigma * 1e3 == pytest.approx(section["offset"]["sigma_mv"], rel=1e-4)


def trace(peak=2e-3, gain=50.0, after=1e-4, node=(1e-4, 5e-5)):
    """A made-up kick.txt: each chain steps by gain * delta at tconv, kicks by peak after tfire and keeps after;
    X of the pos and neg core kicks by node[0] and node[1] at 44.5 us."""
    delta, lsb = 8.05664e-5, 8.05664e-4
    constants = {"tconv": 40e-6, "tfire": 43e-6, "treset": 46e-6, "tend": 47e-6, "delta_v": delta, "lsb_v": lsb}
    times = [index * 0.1e-6 for index in range(480)]
    columns = [[] for _ in range(7)]
    for time in times:
        for index, sign in enumerate((1, -1)):
            level = sign * gain * delta if time >= 40.05e-6 else 0.0
            if 43.5e-6 <= time < 46e-6:
                level += sign * (peak if abs(time - 44e-6) < 1e-9 else peak / 4)
            elif time >= 46e-6:
                level += sign * after
            columns[index].append(level)
            kick = node[index] if abs(time - 44.5e-6) < 1e-9 else 0.0
            columns[5 + index].append(1.65 + sign * delta - sign * kick)
        columns[2].append(3.3)
        columns[3].append(0.0 if time >= 43.5e-6 else 3.3)
        columns[4].append(3.3 if 43e-6 <= time < 46e-6 else 0.0)
    return times, columns, constants


def test_the_kick_figure_by_hand():
    times, columns, constants = trace()
    figures = latchbench.figures(times, columns, constants)
    assert figures["gain"] == pytest.approx(50.0)
    assert figures["latch_input_mv"] == pytest.approx(2.0)
    assert figures["latch_input_lsb"] == pytest.approx(2e-3 / 50.0 / 8.05664e-4)
    assert figures["after_reset_lsb"] == pytest.approx(1e-4 / 50.0 / 8.05664e-4)


@pytest.mark.parametrize("node", [(1e-4, 5e-5), (5e-5, 1e-4)])
def test_the_kick_at_x_by_hand_in_both_orders(node):
    figures = latchbench.figures(*trace(node=node))
    assert figures["dac_node_uv"] == pytest.approx(100.0)
    assert figures["dac_node_lsb"] == pytest.approx(1e-4 / 8.05664e-4)


def test_a_kick_at_x_just_past_the_row():
    peak = 0.25 * 8.05664e-4
    assert latchbench.figures(*trace(node=(peak * 1.01, 0.0)))["dac_node_lsb"] > 0.25
    assert latchbench.figures(*trace(node=(0.0, peak * 0.99)))["dac_node_lsb"] < 0.25


def test_a_kick_just_past_the_row():
    # 0.25 LSB at XC is a peak of 0.25 * lsb * gain at the latch inputs
    peak = 0.25 * 8.05664e-4 * 50.0
    assert latchbench.figures(*trace(peak=peak * 1.01))["latch_input_lsb"] > 0.25
    assert latchbench.figures(*trace(peak=peak * 0.99))["latch_input_lsb"] < 0.25


def test_a_missing_time_or_gain_fails():
    times, columns, constants = trace()
    del constants["tfire"]
    with pytest.raises(PostError, match="tfire"):
        latchbench.figures(times, columns, constants)
    with pytest.raises(PostError, match="gain"):
        latchbench.figures(*trace(gain=0.0))


def test_a_wrong_decision_fails():
    times, columns, constants = trace()
    columns[2], columns[3] = columns[3], columns[2]
    with pytest.raises(PostError, match="wrong decision"):
        latchbench.figures(times, columns, constants)


def test_a_garbled_or_missing_trace_fails(tmp_path):
    path = tmp_path / "kick.txt"
    path.write_text("0 1 0 1 0 1 0 1 0 1 0 1 0 1\n0 1 0 nan 0 1 0 1 0 1 0 1 0 1\n")
    with pytest.raises(PostError, match="line 2"):
        latchbench.read_trace(path)
    path.write_text("0 1 0 1 0 1 0 1 0 1\n")
    with pytest.raises(PostError, match="10 numbers, not 14"):
        latchbench.read_trace(path)
    path.write_text("0 1 0 1 0 1 0 1 0 1 0 1 0 x\n")
    with pytest.raises(PostError, match="not read"):
        latchbench.read_trace(path)
    with pytest.raises(PostError, match="not found"):
        latchbench.read_trace(tmp_path / "none.txt")


def test_the_kick_deck_holds_the_sizing():
    sizing = json.loads(SIZING.read_text())
    text = (ROOT / "benches" / "sar_core" / "kickback.sp").read_text()
    reference = float(re.search(r"\.param iref=([0-9.]+)n", text).group(1)) * 1e-9
    assert reference == pytest.approx(sizing["comparator"]["predicted"]["reference_a"], rel=1e-4)
    timing = sizing["latch"]["timing"]
    bit = sizing["switches"]["timing"]["bit_cycle_us"]
    times = dict(re.findall(r"(t\w+)=([0-9.]+)u", text))
    conversion = float(times["tconv"])
    assert float(times["tfire"]) - conversion == pytest.approx(timing["fire_share"] * bit)
    assert float(times["treset"]) - conversion == pytest.approx(timing["reset_share"] * bit)
    assert float(times["tend"]) - conversion == pytest.approx(bit)


def test_both_writers_carry_the_isolation_and_hold_devices(tmp_path):
    sizing = json.loads(SIZING.read_text())
    sizes = sizing["latch"]["sizes"]
    from dolcap import sar, sizingfile
    sar.draw(sizingfile.read_sizing(SIZING), tmp_path)
    schematic = (tmp_path / "sar_latch.sch").read_text()
    _, placed, _ = latchlayout.draw(sizes, devices.load_rules())
    for name in ("M3", "M4", "M10", "M11"):
        found = re.search(rf"name={name} W=(\S+) L=(\S+) ", schematic)
        assert found, name
        assert name in placed, name
        assert (placed[name].w, placed[name].l) == pytest.approx((float(found.group(1)), float(found.group(2)))), name
    assert (placed["M10"].kind, placed["M3"].kind) == ("pfet", "nfet")


def latch_run(tmp_path, kicks=None, sigma=3.73, drop=None):
    """A signoff run of the kick and offset benches, from made-up figures; kicks is {corner: LSB}."""
    from dolcap import datasheet
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    kicks = kicks or {name: 0.09 + 0.005 * index for index, name in enumerate(corners)}
    runs = tmp_path / "spec"
    for name in corners:
        folder = runs / "kickback" / name
        folder.mkdir(parents=True)
        printed = {"latch_input_lsb": kicks[name], "latch_input_mv": 4.0, "after_reset_lsb": 0.005,
                   "after_reset_mv": 0.2, "gain": 55.0}
        printed.pop(drop, None)
        (folder / "post.log").write_text("".join(f"{key} = {figure:.6g}\n" for key, figure in printed.items()))
    (runs / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"kickback_latch,{name},{kicks[name]},LSB,layout\n" for name in corners)
        + f'latch_offset,"tt, sigma of 50 samples",{sigma},mV,layout\n')
    figures = {"sar_dac.area_um2": 7668.7, "sar_dac.wiring_fF": 984.4, "sar_latch.area_um2": 800.0,
               "sar_latch.wiring_fF": 96.0, "spec.kickback_latch": max(kicks.values()), "spec.latch_offset": sigma}
    checks = {name: {"status": "pass"} for name in ("drc", "lvs", "pex")}
    checks["spec"] = {"items": [{"name": "kickback_latch", "status": "pass"}, {"name": "latch_offset", "status": "pass"}]}
    deck = hashlib.sha256((ROOT / "benches/sar_core/kickback.sp").read_bytes()).hexdigest()
    inputs = {"build/designs/sar_core/sar_latch.tcl": "1" * 64, "benches/sar_core/kickback.sp": deck}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "verdict": "OPEN", "figures": figures, "checks": checks,
                                "inputs": inputs}))
    return runs, path, datasheet


def test_latch_section_carries_the_run(tmp_path, monkeypatch):
    runs, path, datasheet = latch_run(tmp_path)
    monkeypatch.chdir(ROOT)
    text = "\n".join(datasheet.latch_section(SIZING, path, runs))
    assert "The worst corner is ff_hot with 0.1100 LSB (at most 0.25 LSB)" in text
    budget = json.loads(SIZING.read_text())["latch"]["kick"]["budget_lsb"]
    assert f"within the chain's budget of {budget:g} LSB" in " ".join(text.split())
    assert "sigma 3.73 mV (at most 4.6 mV)" in text
    assert "M10, M11: hold P and Q at VDD in reset" in text


@pytest.mark.parametrize("worse, less", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_latch_section_takes_the_worst_corner(tmp_path, monkeypatch, worse, less):
    kicks = {"tt": 0.08, "ss_hot": 0.08, "ff_cold": 0.08, worse: 0.2, less: 0.1}
    runs, path, datasheet = latch_run(tmp_path, kicks)
    monkeypatch.chdir(ROOT)
    text = "\n".join(datasheet.latch_section(SIZING, path, runs))
    assert f"The worst corner is {worse} with 0.2000 LSB" in text


def test_latch_section_without_a_figure_fails(tmp_path, monkeypatch):
    from dolcap.datasheet import DatasheetError
    runs, path, datasheet = latch_run(tmp_path, drop="gain")
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="no 'gain = number' line"):
        datasheet.latch_section(SIZING, path, runs)


def test_latch_section_off_the_values_fails(tmp_path, monkeypatch):
    from dolcap.datasheet import DatasheetError
    runs, path, datasheet = latch_run(tmp_path)
    values = (runs / "values.csv").read_text().replace("kickback_latch,tt,0.09,", "kickback_latch,tt,0.0901,")
    (runs / "values.csv").write_text(values)
    monkeypatch.chdir(ROOT)
    with pytest.raises(DatasheetError, match="values.csv has 0.0901"):
        datasheet.latch_section(SIZING, path, runs)


@pytest.mark.parametrize("offset, fails", [(1.1e-4, True), (-1.1e-4, True), (0.9e-4, False), (-0.9e-4, False)])
def test_latch_section_holds_the_target_to_the_minimum(tmp_path, monkeypatch, offset, fails):
    from dolcap.datasheet import DatasheetError
    from test_datasheet import sizing_copy
    runs, path, datasheet = latch_run(tmp_path)
    monkeypatch.chdir(ROOT)

    def change(body):
        body["latch"]["offset"]["target_mv"] *= 1 + offset

    sizing = sizing_copy(tmp_path, change)
    if not fails:
        datasheet.latch_section(sizing, path, runs)
        return
    with pytest.raises(DatasheetError, match="latch.offset: target .* mV, the chain's minimum sets") as raised:
        datasheet.latch_section(sizing, path, runs)
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("key, match", [
    ("budget_lsb", "latch.kick: budget_lsb is .*, the chain's budget kick_max_lsb is"),
    ("at_xc_lsb", r"latch.kick.at_xc_lsb: ss_hot is .* LSB, the peak of .* mV over the gain of .* gives"),
])
def test_latch_section_holds_the_kick_to_the_chain(tmp_path, monkeypatch, key, match):
    from dolcap.datasheet import DatasheetError
    from test_datasheet import sizing_copy
    runs, path, datasheet = latch_run(tmp_path)
    monkeypatch.chdir(ROOT)

    def change(body):
        kick = body["latch"]["kick"]
        if key == "budget_lsb":
            kick["budget_lsb"] *= 1.00011
        else:
            kick["at_xc_lsb"]["ss_hot"] *= 1.00011

    with pytest.raises(DatasheetError, match=match) as raised:
        datasheet.latch_section(sizing_copy(tmp_path, change), path, runs)
    assert "\n" not in str(raised.value)


@pytest.mark.parametrize("drop, match", [
    ("minimum", "comparator: no 'minimum'"), ("latch_area", "comparator.minimum.values: no 'latch_area'"),
    ("input_v_um", "comparator.minimum.law: no 'input_v_um'"), ("budget_lsb", "latch.kick: no 'budget_lsb'"),
])
def test_latch_section_without_a_chain_figure_fails(tmp_path, monkeypatch, drop, match):
    from dolcap.datasheet import DatasheetError
    from test_datasheet import sizing_copy
    runs, path, datasheet = latch_run(tmp_path)
    monkeypatch.chdir(ROOT)

    def change(body):
        minimum = body["comparator"]["minimum"]
        holder = {"minimum": body["comparator"], "latch_area": minimum["values"], "input_v_um": minimum["law"],
                  "budget_lsb": body["latch"]["kick"]}[drop]
        del holder[drop]

    with pytest.raises(DatasheetError, match=match) as raised:
        datasheet.latch_section(sizing_copy(tmp_path, change), path, runs)
    assert "\n" not in str(raised.value)


def offset_search(tmp_path, threshold_mv):
    """The offset deck on a made-up latch whose decision flips at threshold_mv."""
    import subprocess
    deck = (ROOT / "benches" / "sar_core" / "latch_offset.sp").read_text().split("\n")
    latch_model = [".subckt sar_latch inp inn latch comp vdd vss",
                   f"bcomp comp vss v = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn) - {threshold_mv}m) * 1e5))",
                   ".ends"]
    text = "\n".join([deck[0], ".param vdd=3.3", *latch_model, *deck[1:]])
    (tmp_path / "offset.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


@pytest.mark.parametrize("threshold_mv", [3.21, -17.777])
def test_the_offset_search_finds_a_made_up_threshold(tmp_path, threshold_mv):
    log = offset_search(tmp_path, threshold_mv)
    found = re.search(r"offset_mv = ([-+0-9.eE]+)", log)
    assert found and "error" not in log.lower()
    assert float(found.group(1)) == pytest.approx(threshold_mv, abs=0.02)


@pytest.mark.parametrize("threshold_mv, side", [(40.5, "above"), (-40.5, "below")])
def test_a_threshold_outside_the_searched_range_voids_the_run(tmp_path, threshold_mv, side):
    log = offset_search(tmp_path, threshold_mv)
    assert f"threshold_{side}_range find v(no_such_node) at=1n failed" in log
    assert "Error: no such vector" in log and "offset_mv =" not in log


def test_the_offset_row_is_the_latch_target_with_its_sampling_error():
    """The project row latch_offset allows the chain minimum's target for the latch plus two standard errors of a
    sigma read from 50 samples, rounded to 0.1 mV."""
    import tomllib
    target = json.loads(SIZING.read_text())["latch"]["offset"]["target_mv"]
    with open(ROOT / "signoff" / "sar_core.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    samples = rows["latch_offset"]["samples"]
    assert rows["latch_offset"]["max"] == pytest.approx(round(target * (1 + 2 / math.sqrt(2 * (samples - 1))), 1))

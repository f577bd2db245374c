import json
import math
import os
import pathlib
import re
import subprocess

import pytest

from dolcap import switches, switchtables

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"
PARASITICS = ROOT / "designs/sar_core/parasitics.json"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
HOT = {"name": "hot", "process": "ff", "vdd": 3.6, "temp": 85.0}
COLD = {"name": "cold", "process": "ss", "vdd": 3.0, "temp": -40.0}


def figures(main=2000.0, sub=2000.0, coupling=40.0):
    """A made-up array: each half split 32:16:8:4:2:2 of its total."""
    shares = (32, 16, 8, 4, 2, 2)
    bits = {}
    for names, total in ((range(11, 5, -1), main), (range(5, -1, -1), sub)):
        for index, share in zip(names, shares):
            bits[f"D{index}"] = {"capacitance_ff": total * share / 64, "units": share}
    return {"bits": bits, "c_xy_ff": coupling, "cp_x_ff": 0.0, "cp_y_ff": 0.0}


def leakage(channel_n=None, channel_p=None, junction=0.5, gmin=0.0, corner="hot"):
    """Rows of a leakage table: channel current by length, the same junction on every drain."""
    rows = []
    for kind, channel in (("nfet", channel_n or {}), ("pfet", channel_p or {})):
        for l in switches.LENGTH_GRID:
            rows.append({"corner": corner, "type": kind, "w_um": 0.42, "l_um": l, "vds_v": 1.8,
                         "channel_pa": channel.get(l, 0.0), "junction_pa": junction, "gmin_pa": gmin})
    return rows


def sizes(**lengths):
    chosen = {group: dict(size) for group, size in switches.START.items()}
    for group, l in lengths.items():
        chosen[group] = {"w": 0.42, "l": l}
    return chosen


# droop

def test_droop_is_current_times_hold_over_capacitance():
    made_up = figures()
    rows = leakage(channel_n={2.5: 1.0}, junction=0.0)
    hold = switches.timing()
    result = switches.droop(sizes(input_n=2.5), rows, [HOT], made_up, hold)
    worst = switches.worst(result, "droop_lsb")

    # by hand: 1 pA out of X over the hold, on [C^-1]_XX of [[2040, -40], [-40, 2040]] fF
    inverse_xx = 2040 / (2040 ** 2 - 40 ** 2) * 1e15
    volts = 1e-12 * hold["hold_x_us"] * 1e-6 * inverse_xx
    assert worst["input"] == "vrefn"
    assert worst["droop_lsb"] == pytest.approx(volts / (3.6 / 4096), rel=1e-9)


def test_droop_of_y_reaches_x_through_the_bridge():
    made_up = figures()
    rows = leakage(channel_n={4.0: 2.0}, junction=0.0)
    hold = switches.timing()
    result = switches.droop(sizes(input_n=2.5, purge_x_n=8.0, purge_y_n=4.0), rows, [HOT], made_up, hold)
    mid = [entry for entry in result if entry["input"] == "mid"][0]
    inverse_xy = 40 / (2040 ** 2 - 40 ** 2) * 1e15
    volts = 2e-12 * hold["hold_y_us"] * 1e-6 * inverse_xy
    assert mid["y_pa"] == pytest.approx(-2.0)
    assert mid["droop_lsb"] == pytest.approx(volts / (3.6 / 4096), rel=1e-9)


def test_one_step_shorter_misses_and_the_chosen_length_holds():
    sizing = json.loads(SIZING.read_text())["switches"]
    chosen = sizing["sizes"]
    rows = switchtables.read_leakage(ROOT / switchtables.LEAKAGE)
    made_up = switches.with_switches(json.loads(PARASITICS.read_text()))
    corners = switchtables.corners(ROOT / switchtables.LIMITS)
    hold = switches.timing()
    scales = sizing["mim_scale"]
    held = switches.worst(switches.droop(chosen, rows, corners, made_up, hold, scales=scales), "droop_lsb")
    shorter = switches.LENGTH_GRID[switches.LENGTH_GRID.index(chosen["input_n"]["l"]) - 1]
    short = {**chosen, "input_n": {"w": chosen["input_n"]["w"], "l": shorter}}
    missed = switches.worst(switches.droop(short, rows, corners, made_up, hold, scales=scales), "droop_lsb")
    assert held["droop_lsb"] <= switches.DROOP_LSB < missed["droop_lsb"]
    assert sizing["predicted"]["droop_input_n_one_step_shorter"]["droop_lsb"] == pytest.approx(missed["droop_lsb"],
                                                                                              rel=1e-5)


def test_gmin_counts_only_where_asked():
    rows = leakage(junction=0.0, gmin=1.8)
    with_gmin, _ = switches.hold_currents(sizes(), rows, "hot")
    without, _ = switches.hold_currents(sizes(), rows, "hot", gmin=False)
    assert with_gmin["mid"] == pytest.approx(0.0) and without["mid"] == pytest.approx(0.0)
    _, y = switches.hold_currents(sizes(), rows, "hot")
    _, y_bare = switches.hold_currents(sizes(), rows, "hot", gmin=False)
    assert y == pytest.approx(-1.8) and y_bare == pytest.approx(0.0)


# settling

def resistance(ohms=10e3, corner="hot", vdd=3.6):
    rows = []
    for kind in ("nfet", "pfet"):
        for l in switches.LENGTH_GRID:
            for w in (0.42, 0.84):
                for step in range(11):
                    rows.append({"corner": corner, "type": kind, "w_um": w, "l_um": l, "pass_v": vdd * step / 10,
                                 "ron_ohm": ohms})
    return rows


def test_rc_settles_in_the_predicted_number_of_time_constants():
    made_up = figures()
    hold = switches.timing()
    result = switches.settling(sizes(), resistance(1e6), made_up, hold, HOT)
    msb = result["D11"]

    # by hand: 1 Mohm into the MSB's 1000 fF, a step of 3.6 V * 1000 / 2040 at X
    tau = 1e6 * 1000e-15
    step = 3.6 * 1000 / 2040 / (3.6 / 4096)
    assert msb["tau_ns"] == pytest.approx(tau * 1e9)
    assert msb["needed"] == pytest.approx(math.log(step / 0.1))
    assert msb["error_lsb"] == pytest.approx(step * math.exp(-3.75e-6 / tau))
    assert step * math.exp(-msb["needed"]) == pytest.approx(0.1)


def test_transmission_gate_takes_its_worst_pass_voltage():
    rows = resistance(1e4)
    for row in rows:
        if row["type"] == "nfet" and row["pass_v"] > 2.0:
            row["ron_ohm"] = 1e9
        if row["type"] == "pfet":
            row["ron_ohm"] = 3e4 if row["pass_v"] > 1.0 else 1e9
    ohms, volts = switches.gate_resistance(rows, "hot", sizes(), "input_n", "input_p")
    assert volts > 2.0 and ohms == pytest.approx(3e4, rel=1e-3)


# pedestal fit

def test_straight_line_plus_bow_returns_the_bow():
    inputs = [index / 8 for index in range(9)]
    line = [0.002 + 0.999 * value for value in inputs]
    residual, slope, _ = switches.fit_residual(inputs, line)
    assert residual == pytest.approx(0.0, abs=1e-15) and slope == pytest.approx(0.999)

    # a bow of 1 mV at mid-scale: the fit splits it, so the residual is half of its span
    bow = [value + 1e-3 * (1 - (2 * x - 1) ** 2) for x, value in zip(inputs, line)]
    residual, _, _ = switches.fit_residual(inputs, bow)
    parabola = [1e-3 * (1 - (2 * x - 1) ** 2) for x in inputs]
    assert residual == pytest.approx(switches.fit_residual(inputs, parabola)[0])
    assert 0.4e-3 < residual < 0.7e-3


def test_fit_refuses_too_few_points():
    with pytest.raises(switches.SwitchError, match="pedestal fit"):
        switches.fit_residual([0, 1], [0, 1])
    with pytest.raises(switches.SwitchError, match="every input is the same"):
        switches.fit_residual([1, 1, 1], [0, 1, 2])


# worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_and_input_in_both_orders(order):
    cases = [{"corner": "tt", "input": "mid", "droop_lsb": 0.01},
             {"corner": "ff_hot", "input": "vrefn", "droop_lsb": 0.05},
             {"corner": "ss_cold", "input": "vrefp", "droop_lsb": 0.02}][::order]
    worst = switches.worst(cases, "droop_lsb")
    assert (worst["corner"], worst["input"]) == ("ff_hot", "vrefn")


@pytest.mark.parametrize("order", [1, -1])
def test_hotter_corner_wins_in_both_orders(order):
    rows = leakage(channel_n={2.5: 3.0}) + leakage(channel_n={2.5: 0.1}, corner="cold")
    corners = [HOT, COLD][::order]
    worst = switches.worst(switches.droop(sizes(input_n=2.5), rows, corners, figures(), switches.timing()),
                           "droop_lsb")
    assert worst["corner"] == "hot"


def test_no_results_fail():
    with pytest.raises(switches.SwitchError, match="no results"):
        switches.worst([], "droop_lsb")


# bad inputs

def test_missing_table_names_the_file(tmp_path):
    path = tmp_path / "switch_leakage.csv"
    with pytest.raises(switchtables.TableError, match=re.escape(f"{path}: file not found")):
        switchtables.read_leakage(path)


@pytest.mark.parametrize("text, words", [
    ("", "empty table"),
    ("corner,type,w_um\ntt,nfet,0.42\n", "columns"),
    ("corner,type,w_um,l_um,vds_v,channel_pa,junction_pa,gmin_pa\ntt,nfet,0.42,0.5,1.65,abc,0.1,1\n", "row 2"),
    ("corner,type,w_um,l_um,vds_v,channel_pa,junction_pa,gmin_pa\ntt,diode,0.42,0.5,1.65,1,0.1,1\n", "type 'diode'"),
    ("corner,type,w_um,l_um,vds_v,channel_pa,junction_pa,gmin_pa\ntt,nfet,0.42,0.5,1.65,nan,0.1,1\n", "finite"),
])
def test_garbled_table_names_the_file(tmp_path, text, words):
    path = tmp_path / "switch_leakage.csv"
    path.write_text(text)
    with pytest.raises(switchtables.TableError) as error:
        switchtables.read_leakage(path)
    assert str(path) in str(error.value) and words in str(error.value) and "\n" not in str(error.value)


def test_size_missing_from_the_table_fails():
    with pytest.raises(switches.SwitchError, match="no nfet w = 0.42 l = 3.3"):
        switches.lookup(leakage(), "hot", "nfet", 0.42, 3.3, "channel_pa")


def test_missing_extraction_names_the_file(tmp_path):
    path = tmp_path / "sar_switches.spice"
    with pytest.raises(switches.SwitchError, match=re.escape(f"{path}: file not found")):
        switches.off_capacitance(path, tmp_path / "run")


# off capacitance: the junctions that the extraction of sar_core does not hold

def test_with_switches_adds_the_off_capacitance_less_the_cells_wiring_on_sar_core():
    extra = {"off_x_ff": 6.5, "off_y_ff": 1.6, "wiring_x_ff": 4.9, "wiring_y_ff": 1.3}
    added = switches.with_switches({**figures(), "cell": "sar_core", "cp_x_ff": 39.0, "cp_y_ff": 14.0,
                                    "switches": extra})
    assert added["cp_x_ff"] == pytest.approx(39.0 + 1.6)
    assert added["cp_y_ff"] == pytest.approx(14.0 + 0.3)


def test_with_switches_adds_the_whole_off_capacitance_on_sar_dac_alone():
    extra = {"off_x_ff": 6.5, "off_y_ff": 1.6}
    added = switches.with_switches({**figures(), "cell": "sar_dac", "cp_x_ff": 32.0, "cp_y_ff": 12.0,
                                    "switches": extra})
    assert added["cp_x_ff"] == pytest.approx(32.0 + 6.5)
    assert added["cp_y_ff"] == pytest.approx(12.0 + 1.6)


@pytest.mark.parametrize("cell, key", [("sar_core", "off_x_ff"), ("sar_core", "wiring_x_ff"),
                                       ("sar_core", "wiring_y_ff"), ("sar_dac", "off_y_ff")])
def test_with_switches_without_a_figure_fails(cell, key):
    extra = {"off_x_ff": 6.5, "off_y_ff": 1.6, "wiring_x_ff": 4.9, "wiring_y_ff": 1.3}
    extra.pop(key)
    with pytest.raises(switches.SwitchError, match=f"switches: no {key}"):
        switches.with_switches({**figures(), "cell": cell, "switches": extra})


def test_off_wiring_sums_every_capacitor_on_the_node(tmp_path):
    path = tmp_path / "sar_switches.spice"
    path.write_text(".subckt sar_switches X Y VSS\nC0 X VSS 2f\nC1 vin X 0.5f\nC2 X X 9f\nC3 Y VSS 1e-15\n"
                    "X0 X SAMP VIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.5\n.ends\n")
    assert switches.off_wiring(path) == {"wiring_x_ff": pytest.approx(2.5), "wiring_y_ff": pytest.approx(1.0)}


@pytest.mark.parametrize("text, words", [
    (".subckt sar_switches X Y VSS\nC0 X VSS 2f\n.ends\n", "no wiring capacitor on Y"),
    (".subckt sar_switches X Y VSS\nC0 X VSS 2q\nC1 Y VSS 1f\n.ends\n", "line 2: capacitor not read"),
    (None, "file not found"),
])
def test_off_wiring_fails_on_a_missing_or_garbled_extraction(tmp_path, text, words):
    path = tmp_path / "sar_switches.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(switches.SwitchError, match=words):
        switches.off_wiring(path)


def test_parasitics_without_plates_fail():
    with pytest.raises(switches.SwitchError, match="parasitics"):
        switches.capacitance_matrix({"bits": {}})


def test_missing_group_fails_in_one_line():
    broken = dict(switches.START)
    broken.pop("purge_y_n")
    with pytest.raises(ValueError, match="no size for purge_y_n"):
        switches.devices(broken)
    with pytest.raises(ValueError, match="input_n"):
        switches.devices({**switches.START, "input_n": {"w": "wide", "l": 1}})


# the benches run the timing that the sizing wrote

def deck_parameters(name):
    text = (ROOT / "benches/sar_core" / name).read_text()
    found = re.search(r"^\.param (.+)$", text, re.MULTILINE).group(1)
    values = {}
    for key, value in re.findall(r"(\w+)=(\S+)", found):
        scale = {"u": 1.0, "n": 1e-3}[value[-1]]
        values[key] = float(value[:-1]) * scale
    return values


def test_hold_bench_runs_the_sizing_timing():
    timing = json.loads(SIZING.read_text())["switches"]["timing"]
    assert timing == switches.timing()
    values = deck_parameters("hold.sp")
    phases = timing["phases_us"]
    assert values["tpurge"] == phases["purge"][1]
    assert values["tsample"] == phases["sample"][0]
    assert values["thold"] == phases["sample"][1]
    assert values["tconv"] == phases["conversion"][0]
    assert values["tlast"] == phases["conversion"][1]
    assert values["tcycle"] == timing["bit_cycle_us"]
    assert values["tedge"] == pytest.approx(timing["edge_ns"] * 1e-3)


def test_settle_bench_runs_the_bit_cycle():
    values = deck_parameters("settle.sp")
    assert values["tcycle"] == switches.BIT_CYCLE_US
    text = (ROOT / "benches/sar_core/settle.sp").read_text()
    half = re.search(r"msb_half find v\(offset\) at=([\d.]+)u", text).group(1)
    assert float(half) == pytest.approx(values["tmsb"] + switches.BIT_CYCLE_US / 2 + 0.01, abs=1e-9)


def test_hold_bench_reads_inside_the_hold():
    """The reading times written in the hold deck's control block follow the sizing's timing."""
    timing = switches.timing()
    text = (ROOT / "benches/sar_core/hold.sp").read_text()
    scale = re.search(r"let scale = \(([\d.]+)u - ([\d.]+)u\) / \(([\d.]+)u - ([\d.]+)u\)", text).groups()
    held = float(re.search(r"meas tran held find v\(offset\) at=([\d.]+)u", text).group(1))
    closed = float(re.search(r"meas tran closed find v\(offset\) at=([\d.]+)u", text).group(1))
    last, opened = timing["phases_us"]["conversion"][1], timing["phases_us"]["sample"][1]
    assert float(scale[0]) - float(scale[1]) == pytest.approx(timing["hold_x_us"])
    assert (float(scale[0]), float(scale[1])) == (last, opened)
    assert (float(scale[2]), float(scale[3])) == (closed, held)
    first_decision = timing["bit_cycles_us"][0][1]
    assert first_decision < held < closed < last


def test_sample_bench_keeps_the_timing_gap():
    """The isolation gate closes the sizing's gap after the input gate opens, the comparator input
    released between them."""
    text = (ROOT / "benches/sar_core/sample.sp").read_text()
    opens = float(re.search(r"vsamp samp 0 pwl\(.* ([\d.]+)u \{vdd\} ([\d.]+)u 0\)", text).group(1))
    closes = float(re.search(r"vconv conv 0 pwl\(0 0 ([\d.]+)u", text).group(1))
    released = float(re.search(r"vazhold azhold 0 pwl\(0 \{vdd\} ([\d.]+)u", text).group(1))
    read = float(re.search(r"meas tran opened find v\(pedestal\) at=([\d.]+)u", text).group(1))
    decided = float(re.search(r"meas tran decided find v\(pedestal\) at=([\d.]+)u", text).group(1))
    assert closes - opens == pytest.approx(switches.GAP_US)
    assert opens < released < closes and opens < read < closes
    assert decided == pytest.approx(closes + switches.BIT_CYCLE_US, abs=0.01)


def test_the_sample_decks_fit_against_the_python_fit(tmp_path):
    """The sample deck's own straight-line fit, run by ngspice on made-up pedestals with a bow and a
    step, gives the residual and slope of fit_residual; a swapped sign or a lost 1000 shows here."""
    deck = (ROOT / "benches/sar_core/sample.sp").read_text()
    start = deck.index("* straight-line fits")
    block = deck[start:deck.index("\nprint ", start)]
    supply = 3.3
    lsb = supply / 4096
    inputs = [index * supply / 8 for index in range(9)]
    pedestals = [2.0 - 0.4 * x + 0.3 * (1 - (2 * x / supply - 1) ** 2) for x in inputs]
    decisions = [1.0 + 0.1 * x + (0.2 if index == 6 else 0.0) for index, x in enumerate(inputs)]
    as_vector = lambda values: "(" + ", ".join(f"{value:.12g}" for value in values) + ")"
    lines = ["* the sample deck's fit on made-up pedestals", "v1 a 0 1", "r1 a 0 1", ".control",
             "set num_threads=1", "set numdgt=9", "op", f"let supply = {supply}", "let lsb = supply / 4096",
             "let inputs = vector(9)", "let pedestals = vector(9)", "let decisions = vector(9)"]
    for name, values in (("inputs", inputs), ("pedestals", pedestals), ("decisions", decisions)):
        lines += [f"let {name}[{index}] = {value:.12g}" for index, value in enumerate(values)]
    lines += [block, "print pedestal_residual_lsb pedestal_slope decision_residual_lsb decision_slope",
              ".endc", ".end", ""]
    (tmp_path / "fit.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    printed = {name: float(value) for name, value in
               re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)}
    for name, values in (("pedestal", pedestals), ("decision", decisions)):
        residual, slope, _ = switches.fit_residual(inputs, values)
        assert printed[f"{name}_residual_lsb"] == pytest.approx(residual / (lsb * 1000), rel=1e-6), name
        assert printed[f"{name}_slope"] == pytest.approx(1 + slope / 1000, rel=1e-9), name
    assert printed["pedestal_residual_lsb"] > 0.1 and printed["decision_residual_lsb"] > 0.1


# the lengths that choose and floor_length pick

def search_returning(values=None):
    """A pedestal search that returns values[pair] (0.05 LSB at every corner where not given) and keeps
    the candidates it was asked about."""
    asked = []

    def search(corners, sizes, candidates, c_x_ff, scales=None):
        asked.append(list(candidates))
        return {pair: dict((values or {}).get(pair, {corner["name"]: 0.05 for corner in corners}))
                for pair in candidates}
    return search, asked


def test_choose_keeps_the_length_just_under_the_droop_limit():
    made_up = figures()
    hold = switches.timing()
    # 1 pA out of X for the whole hold, in LSB at HOT (as in the droop test above)
    per_pa = 1e-12 * hold["hold_x_us"] * 1e-6 * 2040 / (2040 ** 2 - 40 ** 2) * 1e15 / (3.6 / 4096)
    limit = switches.DROOP_LSB / per_pa
    rows = leakage(channel_n={0.5: 100 * limit, 1.0: limit * (1 + 1e-6), 1.5: limit * (1 - 1e-6)}, junction=0.0)
    search, asked = search_returning()
    sizes, found = switches.choose(rows, [HOT], made_up, hold, search, hot="hot")

    grid = switches.LENGTH_GRID
    assert found["held"] == [(n, p) for n in grid if n >= 1.5 for p in grid]
    assert asked == [[(n, p) for n in (1.5, 2.0, 2.5) for p in grid if p <= switches.PEDESTAL_P_LONGEST]]
    assert found["chosen"] == (1.5, 0.5)
    assert sizes["input_n"] == {"w": 0.42, "l": 1.5} and sizes["input_p"] == {"w": 0.42, "l": 0.5}
    # the purges: the nfet channel leaks up to 1.5 um and the floor is 0, the pfet channel never
    assert sizes["purge_x_n"]["l"] == sizes["purge_y_n"]["l"] == 2.0 and sizes["purge_x_p"]["l"] == 0.5
    for group in ("driver_n", "driver_p", "inverter_n", "isolation_n", "isolation_p"):
        assert sizes[group] == {"w": 0.42, "l": grid[0]}


def test_choose_fails_when_no_length_holds():
    # a junction floor so high that the purges stop at the shortest length, their channels and the
    # input's 50 pA each, far past the droop limit at every length
    rows = leakage(channel_n={l: 50.0 for l in switches.LENGTH_GRID}, junction=1000.0)
    with pytest.raises(switches.SwitchError, match="input gate: no lengths up to 8.0 um hold 0.1 LSB"):
        switches.choose(rows, [HOT], figures(), switches.timing(), search_returning()[0], hot="hot")


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_worst_residual_in_both_orders(order):
    # first pair: the lower residual at the first corner, the higher worst over both
    higher, lower = {"hot": 0.1, "cold": 0.5}, {"cold": 0.3, "hot": 0.4}
    first, second = (1.0, 2.0), (1.5, 1.0)
    values = {first: higher, second: lower} if order == 1 else {first: lower, second: higher}
    rows = leakage(junction=0.0) + leakage(junction=0.0, corner="cold")
    grid = switches.LENGTH_GRID
    # every other candidate is worse, the shortest pair too
    everything = {(n, p): {"hot": 1.0, "cold": 1.0} for n in grid for p in grid}
    search, _ = search_returning({**everything, **values})
    sizes, found = switches.choose(rows, [HOT, COLD], figures(), switches.timing(), search, hot="hot")
    assert found["chosen"] == (second if order == 1 else first)
    assert (sizes["input_n"]["l"], sizes["input_p"]["l"]) == found["chosen"]


def test_choose_breaks_a_tie_on_the_shorter_pair():
    rows = leakage(junction=0.0)
    grid = switches.LENGTH_GRID
    values = {(n, p): {"hot": 1.0} for n in grid for p in grid}
    values[(1.0, 2.0)] = values[(1.5, 1.0)] = {"hot": 0.2}
    _, found = switches.choose(rows, [HOT], figures(), switches.timing(), search_returning(values)[0], hot="hot")
    assert found["chosen"] == (1.5, 1.0)


@pytest.mark.parametrize("share, length", [(1 - 1e-6, 0.5), (1.0, 0.5), (1 + 1e-6, 1.0)],
                         ids=["just under", "at", "just over"])
def test_floor_length_at_the_floor_share(share, length):
    # the floor counts ngspice's default gmin: 0.5 pA of junction and 0.3 pA of gmin
    at_share = switches.FLOOR_SHARE * (0.5 + 0.3)
    rows = leakage(channel_n={0.5: at_share * share, 1.0: at_share * (1 - 1e-6)}, junction=0.5, gmin=0.3)
    assert switches.floor_length(rows, "hot", "nfet", 0.42) == length


def test_floor_length_fails_past_the_grid():
    rows = leakage(channel_p={l: 1.0 for l in switches.LENGTH_GRID}, junction=0.5)
    with pytest.raises(switches.SwitchError, match="pfet w = 0.42: no length up to 8.0 um"):
        switches.floor_length(rows, "hot", "pfet", 0.42)


def two_sided(junction_n, junction_p, channel_n, channel_p):
    """Leakage rows with their own junction and channel current (pA, every length) for each type."""
    return [{**row, "junction_pa": junction_n if row["type"] == "nfet" else junction_p,
             "channel_pa": channel_n if row["type"] == "nfet" else channel_p} for row in leakage()]


@pytest.mark.parametrize("order", [1, -1])
def test_hold_currents_with_unequal_n_and_p_in_both_orders(order):
    small, large = 0.2, 0.7
    channel_n, channel_p = (small, large)[::order]
    rows = two_sided(0.0, 0.0, channel_n, channel_p)
    x, y = switches.hold_currents(sizes(), rows, "hot")
    # the input and purge gates count their n channels at VREFN and their p channels at VREFP, and the
    # purge gate the larger of the two at mid-scale
    assert x["mid"] == pytest.approx(-large)
    assert x["vrefn"] == pytest.approx(-2 * channel_n)
    assert x["vrefp"] == pytest.approx(2 * channel_p)
    assert y == pytest.approx(-channel_n)


def test_purge_gate_channels_are_not_added():
    # with equal channels the sum of the two would be twice the one that conducts
    x, _ = switches.hold_currents(sizes(), two_sided(0.0, 0.0, 0.5, 0.5), "hot")
    assert x["mid"] == pytest.approx(-0.5)
    assert x["vrefn"] == pytest.approx(-1.0) and x["vrefp"] == pytest.approx(1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_junctions_pull_against_each_other_in_both_orders(order):
    junction_n, junction_p = (0.1, 0.4)[::order]
    x, y = switches.hold_currents(sizes(), two_sided(junction_n, junction_p, 0.0, 0.0), "hot", gmin=False)
    # four p drains (input, purge, both ends of the isolation gate) against four n drains
    assert x["mid"] == x["vrefn"] == x["vrefp"] == pytest.approx(4 * (junction_p - junction_n))
    assert y == pytest.approx(-junction_n)


# the purge gate alone against the leakage table

PURGE_TOLERANCE = 0.05
PURGE_SOURCES = ("vcmlow", "vcmhigh")


def printed_currents(output, names):
    """Currents (A) that ngspice printed as `i(name) = value`; a missing or unreadable one fails the test."""
    values = {}
    for name in names:
        found = re.search(rf"^\s*i\({name}\)\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if not found:
            pytest.fail(f"ngspice printed no i({name})")
        try:
            values[name] = float(found.group(1))
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]):
            pytest.fail(f"ngspice printed i({name}) = {found.group(1)}, not a finite number")
    return values


@pytest.mark.parametrize("text, words", [
    ("", "no i(vcmlow)"),
    ("i(vcmlow) = -2.2e-13\n", "no i(vcmhigh)"),
    ("i(vcmlow) = -2.2e-13\ni(vcmhigh) = 2.3e-1x\n", "i(vcmhigh) = 2.3e-1x, not a finite number"),
    ("i(vcmlow) = nan\ni(vcmhigh) = 2.3e-14\n", "i(vcmlow) = nan, not a finite number"),
], ids=["empty", "missing", "garbled", "nan"])
def test_purge_reading_fails_on_missing_or_garbled_output(text, words):
    with pytest.raises(pytest.fail.Exception, match=re.escape(words)):
        printed_currents(text, PURGE_SOURCES)


def test_purge_reading_takes_both_currents():
    values = printed_currents(" i(vcmlow) = -2.2e-13\ni(vcmhigh) = 2.3e-14\n", PURGE_SOURCES)
    assert values == {"vcmlow": -2.2e-13, "vcmhigh": 2.3e-14}


def test_purge_gate_off_current_against_the_table(tmp_path):
    """The committed purge gate at ff_hot with VDD/2 from X to VCM, X at either rail, against the
    committed leakage table."""
    corner = [entry for entry in switchtables.corners(ROOT / switchtables.LIMITS) if entry["name"] == "ff_hot"][0]
    chosen = json.loads(SIZING.read_text())["switches"]["sizes"]
    rows = switchtables.read_leakage(ROOT / switchtables.LEAKAGE)
    n, p = chosen["purge_x_n"], chosen["purge_x_p"]
    channel_n = switches.lookup(rows, "ff_hot", "nfet", n["w"], n["l"], "channel_pa")
    channel_p = switches.lookup(rows, "ff_hot", "pfet", p["w"], p["l"], "channel_pa")

    # the VCM ends of both drains sit VDD/2 from their bodies, so their junctions and ngspice's default
    # gmin reach the VCM source as the table's floors, the n one out and the p one in
    junctions = (switches.floor_pa(rows, "ff_hot", "nfet", n["w"], n["l"])
                 - switches.floor_pa(rows, "ff_hot", "pfet", p["w"], p["l"]))

    vdd, extension = corner["vdd"], switchtables.extension_um()

    def device(name, kind, x, gate, vcm, body, size):
        area, perimeter = switchtables.diffusion(extension, size["w"])
        return (f"{name} {x} {gate} {vcm} {body} {switches.MODELS[kind]} L={size['l']:g} W={size['w']:g} nf=1 "
                f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")

    # abstol comes down from 1 pA because an op can stop at the default before a sub-pA channel has
    # settled, and the VCM current then comes out as the junctions alone
    lines = [f"* purge gate off at {corner['name']}, X at either rail",
             f".lib {LIBRARY} {corner['process']}", f".temp {corner['temp']:g}", ".options abstol=1e-18",
             "vgn gn 0 0", f"vgp gp 0 {vdd:g}", "vbn bn 0 0", f"vbp bp 0 {vdd:g}"]
    for side, volts in (("low", 0.0), ("high", vdd)):
        lines += [f"vx{side} x{side} 0 {volts:g}", f"vcm{side} cm{side} 0 {vdd / 2:g}",
                  device(f"xn{side}", "nfet", f"x{side}", "gn", f"cm{side}", "bn", n),
                  device(f"xp{side}", "pfet", f"x{side}", "gp", f"cm{side}", "bp", p)]
    lines += [".control", "set num_threads=1", "set numdgt=8", "op",
              "print " + " ".join(f"i({name})" for name in PURGE_SOURCES), ".endc", ".end", ""]
    (tmp_path / "purge.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "purge.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    if result.returncode or re.search(r"^\s*(error|fatal)\b|error:", output, re.IGNORECASE | re.MULTILINE):
        pytest.fail(f"ngspice failed on purge.sp (exit {result.returncode}):\n{output[-2000:]}")
    currents = printed_currents(result.stdout, PURGE_SOURCES)

    # X at 0 V draws the channel out of VCM, X at VDD drives it back in
    low = -currents["vcmlow"] * 1e12 - junctions
    high = currents["vcmhigh"] * 1e12 + junctions

    # only the device with gate and source on one rail is at the table's bias, the other is VDD/2 past
    # off, so the gate carries the nfet's channel with X low, the pfet's with X high, and never the sum
    assert low == pytest.approx(channel_n, rel=PURGE_TOLERANCE)
    assert high == pytest.approx(channel_p, rel=PURGE_TOLERANCE)
    assert max(low, high) == pytest.approx(max(channel_n, channel_p), rel=PURGE_TOLERANCE)
    for simulated in (low, high):
        assert simulated < (channel_n + channel_p) * (1 - PURGE_TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_bit_line_settling_takes_the_slower_driver_in_both_orders(order):
    fast, slow = 1e4, 3e4
    ohms_n, ohms_p = (fast, slow)[::order]
    rows = resistance(1e9)
    for row in rows:
        # the nfet driver pulls to VREFN (0 V), the pfet to VREFP (VDD); other pass voltages must not count
        if row["type"] == "nfet" and row["pass_v"] == 0.0:
            row["ron_ohm"] = ohms_n
        if row["type"] == "pfet" and abs(row["pass_v"] - HOT["vdd"]) < 1e-9:
            row["ron_ohm"] = ohms_p
    result = switches.settling(sizes(), rows, figures(), switches.timing(), HOT)
    for bit in ("D11", "D5"):
        load = figures()["bits"][bit]["capacitance_ff"]
        assert result[bit]["ron_ohm"] == slow
        assert result[bit]["tau_ns"] == pytest.approx(slow * load * 1e-15 * 1e9)

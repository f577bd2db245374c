import json
import math
import pathlib

import pytest

from dolcap import comparator, gmid, optimise, switchtables

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"
CORNER = {"name": "tt", "process": "tt", "vdd": 10.0, "temp": 27.0}
LOOSE = {"gain_min": 8.0, "bandwidth_min_hz": 1.0, "noise_max_v": 1.0, "current_max_a": 1e-5,
         "switch_offset_max_v": 1.0}
MIM = 2.0


class SquareLaw:
    """A made-up square-law device with no output conductance: gm = sqrt(2 k W/L I)."""

    k = 50e-6
    vt = 0.5

    def devices(self, corner, requests):
        out = []
        for kind, w, l, current in requests:
            out.append({"gm": math.sqrt(2 * self.k * w / l * current), "gds": 0.0, "cgg": 1e-15 * w * l,
                        "cgd": 0.0, "vgs": self.vt + math.sqrt(2 * current * l / (self.k * w))})
        return out

    def cox(self, corner):
        return 1e-15

    def width_at(self, corner, kind, l, gm_id, current):
        overdrive = 2 / gm_id
        return 2 * current * l / (self.k * overdrive ** 2)


def test_square_law_minimum_by_hand():
    lengths = (1.0,)
    found = optimise.minimum(SquareLaw(), [CORNER], LOOSE, MIM, lengths=lengths)

    # gain^2 = (2 W_in / L) (1 + R) / ((1 - R)^2 3 W_unit / L) at the least unit width, which also
    # gives the least area; current leaves the gain alone, and every other budget is loose
    ratio = optimise.CROSS
    diode = optimise.DIODE_UNITS * optimise.W_MIN
    gain = LOOSE["gain_min"] * (1 + optimise.MARGIN)
    w_in = gain ** 2 * (1 - ratio) ** 2 * diode / (2 * (1 + ratio))
    tail = optimise.W_MIN
    area = (6 * w_in * 1.0 + 2 * (1 + ratio) * diode * 1.0 + 2 * tail * optimise.TAIL["l"]
            + 2 * optimise.BOUNDS["c_az"][0] * 1e15 / MIM)
    assert found["values"]["w_in"] == pytest.approx(w_in, rel=0.01)
    assert found["area_um2"] == pytest.approx(area, rel=0.01)
    assert found["binding"][0]["constraint"] == "gain"


def test_infeasible_budget_names_the_constraint():
    with pytest.raises(optimise.OptimiseError) as error:
        optimise.minimum(SquareLaw(), [CORNER], {**LOOSE, "gain_min": 1e4}, MIM, lengths=(1.0,))
    message = str(error.value)
    assert "gain budget" in message and "\n" not in message


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_in_both_orders(order):
    results = [{"corner": "tt", "gain": 10.9, "noise_v": 1.5e-4},
               {"corner": "ff_hot", "gain": 9.8, "noise_v": 1.8e-4},
               {"corner": "ss_cold", "gain": 12.4, "noise_v": 1.2e-4}][::order]
    assert optimise.worst(results, "gain")["corner"] == "ff_hot"
    assert optimise.worst(results, "noise_v", "max")["corner"] == "ff_hot"


def test_no_corners_fail():
    with pytest.raises(optimise.OptimiseError, match="no corners"):
        optimise.worst([], "gain")
    with pytest.raises(comparator.BudgetError, match="no corners"):
        comparator.budgets([], {}, 62.5, 40.0)


def test_budgets_by_hand():
    sizing = json.loads(SIZING.read_text())
    corners = switchtables.corners(ROOT / switchtables.LIMITS)
    timing = sizing["switches"]["timing"]
    budgets = comparator.budgets(corners, timing, 62.5, 40.0)

    # gain: 3.5 sigma of a 5 mV latch within half of 0.5 LSB at 3.0 V, over two stages
    lsb = 3.0 / 4096 * 1e3
    assert budgets["gain_min"] == pytest.approx(math.sqrt(3.5 * 5.0 / (0.5 * 0.5 * lsb)))

    # current: 0.6 of (1.5 - 0.0625) uW over two stages at 3.3 V, on 130 of 500 us
    assert budgets["duty"] == pytest.approx(130.0 / 500.0)
    assert budgets["current_max_a"] == pytest.approx(0.6 * 1.4375e-6 / (2 * 3.3 * 0.26))

    # noise: ENOB 11 on a -0.5 dBFS sine of 1.5 V peak, less quantisation and kT/C
    total = 1.5 * 10 ** (-0.5 / 20) / math.sqrt(2) / 10 ** ((6.02 * 11 + 1.76) / 20)
    quantisation = lsb * 1e-3 / math.sqrt(12)
    assert budgets["noise_max_v"] == pytest.approx(math.sqrt(total ** 2 - quantisation ** 2 - 40e-6 ** 2))


def test_table_model_against_the_table_row():
    """At a table point the model returns the row's own figures, scaled to the width."""
    rows = gmid.read("nfet", ROOT / gmid.TABLES["nfet"])
    row = [entry for entry in rows if entry["corner"] == "tt" and entry["l_um"] == 2.0 and entry["vgs_v"] == 0.8][0]
    model = optimise.TableModel({"nfet": rows})
    width = gmid.W_REF
    device = model.device({"name": "tt"}, "nfet", width, 2.0, row["id_a_um"] * width)
    assert device["gm"] == pytest.approx(row["gm_s_um"] * width, rel=1e-6)
    assert device["vgs"] == pytest.approx(0.8, abs=1e-6)
    assert device["cgg"] == pytest.approx(row["cgg_f_um"] * width, rel=1e-6)


def test_bias_off_the_table_fails():
    rows = gmid.read("nfet", ROOT / gmid.TABLES["nfet"])
    model = optimise.TableModel({"nfet": rows})
    with pytest.raises(optimise.OptimiseError, match="outside the table"):
        model.device({"name": "tt"}, "nfet", 1.0, 2.0, 1.0)
    with pytest.raises(optimise.OptimiseError, match="no nfet L = 3 um at corner nocorner"):
        model.device({"name": "nocorner"}, "nfet", 1.0, 3.0, 1e-7)


@pytest.fixture(scope="module")
def swept():
    return optimise.TableModel(gmid.read_all())


@pytest.mark.parametrize("kind", gmid.KINDS)
@pytest.mark.parametrize("width", [min(gmid.WIDTHS) - optimise.GRID, max(gmid.WIDTHS) + optimise.GRID])
def test_finger_one_grid_step_past_the_tables_fails(swept, kind, width):
    with pytest.raises(optimise.OptimiseError) as error:
        swept.device({"name": "tt"}, kind, width, 2.0, 50e-9 * width)
    message = str(error.value)
    assert f"{kind} W = {width:g} um" in message and "width outside the swept 0.42 to 5 um" in message
    assert "\n" not in message


@pytest.mark.parametrize("width", [min(gmid.WIDTHS), max(gmid.WIDTHS)])
def test_finger_at_either_end_of_the_tables_reads(swept, width):
    assert swept.device({"name": "tt"}, "nfet", width, 2.0, 50e-9 * width)["gm"] > 0


@pytest.mark.parametrize("length", [min(gmid.LENGTHS) - optimise.GRID, 3.0, max(gmid.LENGTHS) + optimise.GRID])
def test_length_without_a_table_fails(swept, length):
    with pytest.raises(optimise.OptimiseError) as error:
        swept.device({"name": "tt"}, "pfet", 1.0, length, 50e-9)
    message = str(error.value)
    assert f"no pfet L = {length:g} um at corner tt (swept L: 0.5, 1, 2, 4, 8 um)" in message
    assert "\n" not in message


@pytest.mark.parametrize("density", [1e-3, 1e-21, 0.0])
def test_density_past_a_curve_fails(swept, density):
    with pytest.raises(optimise.OptimiseError) as error:
        swept.device({"name": "tt"}, "nfet", 1.6, 2.0, density * 1.6)
    message = str(error.value)
    assert "nfet W = 1.6 um L = 2 um at tt: ID/W" in message and "A/um is outside the table's" in message
    assert "\n" not in message


def test_drawn_fingers_lie_inside_the_tables():
    sizes = json.loads(SIZING.read_text())["preamp"]["sizes"]
    for group, size in sizes.items():
        assert min(gmid.WIDTHS) <= size["w"] <= max(gmid.WIDTHS), group
        assert size["l"] in gmid.LENGTHS, group
    assert optimise.BOUNDS["w_in"] == optimise.BOUNDS["w_load"] == (min(gmid.WIDTHS), max(gmid.WIDTHS))


# the log-W interpolation against a second ngspice sweep of a finger between two tables, at the preamplifier's
# input and load lengths; the measured worst at 1.6 um was 1.1 % in gm, 5.5 % in gds (pfet, L = 2 um, deep
# in weak inversion), 0.8 % in cgg and 5.7 mV in VGS
INTERPOLATED = {"gm": ("gm_s_um", 0.015), "gds": ("gds_s_um", 0.07), "cgg": ("cgg_f_um", 0.015),
                "cgd": ("cgd_f_um", 0.005)}
INTERPOLATED_VGS_V = 0.008
# the drawn input finger sits just above the 2.5 um table, so it is held closer
DRAWN = {"gm": ("gm_s_um", 0.01), "gds": ("gds_s_um", 0.01), "cgg": ("cgg_f_um", 0.01), "cgd": ("cgd_f_um", 0.01)}
DRAWN_VGS_V = 0.002


def compare(model, simulated, corner, width, lengths, tolerances, vgs_tolerance):
    compared = 0
    for kind, rows in simulated.items():
        for l in lengths:
            curve = [row for row in rows if row["l_um"] == l]
            for density in (1e-9, 1e-8, 5e-8, 2e-7):
                row = min(curve, key=lambda each: abs(math.log(max(each["id_a_um"], 1e-30) / density)))
                device = model.device({"name": corner}, kind, width, l, row["id_a_um"] * width)
                for name, (column, tolerance) in tolerances.items():
                    assert device[name] / width == pytest.approx(row[column], rel=tolerance), (kind, l, density, name)
                assert device["vgs"] == pytest.approx(row["vgs_v"], abs=vgs_tolerance), (kind, l, density)
                compared += 1
    return compared


def test_interpolation_between_widths_against_ngspice(swept, tmp_path):
    sizes = json.loads(SIZING.read_text())["preamp"]["sizes"]
    lengths = tuple(sorted({sizes["input"]["l"], sizes["load"]["l"]}))
    simulated = gmid.sweep(folder=tmp_path, lengths=lengths, only=["tt"], width=1.6)
    assert compare(swept, simulated, "tt", 1.6, lengths, INTERPOLATED, INTERPOLATED_VGS_V) == 8 * len(lengths)


def test_drawn_input_finger_against_ngspice(swept, tmp_path):
    """At ff_hot, where the gain binds."""
    finger = json.loads(SIZING.read_text())["preamp"]["sizes"]["input"]
    simulated = gmid.sweep(folder=tmp_path, lengths=(finger["l"],), only=["ff_hot"], width=finger["w"])
    simulated = {"nfet": simulated["nfet"]}
    assert compare(swept, simulated, "ff_hot", finger["w"], (finger["l"],), DRAWN, DRAWN_VGS_V) == 4


def test_table_model_between_widths():
    """At a swept width the model reads that width's table; between two it lies between them."""
    tables = {("nfet", width): gmid.read("nfet", ROOT / gmid.table_path("nfet", width)) for width in (1.0, 2.5)}
    model = optimise.TableModel(tables)
    corner = {"name": "tt"}
    density = 50e-9
    narrow = model.device(corner, "nfet", 1.0, 2.0, density * 1.0)["gm"] / 1.0
    wide = model.device(corner, "nfet", 2.5, 2.0, density * 2.5)["gm"] / 2.5
    middle = model.device(corner, "nfet", 1.6, 2.0, density * 1.6)["gm"] / 1.6
    assert narrow != wide and min(narrow, wide) < middle < max(narrow, wide)
    rows = [row for row in tables[("nfet", 2.5)] if row["corner"] == "tt" and row["l_um"] == 2.0
            and row["vgs_v"] == 0.8]
    at_row = model.device(corner, "nfet", 2.5, 2.0, rows[0]["id_a_um"] * 2.5)
    assert at_row["gm"] == pytest.approx(rows[0]["gm_s_um"] * 2.5, rel=1e-6)


def test_every_width_table_is_committed():
    tables = gmid.read_all()
    assert sorted(tables) == sorted((kind, width) for kind in gmid.KINDS for width in gmid.WIDTHS)


def test_the_benchmark_step_finds_the_sizing_minimum():
    """The benchmark's searches take a finite-difference step of NGSPICE_STEP; on the tables, at the
    sizing's lengths and network, that step ends at the sizing's own minimum."""
    sizing = json.loads(SIZING.read_text())
    section = sizing["preamp"]
    lengths = {"input": section["sizes"]["input"]["l"], "load": section["sizes"]["load"]["l"]}
    model = optimise.TableModel(gmid.read_all())
    found = optimise.search(model, switchtables.corners(), section["budgets"], lengths, sizing["kit"]["mim_ca"]["value"],
                            network=section["network"]["design"], step=optimise.NGSPICE_STEP)
    assert found["feasible"]
    assert found["area_um2"] == pytest.approx(section["optimiser"]["area_um2"], rel=1e-5)
    for name, value in section["optimiser"]["values"].items():
        assert found["values"][name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_pick_in_both_orders(order):
    tried = [{"lengths": {"input": 1.0, "load": 8.0}, "feasible": True, "area_um2": 120.5},
             {"lengths": {"input": 2.0, "load": 8.0}, "feasible": True, "area_um2": 118.4},
             {"lengths": {"input": 0.5, "load": 8.0}, "feasible": False, "area_um2": 90.0}][::order]
    assert optimise.least(tried)["lengths"] == {"input": 2.0, "load": 8.0}
    assert optimise.least([entry for entry in tried if not entry["feasible"]]) is None


@pytest.mark.parametrize("slack, feasible", [(-0.9e-6, True), (-1.1e-6, False), (0.0, True)])
def test_feasibility_limit(slack, feasible):
    assert optimise.holds([0.3, slack, 0.1]) is feasible


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_pick_with_corners_swapped(order):
    per_corner = [{"corner": "tt", "margins": {"gain": 0.05, "current": 0.01}},
                  {"corner": "ff_hot", "margins": {"gain": 0.012, "current": 0.3}}][::order]
    assert optimise.binding(per_corner) == [{"constraint": "current", "corner": "tt", "margin": 0.01},
                                            {"constraint": "gain", "corner": "ff_hot", "margin": 0.012}]


@pytest.mark.parametrize("margin, binds", [(optimise.BINDING - 1e-4, True), (optimise.BINDING + 1e-4, False)])
def test_binding_cut(margin, binds):
    found = optimise.binding([{"corner": "tt", "margins": {"noise": margin}}])
    assert bool(found) is binds


def test_failed_pair_is_kept_with_its_message(monkeypatch):
    search = optimise.search

    def failing(model, corners, budgets, lengths, mim_ff_um2, **options):
        if lengths == {"input": 1.0, "load": 2.0}:
            raise optimise.OptimiseError("nfet W = 11 um L = 1 um at tt: width outside the swept 0.42 to 5 um")
        return search(model, corners, budgets, lengths, mim_ff_um2, **options)

    monkeypatch.setattr(optimise, "search", failing)
    found = optimise.minimum(SquareLaw(), [CORNER], LOOSE, MIM, lengths=(1.0, 2.0))
    assert found["tried"] == 3
    assert found["failed"] == [{"lengths": {"input": 1.0, "load": 2.0},
                                "message": "nfet W = 11 um L = 1 um at tt: width outside the swept 0.42 to 5 um"}]

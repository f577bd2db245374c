import json
import math
import pathlib
import re

import pytest

from dolcap import chainsizing, flicker, gmid, optimise, switchtables

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"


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


REFERENCE = {kind: ROOT / gmid.table_path(kind, gmid.W_REF) for kind in gmid.KINDS}


def test_table_model_against_the_table_row():
    """At a table point the model returns the row's own figures, scaled to the width."""
    rows = gmid.read("nfet", REFERENCE["nfet"])
    row = [entry for entry in rows if entry["corner"] == "tt" and entry["l_um"] == 2.0 and entry["vgs_v"] == 0.8][0]
    model = optimise.TableModel({"nfet": rows})
    width = gmid.W_REF
    device = model.device({"name": "tt"}, "nfet", width, 2.0, row["id_a_um"] * width)
    assert device["gm"] == pytest.approx(row["gm_s_um"] * width, rel=1e-6)
    assert device["gds"] == pytest.approx(row["gds_s_um"] * width, rel=1e-6)
    assert device["vgs"] == pytest.approx(0.8, abs=1e-6)
    assert device["cgg"] == pytest.approx(row["cgg_f_um"] * width, rel=1e-6)


def test_bias_off_the_table_fails():
    rows = gmid.read("nfet", REFERENCE["nfet"])
    model = optimise.TableModel({"nfet": rows})
    with pytest.raises(optimise.OptimiseError, match="outside the table"):
        model.device({"name": "tt"}, "nfet", 1.0, 2.0, 1.0)
    with pytest.raises(optimise.OptimiseError, match="no nfet L = 3 um at corner nocorner"):
        model.device({"name": "nocorner"}, "nfet", 1.0, 3.0, 1e-7)


@pytest.fixture(scope="module")
def swept():
    return optimise.TableModel(gmid.read_all(ROOT / gmid.FOLDER, ROOT / gmid.WIDTHS_FILE))


@pytest.fixture(scope="module")
def chosen():
    return gmid.widths(ROOT / gmid.WIDTHS_FILE)


@pytest.mark.parametrize("kind", gmid.KINDS)
@pytest.mark.parametrize("width", [gmid.SEARCHED[0] - optimise.GRID, gmid.SEARCHED[1] + optimise.GRID])
def test_finger_one_grid_step_past_the_tables_fails(swept, kind, width):
    with pytest.raises(optimise.OptimiseError) as error:
        swept.device({"name": "tt"}, kind, width, 2.0, 50e-9 * width)
    message = str(error.value)
    assert f"{kind} W = {width:g} um: width outside the searched 0.42 to 5 um" in message
    assert "\n" not in message


@pytest.mark.parametrize("width", gmid.SEARCHED)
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


def test_drawn_fingers_lie_inside_the_tables(swept):
    sizes = json.loads(SIZING.read_text())["preamp"]["sizes"]
    kinds = {"input": "nfet", "load": "pfet", "tail": "nfet"}
    for group, size in sizes.items():
        assert size["l"] in gmid.LENGTHS, group
        low, high = swept.bracket({"name": "tt"}, kinds[group], size["w"], size["l"])
        span = gmid.bin_of(size["w"], swept.spans[kinds[group]])
        first = span == swept.spans[kinds[group]][0]
        assert gmid.in_bin(low, span, first) and gmid.in_bin(high, span, first), group
    assert optimise.BOUNDS["w_in"] == optimise.BOUNDS["w_load"] == gmid.SEARCHED


# bins as the models give them, and as ngspice was seen to take a finger on an edge
@pytest.mark.parametrize("width, span", [(0.42, (0.42, 0.75)), (0.75, (0.42, 0.75)), (0.755, (0.75, 1.0)),
                                         (1.0, (0.75, 1.0)), (1.005, (1.0, 3.0)), (3.0, (1.0, 3.0)),
                                         (3.005, (3.0, 5.0)), (5.0, (3.0, 5.0)), (0.415, None), (5.005, None)])
def test_a_finger_on_an_edge_takes_the_lower_bin(width, span):
    assert gmid.bin_of(width, gmid.bins("nfet")) == span


def test_bins_are_read_from_the_models():
    assert gmid.model_bins("nfet")[:5] == [0.42, 0.75, 1.0, 3.0, 5.0]
    assert gmid.bins("nfet") == [(0.42, 0.75), (0.75, 1.0), (1.0, 3.0), (3.0, 5.0)]
    assert gmid.bins("pfet") == [(0.42, 0.75), (0.75, 1.0), (1.0, 3.0), (3.0, 5.0)]
    assert gmid.ends(gmid.bins("pfet")) == [(0.42, 0.75), (0.755, 1.0), (1.005, 3.0), (3.005, 5.0)]


def library_with(tmp_path, models):
    (tmp_path / "models.spice").write_text(".subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b\n"
                                           "Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w}\n"
                                           + models + ".ends sky130_fd_pr__nfet_g5v0d10v5\n")
    (tmp_path / "lib.spice").write_text(".lib tt\n.include models.spice\n.endl tt\n")
    return tmp_path / "lib.spice"


def test_garbled_or_missing_model_bins_fail(tmp_path):
    from dolcap.switchtables import TableError
    good = ".model nhv_model.1 nmos\n+ lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7\n+ wmax = 7.5E-7\n"
    assert gmid.model_bins("nfet", library_with(tmp_path, good)) == [0.42, 0.75]
    for models, words in ((".model nhv_model.1 nmos\n+ wmin = 4.2E-7 wmax = abc\n", "no numeric wmin and wmax"),
                          (".model nhv_model.1 nmos\n+ wmin = 4.2E-7\n", "no numeric wmin and wmax"),
                          ("", "no '.model nhv_model.N' bins")):
        with pytest.raises(TableError, match=re.escape(words)) as error:
            gmid.model_bins("nfet", library_with(tmp_path, models))
        assert "\n" not in str(error.value)
    (tmp_path / "lib.spice").write_text(".lib ss\n.endl ss\n")
    with pytest.raises(TableError, match="no '.lib tt' section"):
        gmid.model_bins("nfet", tmp_path / "lib.spice")
    with pytest.raises(TableError, match="file not found"):
        gmid.model_bins("nfet", tmp_path / "none.spice")
    with pytest.raises(TableError, match="leave the models' 0.42 to 0.75 um"):
        gmid.bins("nfet", edges=[0.42, 0.75])


def test_the_width_file_holds_both_ends_of_every_bin(tmp_path, chosen):
    from dolcap.switchtables import TableError
    for kind in gmid.KINDS:
        for pair in gmid.ends(gmid.bins(kind)):
            assert set(pair) <= set(chosen[kind]), kind
    body = json.loads((ROOT / gmid.WIDTHS_FILE).read_text())
    cases = {
        "an end": {**body, "nfet": {**body["nfet"], "widths": [w for w in body["nfet"]["widths"] if w != 0.755]}},
        "bins": {**body, "pfet": {**body["pfet"], "bins": [[0.42, 1.0], [1.0, 5.0]]}},
        "order": {**body, "nfet": {**body["nfet"], "widths": body["nfet"]["widths"][::-1]}},
        "outside": {**body, "nfet": {**body["nfet"], "widths": body["nfet"]["widths"] + [5.5]}},
        "no kind": {key: value for key, value in body.items() if key != "pfet"},
    }
    words = {"an end": "nfet has no table at 0.755 um, an end of a model bin", "bins": "are not the models'",
             "order": "nfet widths are not rising numbers", "outside": "width 5.5 um is outside the searched",
             "no kind": "no pfet widths and bins"}
    for name, changed in cases.items():
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(changed))
        with pytest.raises(TableError, match=re.escape(words[name])) as error:
            gmid.widths(path)
        assert "\n" not in str(error.value), name
    (tmp_path / "garbled.json").write_text("{nfet")
    with pytest.raises(TableError, match="not JSON"):
        gmid.widths(tmp_path / "garbled.json")
    with pytest.raises(TableError, match="file not found"):
        gmid.widths(tmp_path / "none.json")


def test_every_width_table_is_swept(chosen):
    tables = gmid.read_all(ROOT / gmid.FOLDER, ROOT / gmid.WIDTHS_FILE)
    assert sorted(tables) == sorted((kind, width) for kind in gmid.KINDS for width in chosen[kind])


def test_a_width_between_tables_of_two_bins_is_refused(chosen):
    """On a copy of the width list without the tables of the bin from 0.75 to 1 um, a finger in that bin
    has tables of the bins either side of it, and neither may stand in."""
    kept = [width for width in chosen["nfet"] if not 0.75 < width <= 1.0]
    tables = {("nfet", width): gmid.read("nfet", ROOT / gmid.table_path("nfet", width)) for width in kept}
    model = optimise.TableModel(tables)
    with pytest.raises(optimise.OptimiseError) as error:
        model.device({"name": "tt"}, "nfet", 0.9, 2.0, 50e-9 * 0.9)
    message = str(error.value)
    assert "nfet W = 0.9 um L = 2 um at tt: no table of its model bin (0.75 to 1 um) below it" in message
    assert "\n" not in message

    # and one grid step above the bin's top table, in the next bin, which has lost its bottom table
    kept = [width for width in chosen["nfet"] if width != 1.005]
    tables = {("nfet", width): gmid.read("nfet", ROOT / gmid.table_path("nfet", width)) for width in kept}
    with pytest.raises(optimise.OptimiseError, match=re.escape("(1 to 3 um) below it")):
        optimise.TableModel(tables).device({"name": "tt"}, "nfet", 1.01, 2.0, 50e-9 * 1.01)


def test_interpolation_runs_in_one_over_width():
    """Halfway between two tables in 1/W, every figure is halfway between theirs (gm and gds in log)."""
    tables = {("nfet", width): gmid.read("nfet", ROOT / gmid.table_path("nfet", width)) for width in (1.005, 3.0)}
    model = optimise.TableModel(tables)
    middle = 2 / (1 / 1.005 + 1 / 3.0)
    corner, density = {"name": "tt"}, 50e-9
    ends = [model.device(corner, "nfet", width, 2.0, density * width) for width in (1.005, 3.0)]
    halfway = model.device(corner, "nfet", middle, 2.0, density * middle)
    widths = (1.005, 3.0)
    assert halfway["gm"] / middle == pytest.approx(math.sqrt(ends[0]["gm"] / widths[0] * ends[1]["gm"] / widths[1]),
                                                   rel=1e-9)
    assert halfway["gds"] / middle == pytest.approx(
        math.sqrt(ends[0]["gds"] / widths[0] * ends[1]["gds"] / widths[1]), rel=1e-9)
    assert halfway["vgs"] == pytest.approx((ends[0]["vgs"] + ends[1]["vgs"]) / 2, rel=1e-9)
    assert halfway["cgg"] / middle == pytest.approx((ends[0]["cgg"] / widths[0] + ends[1]["cgg"] / widths[1]) / 2,
                                                    rel=1e-9)


INTERPOLATED = {"gm": ("gm_s_um", gmid.TOLERANCES["gm"]), "gds": ("gds_s_um", gmid.TOLERANCES["gds"]),
                "cgg": ("cgg_f_um", gmid.TOLERANCES["cgg"]), "cgd": ("cgd_f_um", gmid.TOLERANCES["cgd"])}
# the drawn input finger is held closer, at ff_hot, where the gain binds
DRAWN = {"gm": ("gm_s_um", 0.01), "gds": ("gds_s_um", 0.01), "cgg": ("cgg_f_um", 0.01), "cgd": ("cgd_f_um", 0.01)}
DRAWN_VGS_V = 0.002
DENSITIES = (1e-9, 1e-8, 5e-8, 2e-7, 1e-6)


def compare(model, simulated, corner, fingers, lengths, tolerances, vgs_tolerance, densities=DENSITIES, vsb=0.0):
    compared = 0
    for kind, width in fingers:
        rows = simulated[(kind, width)]
        for l in lengths:
            curve = [row for row in rows if row["l_um"] == l and row["vsb_v"] == vsb]
            for density in densities:
                row = min(curve, key=lambda each: abs(math.log(max(each["id_a_um"], 1e-30) / density)))
                device = model.device({"name": corner}, kind, width, l, row["id_a_um"] * width, vsb)
                for name, (column, tolerance) in tolerances.items():
                    assert device[name] / width == pytest.approx(row[column], rel=tolerance), (kind, width, l, density,
                                                                                               name)
                assert device["vgs"] == pytest.approx(row["vgs_v"], abs=vgs_tolerance), (kind, width, l, density)
                compared += 1
    return compared


def middles(chosen):
    """The middle in 1/W, on the grid, of every pair of neighbouring tables inside one bin."""
    found = {}
    for kind in gmid.KINDS:
        spans = gmid.bins(kind)
        for low, high in zip(chosen[kind], chosen[kind][1:]):
            if gmid.bin_of(low, spans) == gmid.bin_of(high, spans):
                found.setdefault(kind, []).append(round(round(2 / (1 / low + 1 / high) / gmid.GRID) * gmid.GRID, 3))
    return found


def edges():
    """One grid step either side of every inner bin edge, and the edge itself."""
    found = {}
    for kind in gmid.KINDS:
        for _, edge in gmid.bins(kind)[:-1]:
            found.setdefault(kind, []).extend([round(edge - gmid.GRID, 3), edge, round(edge + gmid.GRID, 3)])
    return found


@pytest.fixture(scope="module")
def probes(chosen, tmp_path_factory):
    """One sweep at tt of every finger that the next tests read against its own ngspice figures."""
    wanted = {kind: sorted(set(middles(chosen)[kind]) | set(edges()[kind]) | ({3.5} if kind == "nfet" else set()))
              for kind in gmid.KINDS}
    return gmid.sweep(tmp_path_factory.mktemp("probes"), widths=wanted, lengths=(2.0, 8.0), only=["tt"],
                      bodies={kind: (0.0,) for kind in gmid.KINDS})


def test_a_finger_inside_each_bin_against_ngspice(swept, chosen, probes):
    fingers = [(kind, width) for kind, widths in middles(chosen).items() for width in widths]
    assert len(fingers) == sum(len(widths) - len(gmid.bins(kind)) for kind, widths in chosen.items())
    assert compare(swept, probes, "tt", fingers, (2.0, 8.0), INTERPOLATED,
                   gmid.TOLERANCES["vgs"]) == len(fingers) * 2 * len(DENSITIES)


def test_a_finger_either_side_of_an_edge_reads_its_own_bin(swept, probes):
    """An edge is read from the lower bin's top table, one grid step above from the upper bin's bottom
    table, and one below between the lower bin's own tables."""
    for kind, widths in edges().items():
        spans = gmid.bins(kind)
        for width in widths:
            span = gmid.bin_of(width, spans)
            low, high = swept.bracket({"name": "tt"}, kind, width, 2.0)
            assert gmid.in_bin(low, span, span == spans[0]) and gmid.in_bin(high, span, span == spans[0])
            assert (low == high == width) or width not in (low, high)
    fingers = [(kind, width) for kind, widths in edges().items() for width in widths]
    assert compare(swept, probes, "tt", fingers, (2.0, 8.0), INTERPOLATED, gmid.TOLERANCES["vgs"]) == (
        len(fingers) * 2 * len(DENSITIES))


def test_the_nfet_at_3p5_um_reads_inside_its_bin(swept, probes):
    """The finger that the old tables at 2.5 and 5 um read 9.7 % low in gds, across the edge at 3 um."""
    assert swept.bracket({"name": "tt"}, "nfet", 3.5, 2.0) == (3.005, 3.755)
    assert compare(swept, probes, "tt", [("nfet", 3.5)], (2.0, 8.0), INTERPOLATED, gmid.TOLERANCES["vgs"]) == 10


@pytest.mark.parametrize("name", ["ff_hot", "ss_cold"])
def test_drawn_input_finger_against_ngspice(swept, tmp_path, name):
    """The drawn input finger at its own source-to-body voltage, which lies between two swept ones, against a
    sweep at that voltage: at ff_hot, where the gain binds, and at ss_cold."""
    sizing = json.loads(SIZING.read_text())["preamp"]
    finger = sizing["sizes"]["input"]
    corner = [entry for entry in switchtables.corners() if entry["name"] == name][0]
    vsb = round(optimise.pair_body(swept, corner, finger["w"], finger["l"], sizing["tail_current_a"] / 4), 3)
    assert vsb not in gmid.BODY["nfet"] and gmid.BODY["nfet"][0] < vsb < gmid.BODY["nfet"][-1]
    simulated = gmid.sweep(folder=tmp_path, widths={"nfet": [finger["w"]]}, lengths=(finger["l"],), only=[name],
                           bodies={"nfet": (vsb,)})
    assert compare(swept, simulated, name, [("nfet", finger["w"])], (finger["l"],), DRAWN, DRAWN_VGS_V,
                   densities=(1e-9, 1e-8, 5e-8, 2e-7), vsb=vsb) == 4


def test_the_body_is_read_between_the_swept_voltages_and_refused_past_them(swept):
    """Halfway between two swept VSB the linear figures are the mean and gm, gds the geometric mean."""
    corner = {"name": "tt"}
    low, middle, high = (swept.device(corner, "nfet", 0.58, 1.0, 100e-9, vsb) for vsb in (0.4, 0.6, 0.8))
    for key in ("cgg", "vgs"):
        assert middle[key] == pytest.approx((low[key] + high[key]) / 2, rel=1e-9)
    for key in ("gm", "gds"):
        assert middle[key] == pytest.approx(math.sqrt(low[key] * high[key]), rel=1e-9)
    assert low["vgs"] < high["vgs"]
    with pytest.raises(optimise.OptimiseError, match="VSB 1.25 V is outside the swept 0 to 1.2 V"):
        swept.device(corner, "nfet", 0.58, 1.0, 100e-9, 1.25)


def test_the_tail_is_read_at_its_own_width(swept):
    """The drawn tail reaches its gm/ID at tt at its own width, and one grid step narrower does not."""
    sizing = json.loads(SIZING.read_text())["preamp"]
    tail, current = sizing["sizes"]["tail"], sizing["tail_current_a"]
    corner = {"name": "tt"}
    found = swept.width_at(corner, "nfet", tail["l"], optimise.TAIL["gm_id"], current / 2)
    assert found <= tail["w"] < found + optimise.GRID
    assert optimise.tail_gm_id(swept, corner, tail["w"], current) >= optimise.TAIL["gm_id"]
    narrower = round(tail["w"] - optimise.GRID, 3)
    assert optimise.tail_gm_id(swept, corner, narrower, current) < optimise.TAIL["gm_id"]
    assert sizing["tail_gm_id"]["tt"] == pytest.approx(optimise.tail_gm_id(swept, corner, tail["w"], current), rel=1e-5)


class Stepped:
    """A made-up device whose gm/ID is 10 (W / 1 um)^0.25 at 100 nA up to 1 um and a tenth lower above it."""

    spans = {"nfet": [(0.42, 1.0), (1.0, 5.0)]}

    def device(self, corner, kind, w, l, current):
        ratio = 10 * (w * 1e-7 / current) ** 0.25 * (0.9 if w > 1.0 else 1.0)
        return {"gm": ratio * current}

    width_at = optimise.TableModel.width_at


@pytest.mark.parametrize("target, expected", [(9.5, 0.95 ** 4), (11.0, (11 / 9) ** 4), (5.0, 0.42)])
def test_width_at_solves_across_a_bin_step(target, expected):
    """Below the edge gm/ID reaches 9.5 at 0.95^4 um; above it the step puts 11 at (11 / 9)^4 um, not at
    1.1^4; the narrowest width stands for a target that it already meets."""
    found = Stepped().width_at({"name": "tt"}, "nfet", 4.0, target, 1e-7)
    assert found == pytest.approx(expected, abs=optimise.GRID / 10)


def test_width_at_past_the_widest_table_fails():
    with pytest.raises(optimise.OptimiseError, match="gm/ID stays under 100 /V at 1e-07 A up to W = 5 um"):
        Stepped().width_at({"name": "tt"}, "nfet", 4.0, 100.0, 1e-7)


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


def test_ngspice_takes_a_finger_on_an_edge_with_the_lower_bin(tmp_path):
    """The rule that the tables follow, measured at ss_cold, where the step in gds at 1 um is 9 % (0.1 % at
    tt): up to 0.5 nm above the edge the nfet is computed with the lower bin's parameters, and 1 nm above it
    with the upper bin's."""
    swept = gmid.sweep(tmp_path, widths={"nfet": [0.995, 1.0, 1.0005, 1.001]}, lengths=(2.0,), only=["ss_cold"])

    def gds(width):
        row = min(swept[("nfet", width)], key=lambda each: abs(math.log(max(each["id_a_um"], 1e-30) / 1e-7)))
        return row["gds_s_um"] / row["id_a_um"]

    assert gds(1.0005) == pytest.approx(gds(1.0), rel=2e-3)
    assert gds(1.0) == pytest.approx(gds(0.995), rel=0.02)
    assert gds(1.001) / gds(1.0) - 1 > 0.04

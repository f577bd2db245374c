import json
import pathlib

import pytest

from dolcap import capdac, kit, layoutcheck, sar, weightbench
from dolcap.unitcell import GRID_UM, UnitCell

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "sar_core" / "sizing.json"
GDS = ROOT / "build" / "gds" / "sar_dac.gds"
NETLIST = ROOT / "build" / "netlists" / "sar_dac.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sar_core.spice"
W = 4.185
SPEC = {**sar.SPECIFICATION, "samples": 200}


@pytest.fixture(scope="module")
def facts():
    return kit.load()


@pytest.fixture(scope="module")
def design(facts):
    law = capdac.combined_law(facts)
    cell = UnitCell.from_rules(W, facts.rules)
    dac = capdac.make_dac(law, cell, facts.m4_m3_overlap.value)
    return law, cell, dac, sar.bridge_slope(law, cell, facts.m4_m3_overlap.value)


def made_up(cu, p):
    """An ideal array drawn with the bridge equal to the unit and p units of Cp_Y."""
    bits = {name: {"capacitance_ff": count * cu, "units": count}
            for name, count in zip(capdac.NAMES, capdac.BITS * 2)}
    return {"drawn": {"unit": {"w_um": W, "l_um": W}, "bridge": {"w_um": W, "l_um": W}}, "bits": bits,
            "c_xy_ff": cu, "cp_x_ff": 0.0, "cp_y_ff": p * cu, "sub_sum_ff": 63 * cu}


def test_no_parasitic_keeps_the_unit(design):
    _, _, dac, slope = design
    exact, target = sar.trimmed_width(made_up(dac.unit_ff, 0.0), slope)
    assert target == pytest.approx(dac.unit_ff)
    assert exact == pytest.approx(W)


def test_bridge_grows_by_cp_y_over_63(design):
    law, cell, dac, slope = design
    exact, target = sar.trimmed_width(made_up(dac.unit_ff, 0.3), slope)
    assert target == pytest.approx(dac.unit_ff * (1 + 0.3 / 63))

    # the bridge's own capacitance at that width, by the kit's law and Magic's overlap of the wider plate
    x0, y0, x1, y1 = cell.plate
    grown = exact - W
    capacitance = law.area_ff_um2 * (exact + law.edge_um) * (W + law.edge_um) + \
        84.03e-3 * (x1 - x0 + grown) * (y1 - y0)
    assert abs(capacitance - target) < slope * GRID_UM
    # by hand: 0.3 / 63 of 39.38 fF is 0.19 fF, at 9.07 fF/um that is 0.021 um, four grid steps
    assert round((exact - W) / GRID_UM) == 4


@pytest.mark.parametrize("p", [0.3, 1.0])
def test_untrimmed_main_carry_by_hand(design, p):
    _, _, dac, _ = design
    figures = made_up(dac.unit_ff, p)
    predicted = sar.predict_extracted(dac, figures, SPEC, figures["c_xy_ff"])
    assert predicted["main_carry_dnl_lsb"] == pytest.approx(63 * p / (64 + p), abs=0.02)


def test_trimmed_main_carry_is_small(design):
    _, _, dac, slope = design
    figures = made_up(dac.unit_ff, 0.3)
    exact, _ = sar.trimmed_width(figures, slope)
    width = sar.snap(exact)
    predicted = sar.predict_extracted(dac, figures, SPEC, figures["c_xy_ff"] + slope * (width - W))
    assert abs(predicted["main_carry_dnl_lsb"]) < 0.05


@pytest.mark.parametrize("carries", [{"D11": 0.12, "D6": -0.31}, {"D6": -0.31, "D11": 0.12}])
def test_worst_main_carry_either_order(carries):
    assert capdac.worst_dnl(carries) == ("D6", -0.31)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        capdac.worst_dnl({})


def widths(start, moves):
    width = [start]

    def size_pass():
        return width[0]

    def rebuild():
        width[0] = round(width[0] + moves.pop(0), 4)
    return size_pass, rebuild


def test_loop_settles():
    size_pass, rebuild = widths(4.185, [0.025, 0.005, 0.0])
    assert sar.settle(size_pass, rebuild) == [4.185, 4.21, 4.215]


def test_loop_that_swings_stops():
    size_pass, rebuild = widths(4.185, [0.025, -0.02, 0.02])
    with pytest.raises(sar.SizingError, match="bridge trim does not settle: widths 4.185, 4.210, 4.190 um"):
        sar.settle(size_pass, rebuild)


def test_views_draw_the_sized_bridge():
    for path in (GDS, NETLIST):
        if not path.exists():
            pytest.fail(f"{path}: missing; run `make views` first")
    bridge = json.loads(SIZING.read_text())["bridge"]
    expected = (bridge["w_um"], bridge["l_um"])
    assert bridge["trim_steps"] > 0
    views = {"gds": layoutcheck.bridge_size(GDS), "netlist": layoutcheck.netlist_size(NETLIST)}
    layoutcheck.check_bridge(expected, views)


@pytest.mark.parametrize("step", [GRID_UM, -GRID_UM])
def test_bridge_one_step_off_fails(step):
    with pytest.raises(layoutcheck.LayoutError, match="bridge width 4.2"):
        layoutcheck.check_bridge((4.21, 4.185), {"gds": (4.21 + step, 4.185)})


def test_bridge_within_a_nanometre_passes():
    layoutcheck.check_bridge((4.21, 4.185), {"gds": (4.2105, 4.1845)})


def test_sub_dac_weight_at_nominal(tmp_path, facts):
    """The weight bench on the extracted sar_core without mismatch against the sizing's trimmed sub-DAC weight."""
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED}: missing; run `make views extract` first")
    combined = pathlib.Path(facts.pdk_root) / facts.kit / "libs.tech" / "combined"
    lines, start, stop = kit.spice_section(str(combined / "sky130.lib.spice"), "tt")
    header = ["* tt without mismatch"]
    for line in lines[start + 1:stop]:
        header.append(f".include {combined / line.split()[1]}" if line.startswith(".include ") else line)
    (tmp_path / "header.spice").write_text("\n".join(header + [".temp 27", f".param vdd={sar.SPECIFICATION['vref_v']}",
                                                                 ""]))

    weight, _ = weightbench.simulate(tmp_path / "header.spice", EXTRACTED, tmp_path, template=weightbench.CORE_DECK)
    simulated = weightbench.figures(weight)["sub_dac_weight"]
    predicted = json.loads(SIZING.read_text())["predicted_extracted"]["trimmed"]["sub_dac_weight"]

    # the sub-DAC spans 63 of its units, so its error at the main carry is 63 units times the
    # relative error, in LSB of the main unit's sixty-fourth
    error_lsb = 63 * abs(simulated / predicted - 1)
    assert error_lsb < 0.05
    assert abs(simulated / predicted - 1) < 0.02


def test_unit_grows_when_the_trimmed_yield_misses(facts, design):
    law, _, dac, _ = design
    figures = made_up(dac.unit_ff, 0.3)
    strict = {**SPEC, "samples": 100, "yield_target": 1.0}
    w, bridge, predicted = sar.trim(law, facts, W, figures, strict)
    assert w > W
    assert predicted["trimmed"]["dnl_yield"] >= 1.0
    assert bridge["l_um"] == w
    smaller = sar.trim(law, facts, W, figures, {**strict, "yield_target": 0.5})[0]
    assert smaller == W

import math
import pathlib

import numpy as np
import pytest

from dolcap import capdac, extracted, kit, noisebench
from dolcap.weightbench import BenchError

ROOT = pathlib.Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "sar_dac.spice"
LAW = capdac.Law("test", 2.0, 0.0, 0.0)
PORTS = "X Y D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VSS"

# 50 fF units, a 10 fF bridge, and wiring of 2 fF at X, 3 fF at Y and 0.5 fF between them
NETWORK = f"""* sar_dac, extracted by Magic
.subckt sar_dac {PORTS}
X0 X D11 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 Y D5 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 Y X sky130_fd_pr__cap_mim_m3_1 l=2 w=2.5
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 VSS X 2e-15
Cw1 Y VSS 3f
Cw2 X Y 0.5e-15
Cw3 D10 D11 1e-15
.ends sar_dac
"""


def written(tmp_path, text):
    path = tmp_path / "sar_dac.spice"
    path.write_text(text)
    return path


def printout(band=39.897e-6, wide=39.899e-6, skip=None, values=None):
    lines = ["Circuit: * sar_dac kt/c noise at x, sampling path through a poly resistor",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in (("total_band", band), ("total_wide", wide)):
        if name != skip:
            lines.append(f"{name} = {value:.12e}")
    for name, value in (values or {}).items():
        lines.append(f"{noisebench.probe(name)} = {value:.12e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("capacitance, expected", [
    # 2000 fF from X and 1500 fF from Y to ground, 100 fF between them:
    # [C^-1]_XX = 1600 / (2100 * 1600 - 100^2) = 1 / 2093.75 fF
    ([[2100.0, -100.0], [-100.0, 1600.0]], 44.4886),
    # 100 fF from each node to ground and between them: [C^-1]_XX = 200 / (200^2 - 100^2) = 1 / 150 fF,
    # 15 % above the grounded-Y figure of 1 / 200 fF
    ([[200.0, -100.0], [-100.0, 200.0]], 166.213),
])
def test_ktc_against_the_hand_solved_inverse(capacitance, expected):
    assert noisebench.ktc(capacitance, 27) == pytest.approx(expected, rel=0.01)


def test_plain_ktc_grounds_y():
    capacitance = np.array([[200.0, -100.0], [-100.0, 200.0]])
    assert noisebench.plain_ktc(capacitance, 27) == pytest.approx(143.945, rel=0.01)


def test_ktc_ignores_the_sign_of_the_coupling():
    negative = np.array([[2100.0, -100.0], [-100.0, 1600.0]])
    positive = np.array([[2100.0, 100.0], [100.0, 1600.0]])
    assert noisebench.ktc(positive, 27) == pytest.approx(noisebench.ktc(negative, 27))


def test_ktc_scales_with_temperature():
    capacitance = np.array([[2600.0, -40.0], [-40.0, 2580.0]])
    ratio = noisebench.ktc(capacitance, 85) / noisebench.ktc(capacitance, -40)
    assert ratio == pytest.approx(math.sqrt(358.15 / 233.15))


def test_coupled_node_is_noisier_than_the_grounded_one():
    capacitance = np.array([[100.0, -60.0], [-60.0, 80.0]])
    assert noisebench.ktc(capacitance, 27) > noisebench.plain_ktc(capacitance, 27) * 1.2


@pytest.mark.parametrize("capacitance", [
    [[100.0, -200.0], [-200.0, 100.0]],
    [[100.0, -10.0], [-20.0, 100.0]],
    [[100.0, np.nan], [np.nan, 100.0]],
    [100.0, 100.0],
])
def test_bad_matrix_fails(capacitance):
    with pytest.raises(ValueError, match="capacitance matrix"):
        noisebench.ktc(capacitance, 27)


@pytest.mark.parametrize("capacitance", [
    [[0.0, 0.0], [0.0, 100.0]],
    [[100.0, 0.0], [0.0, 0.0]],
])
def test_all_zero_node_in_the_matrix_fails(capacitance):
    with pytest.raises(ValueError, match="not positive definite") as error:
        noisebench.ktc(capacitance, 27)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("node, lines", [
    ("X", ("X0 X D11", "X2 Y X", "Cw0 VSS X", "Cw2 X Y")),
    ("Y", ("X1 Y D5", "X2 Y X", "Cw1 Y VSS", "Cw2 X Y")),
])
def test_node_without_capacitance_fails(tmp_path, node, lines):
    text = "".join(line + "\n" for line in NETWORK.splitlines() if not line.startswith(lines))
    with pytest.raises(extracted.ExtractionError, match=f"no capacitance on node {node}$") as error:
        noisebench.netlist_matrix(written(tmp_path, text), LAW)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("temp_c", [-273.15, -273.16, -300.0])
def test_temperature_below_absolute_zero_fails(temp_c):
    with pytest.raises(ValueError, match="below absolute zero") as error:
        noisebench.ktc([[100.0, -10.0], [-10.0, 100.0]], temp_c)
    assert "\n" not in str(error.value)


def test_matrix_of_a_netlist(tmp_path):
    capacitance = noisebench.netlist_matrix(written(tmp_path, NETWORK), LAW)
    assert capacitance == pytest.approx(np.array([[62.5, -10.5], [-10.5, 63.5]]))
    expected = math.sqrt(capdac.BOLTZMANN * 358.15 * 63.5 / (62.5 * 63.5 - 10.5 ** 2) * 1e15) * 1e6
    assert noisebench.ktc(capacitance, 85) == pytest.approx(expected, rel=0.01)
    assert noisebench.ktc(capacitance, 85) == pytest.approx(285.267, rel=0.01)


def test_matrix_takes_the_sample_values(tmp_path):
    values = {"X0": 60.0, "X1": 40.0, "X2": 12.0, "X3": 1.0}
    capacitance = noisebench.netlist_matrix(written(tmp_path, NETWORK), LAW, values)
    assert capacitance == pytest.approx(np.array([[74.5, -12.5], [-12.5, 55.5]]))


def test_matrix_of_the_parasitics_agrees(tmp_path):
    bits = [f"X{index} {'X' if index < 6 else 'Y'} {bit} sky130_fd_pr__cap_mim_m3_1 l={index + 2} w=3"
            for index, bit in enumerate(capdac.NAMES)]
    text = "\n".join([f".subckt sar_dac {PORTS}", *bits, "X12 Y X sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                      "Cw0 X VSS 7f", "Cw1 Y D9 4f", "Cw2 X Y 1f", "Cw3 X D2 0.3f", ".ends sar_dac", ""])
    extraction = extracted.Extraction(written(tmp_path, text), LAW)
    figures = extracted.parasitics(extraction)
    assert noisebench.parasitics_matrix(figures) == pytest.approx(noisebench.matrix(extraction))


def test_parasitics_without_a_figure_fails():
    with pytest.raises(ValueError, match="cp_y_ff"):
        noisebench.parasitics_matrix({"bits": {bit: {"capacitance_ff": 1.0} for bit in capdac.NAMES},
                                      "c_xy_ff": 1.0, "cp_x_ff": 1.0})


@pytest.mark.parametrize("change, says", [
    (("Cw1 Y VSS 3f", "Cw1 Y VSS 3x-15"), "line 8: not read"),
    (("Cw1 Y VSS 3f", "Cw1 Y VSS"), "line 8: not read"),
    ((" X ", " Q "), "no node X"),
    ((" Y ", " Q "), "no node Y"),
])
def test_garbled_extraction_fails(tmp_path, change, says):
    path = written(tmp_path, NETWORK.replace(*change))
    with pytest.raises(extracted.ExtractionError) as error:
        noisebench.netlist_matrix(path, LAW)
    message = str(error.value)
    assert message.startswith(str(path)) and says in message and "\n" not in message


def test_missing_extraction_fails(tmp_path):
    path = tmp_path / "sar_dac.spice"
    with pytest.raises(extracted.ExtractionError, match=f"^{path}: file not found$"):
        noisebench.netlist_matrix(path, LAW)


def test_parse_reads_both_integrals_and_the_mim_values():
    (band, wide), temp_c, values = noisebench.parse(printout(values={"X7": 37.58e-15}), ["X7"])
    assert band == pytest.approx(39.897) and wide == pytest.approx(39.899)
    assert temp_c == 27.0
    assert values == {"X7": pytest.approx(37.58)}


@pytest.mark.parametrize("skip", ["total_band", "total_wide"])
def test_missing_onoise_total_fails(skip):
    with pytest.raises(BenchError, match=f"no onoise_total for {skip}"):
        noisebench.parse(printout(skip=skip))


@pytest.mark.parametrize("line", [
    "Error: onoise_total: no such vector",
    "Warning from checkvalid: vector total_band is not available or has zero length.",
    "noise simulation(s) aborted",
])
def test_ngspice_error_fails(line):
    with pytest.raises(BenchError, match="ngspice"):
        noisebench.parse(printout() + line + "\n")


def test_nan_noise_fails():
    with pytest.raises(BenchError, match="total_band"):
        noisebench.parse(printout().replace("total_band = 3.989700000000e-05", "total_band = nan"))


@pytest.mark.parametrize("temperatures", [(), ("27.000000", "85.000000")])
def test_not_one_analysis_temperature_fails(temperatures):
    lines = [line for line in printout().splitlines() if not line.startswith("Doing analysis")]
    lines += [f"Doing analysis at TEMP = {temp} and TNOM = 27.000000" for temp in temperatures]
    with pytest.raises(BenchError, match="no single analysis temperature") as error:
        noisebench.parse("\n".join(lines) + "\n")
    assert "\n" not in str(error.value)


def test_missing_mim_value_fails():
    with pytest.raises(BenchError, match="no capacitance for X8"):
        noisebench.parse(printout(values={"X7": 37.58e-15}), ["X7", "X8"])


@pytest.mark.parametrize("simulated, predicted, expected", [
    (110.01, 100.0, 10.01), (89.99, 100.0, 10.01), (109.99, 100.0, 9.99), (90.01, 100.0, 9.99),
    (90.0, 120.0, 25.0), (150.0, 120.0, 25.0),
])
def test_error_by_hand(simulated, predicted, expected):
    assert noisebench.error_pct(simulated, predicted) == pytest.approx(expected)


@pytest.mark.parametrize("predicted", [0.0, -40.0, float("nan")])
def test_non_positive_prediction_fails(predicted):
    with pytest.raises(ValueError, match="must be positive") as error:
        noisebench.error_pct(40.0, predicted)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("band, wide", [(40.0, 40.1), (40.1, 40.0)])
def test_spread_past_the_limit_fails_both_ways(band, wide):
    with pytest.raises(BenchError, match="not converged"):
        noisebench.converged(band, wide)


@pytest.mark.parametrize("band, wide", [(39.99, 40.0), (40.01, 40.0)])
def test_converged_takes_the_wide_integral(band, wide):
    simulated, spread = noisebench.converged(band, wide)
    assert simulated == wide and spread == pytest.approx(0.025)


def test_figures_of_the_bench():
    capacitance = np.array([[2600.0, -40.0], [-40.0, 2580.0]])
    tool = noisebench.ktc(capacitance, 27)
    values = noisebench.figures(capacitance, 27, tool * 1.105)
    assert values["ktc_error_pct"] == pytest.approx(10.5)
    assert values["ktc_uv"] == pytest.approx(tool) and values["c_xy_ff"] == 40.0
    assert noisebench.report(values).splitlines()[0] == f"ktc_uv = {tool:.9g}"


def test_deck_takes_both_includes_and_the_probes():
    text = noisebench.deck_text("/run/header.spice", "/run/cells.spice", [noisebench.probe("X7")], noisebench.DECK)
    assert text.splitlines()[0].startswith("*")
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "set num_threads=1" in text and "print @c.xdac.x7.c1[capacitance]" in text


def test_outside_signoff_fails():
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        noisebench.run_from_environment({})


def test_garbled_temperature_fails():
    environment = {name: "x" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        noisebench.run_from_environment({**environment, "SIGNOFF_TEMP": "hot"})


@pytest.mark.parametrize("temp_c, fails", [
    ("27.02", True), ("26.98", True), ("27.009", False), ("26.991", False),
])
def test_signoff_temperature_against_the_analysis(tmp_path, monkeypatch, temp_c, fails):
    netlist = written(tmp_path, NETWORK)
    values = {name: 50e-15 for name in ("X0", "X1", "X2", "X3")}
    monkeypatch.setattr(noisebench, "simulate", lambda header, path, folder, instances:
                        noisebench.parse(printout(values=values), instances))
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": temp_c}
    if fails:
        with pytest.raises(BenchError, match=f"ngspice ran at 27.0 C, \\$SIGNOFF_TEMP is {temp_c} C$") as error:
            noisebench.run_from_environment(environment)
        assert "\n" not in str(error.value)
    else:
        assert "ktc_error_pct = " in noisebench.run_from_environment(environment)


def typical_header(path, combined, temp_c):
    lines, start, stop = kit.spice_section(str(combined / "sky130.lib.spice"), "tt")
    text = ["* tt"]
    for line in lines[start + 1:stop]:
        if line.startswith(".include "):
            line = f".include {combined / line.split()[1]}"
        text.append(line)
    path.write_text("\n".join(text + [f".temp {temp_c}", ".param vdd=3.3", ""]))


def test_bench_on_the_extracted_dac(tmp_path):
    """Runs ngspice: the bench at tt on signoff's extraction."""
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED}: missing; run `make views extract`")
    facts = kit.load()
    combined = pathlib.Path(facts.pdk_root) / facts.kit / "libs.tech" / "combined"
    typical_header(tmp_path / "header.spice", combined, 27)
    environment = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(EXTRACTED),
                   "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_TEMP": "27"}
    values = dict(line.split(" = ") for line in noisebench.run_from_environment(environment).splitlines())
    assert float(values["ktc_error_pct"]) < 1
    assert float(values["ktc_uv"]) == pytest.approx(float(values["ktc_nominal_uv"]), rel=1e-6)

    with pytest.raises(BenchError, match="ngspice ran at 27.0 C"):
        noisebench.run_from_environment({**environment, "SIGNOFF_TEMP": "85"})

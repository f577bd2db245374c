import math
import os
import pathlib
import re

import numpy as np

from dolcap import capdac, extracted, kit
from dolcap.weightbench import NUMBER, BenchError, deck_text, run_deck

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "sar_core" / "noise.sp"
NODES = ("X", "Y")
INSTANCE = "xdac"
SPREAD_PCT = 0.1
FAILED = re.compile(r"^\s*(error|fatal)\b|error:|aborted|warning from checkvalid|not available", re.IGNORECASE)


def matrix(extraction, nodes=NODES):
    """Capacitance matrix of the two free nodes in fF, every other net taken as AC ground.

    The diagonal holds each node's total capacitance, the off-diagonal minus the coupling
    between the nodes (bridge MIM and wiring).
    """
    nets = set(extraction.ports) | {net for pair in extraction.mim for net in pair}
    for node in nodes:
        if node not in nets:
            raise extracted.ExtractionError(f"{extraction.path}: no node {node}")

    first, second = nodes
    total = dict.fromkeys(nodes, 0.0)
    coupling = 0.0
    pairs = list(extraction.mim.items()) + list(extraction.wiring.items())
    for (top, bottom), capacitance in pairs:
        if top == bottom:
            continue
        if {top, bottom} == set(nodes):
            coupling += capacitance
        for node in nodes:
            if node in (top, bottom):
                total[node] += capacitance

    for node in nodes:
        if total[node] <= 0:
            raise extracted.ExtractionError(f"{extraction.path}: no capacitance on node {node}")
    return np.array([[total[first], -coupling], [-coupling, total[second]]])


def netlist_matrix(path, law=None, values=None):
    """Matrix of X and Y from an extracted sar_dac netlist.

    path is the flat extraction, law the MIM law (default the kit's nominal one) and values,
    where given, the capacitance in fF of every MIM instance by name (a corner or sample).
    """
    law = law or capdac.combined_law(kit.load())
    return matrix(extracted.Extraction(path, law, values))


def parasitics_matrix(figures, main=extracted.MAIN, sub=extracted.SUB):
    """Matrix of X and Y from the plate figures of extracted.parasitics or a parasitics.json."""
    try:
        bits = {bit: figures["bits"][bit]["capacitance_ff"] for bit in main + sub}
        coupling, cp_x, cp_y = figures["c_xy_ff"], figures["cp_x_ff"], figures["cp_y_ff"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"parasitics: no {error}") from None
    c_xx = sum(bits[bit] for bit in main) + coupling + cp_x
    c_yy = sum(bits[bit] for bit in sub) + coupling + cp_y
    return np.array([[c_xx, -coupling], [-coupling, c_yy]])


def checked(capacitance):
    capacitance = np.asarray(capacitance, float)
    if capacitance.shape != (2, 2) or not np.all(np.isfinite(capacitance)):
        raise ValueError(f"capacitance matrix {capacitance.tolist()}: need a finite 2x2 matrix in fF")
    if capacitance[0, 1] != capacitance[1, 0]:
        raise ValueError(f"capacitance matrix {capacitance.tolist()}: not symmetric")
    if capacitance[0, 0] <= 0 or np.linalg.det(capacitance) <= 0:
        raise ValueError(f"capacitance matrix {capacitance.tolist()}: not positive definite")
    return capacitance


def kelvin(temp_c):
    temperature = float(temp_c) + 273.15
    if not temperature > 0:
        raise ValueError(f"temperature {temp_c} C: below absolute zero")
    return temperature


def ktc(capacitance, temp_c):
    """RMS kT/C noise of the first node in uV: sqrt(k T [C^-1]_XX), C the 2x2 matrix in fF, temp_c in C."""
    capacitance = checked(capacitance)
    inverse = np.linalg.inv(capacitance)[0, 0] * 1e15
    return math.sqrt(capdac.BOLTZMANN * kelvin(temp_c) * inverse) * 1e6


def plain_ktc(capacitance, temp_c):
    """sqrt(k T / C_XX) in uV, C_XX the total at X with Y held at ground."""
    capacitance = checked(capacitance)
    return math.sqrt(capdac.BOLTZMANN * kelvin(temp_c) / (capacitance[0, 0] * 1e-15)) * 1e6


def error_pct(simulated, predicted):
    if not predicted > 0:
        raise ValueError(f"predicted noise {predicted} uV: must be positive")
    return 100 * abs(simulated - predicted) / predicted


def probe(name):
    return f"@c.{INSTANCE}.{name.lower()}.c1[capacitance]"


def parse(text, instances=(), source="ngspice output"):
    """Both integrated noise figures in uV, the analysis temperature and each probed MIM in fF."""
    for line in text.splitlines():
        if FAILED.search(line):
            raise BenchError(f"{source}: ngspice: {line.strip()}")
    printed = {}
    for name, value in re.findall(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE):
        printed[name.lower()] = float(value)

    totals = []
    for name in ("total_band", "total_wide"):
        value = printed.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{source}: no onoise_total for {name}")
        totals.append(value * 1e6)

    temperatures = set(re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text))
    if len(temperatures) != 1:
        raise BenchError(f"{source}: no single analysis temperature")

    values = {}
    for name in instances:
        value = printed.get(probe(name))
        if value is None or not math.isfinite(value):
            raise BenchError(f"{source}: no capacitance for {name}")
        values[name] = value * 1e15
    return totals, float(temperatures.pop()), values


def converged(band, wide):
    """The wide integral, once it agrees with the band one within SPREAD_PCT."""
    spread = 100 * abs(wide - band) / wide
    if spread > SPREAD_PCT:
        raise BenchError(f"noise integral {band:.6g} uV over 1 Hz..1 THz against {wide:.6g} uV over "
                         f"0.1 Hz..10 THz: {spread:.3g} % apart, not converged")
    return wide, spread


def simulate(header, netlist, folder, instances):
    output, log = run_deck(folder, "noise", deck_text(header, netlist, [probe(name) for name in instances], DECK))
    return parse(output, instances, str(log))


def figures(capacitance, temp_c, simulated, spread=0.0, nominal=None):
    """Figures of the bench, noise in uV; nominal is the matrix under the kit's nominal law."""
    capacitance = checked(capacitance)
    predicted = ktc(capacitance, temp_c)
    result = {
        "ktc_uv": predicted,
        "plain_ktc_uv": plain_ktc(capacitance, temp_c),
        "sim_uv": simulated,
        "ktc_error_pct": error_pct(simulated, predicted),
        "integration_spread_pct": spread,
        "c_xx_ff": capacitance[0, 0],
        "c_yy_ff": capacitance[1, 1],
        "c_xy_ff": -capacitance[0, 1],
    }
    if nominal is not None:
        result["ktc_nominal_uv"] = ktc(nominal, temp_c)
    return result


def report(values):
    return "\n".join(f"{name} = {value:.9g}" for name, value in values.items())


def run_from_environment(environment=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"${missing[0]}: not set (the bench runs under signoff)")
    try:
        temp_c = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"$SIGNOFF_TEMP: '{environment['SIGNOFF_TEMP']}' is not a number") from None

    netlist = environment["SIGNOFF_NETLIST"]
    extraction = extracted.Extraction(netlist, capdac.combined_law(kit.load()))
    nominal = matrix(extraction)
    instances = [name for name, *_ in extraction.instances]
    (band, wide), analysis_c, values = simulate(environment["SIGNOFF_HEADER"], netlist,
                                                environment["SIGNOFF_DIR"], instances)
    if abs(analysis_c - temp_c) > 0.01:
        raise BenchError(f"{environment['SIGNOFF_HEADER']}: ngspice ran at {analysis_c} C, "
                         f"$SIGNOFF_TEMP is {temp_c} C")

    # the corner and the sample move every MIM, so the figure uses the values ngspice printed
    extraction.use_values(values)
    simulated, spread = converged(band, wide)
    return report(figures(matrix(extraction), temp_c, simulated, spread, nominal))

import math
import os
import pathlib
import re
import subprocess

import numpy as np

from dolcap import cells, extracted, noisebench

CELL = "sar_switches"
CORE = "sar_core"
BITS = [f"D{index}" for index in range(11, -1, -1)]
CONTROLS = [f"B{index}" for index in range(11, -1, -1)]
PORTS = ["X", "Y", *BITS, "XC", "VIN", "VCM", "VREFP", "VREFN", "SAMP", "RST", "CONV", *CONTROLS, "VDD", "VSS"]
MODELS = cells.MODELS

# device groups: the sizing chooses (w, l) per group, in um
GROUPS = ("driver_n", "driver_p", "inverter_n", "inverter_p", "input_n", "input_p",
          "purge_x_n", "purge_x_p", "purge_y_n", "isolation_n", "isolation_p")

# each control that a transmission gate needs in both senses gets a local inverter
COMPLEMENTS = {"SAMP": "SAMPB", "RST": "RSTB", "CONV": "CONVB"}

# starting sizes before the sizing has run
START = {
    "driver_n": {"w": 0.42, "l": 0.5}, "driver_p": {"w": 0.84, "l": 0.5},
    "inverter_n": {"w": 0.42, "l": 0.5}, "inverter_p": {"w": 0.84, "l": 0.5},
    "input_n": {"w": 0.42, "l": 2.5}, "input_p": {"w": 0.42, "l": 2.0},
    "purge_x_n": {"w": 0.42, "l": 4.0}, "purge_x_p": {"w": 0.42, "l": 4.0},
    "purge_y_n": {"w": 0.42, "l": 4.0},
    "isolation_n": {"w": 0.42, "l": 4.0}, "isolation_p": {"w": 0.42, "l": 4.0},
}


def devices(sizes):
    """(instance, type, group, drain, gate, source, body, w, l) of every transistor; X and Y are drains."""
    parts = []

    # bit-line drivers: the control bit low puts VREFP on the bit line
    for bit, control in zip(BITS, CONTROLS):
        index = bit[1:]
        parts.append((f"MP{index}", "pfet", "driver_p", bit, control, "VREFP", "VDD"))
        parts.append((f"MN{index}", "nfet", "driver_n", bit, control, "VREFN", "VSS"))

    # local inverters for the complements
    for control, complement in COMPLEMENTS.items():
        parts.append((f"MP{complement}", "pfet", "inverter_p", complement, control, "VDD", "VDD"))
        parts.append((f"MN{complement}", "nfet", "inverter_n", complement, control, "VSS", "VSS"))

    # sampling path, purges and isolation
    parts += [
        ("MNS", "nfet", "input_n", "X", "SAMP", "VIN", "VSS"),
        ("MPS", "pfet", "input_p", "X", "SAMPB", "VIN", "VDD"),
        ("MNPX", "nfet", "purge_x_n", "X", "RST", "VCM", "VSS"),
        ("MPPX", "pfet", "purge_x_p", "X", "RSTB", "VCM", "VDD"),
        ("MNPY", "nfet", "purge_y_n", "Y", "RST", "VCM", "VSS"),
        ("MNISO", "nfet", "isolation_n", "X", "CONV", "XC", "VSS"),
        ("MPISO", "pfet", "isolation_p", "X", "CONVB", "XC", "VDD"),
    ]
    return cells.sized_parts(parts, sizes, GROUPS, "switch")


def spice(sizes, cell=CELL):
    """LVS subcircuit of the cell, in the form that xschem's lvs_netlist writes."""
    return cells.subcircuit(cell, PORTS, devices(sizes))


# timing of one 500 us conversion, in us; edges are the sequencer's rise and fall times
PERIOD_US = 500.0
EDGE_NS = 20.0
GAP_US = 0.1
PHASES = {"purge": (0.0, 5.0), "sample": (5.1, 405.0), "az1": (365.0, 385.0), "az2": (385.0, 405.0)}
BIT_CYCLES = 12
BIT_CYCLE_US = 7.5
LENGTH_GRID = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0, 8.0)
DROOP_LSB = 0.1
SETTLE_LSB = 0.1
# purge devices stop at the length where their channel leaks a tenth of the junction floor
FLOOR_SHARE = 0.1
# the pedestal search tries the shortest n length that holds and the next two, with p up to 4 um
PEDESTAL_N_STEPS = 2
PEDESTAL_P_LONGEST = 4.0


class SwitchError(ValueError):
    pass


def timing():
    conversion = PHASES["sample"][1] + GAP_US
    cycles = [(round(conversion + index * BIT_CYCLE_US, 3), round(conversion + (index + 1) * BIT_CYCLE_US, 3))
              for index in range(BIT_CYCLES)]
    last = cycles[-1][1]
    return {
        "period_us": PERIOD_US,
        "edge_ns": EDGE_NS,
        "phases_us": {**{name: list(span) for name, span in PHASES.items()},
                      "conversion": [conversion, last], "output": [last, PERIOD_US]},
        "bit_cycle_us": BIT_CYCLE_US,
        "bit_cycles_us": [list(cycle) for cycle in cycles],
        "sample_share": round((PHASES["sample"][1] - PHASES["sample"][0]) / PERIOD_US, 4),
        "hold_x_us": round(last - PHASES["sample"][1], 3),
        "hold_y_us": round(last - PHASES["purge"][1], 3),
    }


def capacitance_matrix(figures):
    """2x2 capacitance matrix of X and Y (fF) from parasitics.json figures."""
    try:
        return noisebench.parasitics_matrix(figures)
    except ValueError as error:
        raise SwitchError(str(error)) from None


def with_switches(figures):
    """The figures with what sar_switches adds to X and Y, where it has been measured.

    An extraction of sar_core holds the wiring of sar_switches already, so on its figures only the
    junctions are added, the off capacitance less the cell's own wiring on the node; on an extraction
    of sar_dac alone the whole off capacitance is.
    """
    extra = figures.get("switches")
    if not extra:
        return figures
    core = figures.get("cell") == CORE
    keys = ["off_x_ff", "off_y_ff"] + (["wiring_x_ff", "wiring_y_ff"] if core else [])
    missing = [key for key in keys if key not in extra]
    if missing:
        raise SwitchError(f"parasitics: switches: no {missing[0]}")
    held_x, held_y = (extra["wiring_x_ff"], extra["wiring_y_ff"]) if core else (0.0, 0.0)
    return {**figures, "cp_x_ff": figures["cp_x_ff"] + extra["off_x_ff"] - held_x,
            "cp_y_ff": figures["cp_y_ff"] + extra["off_y_ff"] - held_y}


def off_wiring(netlist):
    """The wiring capacitance (fF) of the extracted sar_switches on X and on Y, to every other net: the part of
    the off capacitance that an extraction of sar_core holds already."""
    try:
        capacitors = extracted.wiring_capacitors(netlist)
    except extracted.ExtractionError as error:
        raise SwitchError(str(error)) from None
    wiring = {}
    for node in ("X", "Y"):
        wiring[f"wiring_{node.lower()}_ff"] = sum(value for first, second, value in capacitors
                                                  if node in (first, second) and first != second)
        if not any(node in (first, second) for first, second, _ in capacitors):
            raise SwitchError(f"{netlist}: no wiring capacitor on {node}")
    return wiring


def inverse(matrix):
    try:
        return np.linalg.inv(noisebench.checked(matrix))
    except ValueError as error:
        raise SwitchError(str(error)) from None


def matching(rows, corner, kind, size):
    """Rows of a table at the corner for one device type and size {'w', 'l'}."""
    return [row for row in rows if row["corner"] == corner and row["type"] == kind
            and abs(row["w_um"] - size["w"]) < 1e-6 and abs(row["l_um"] - size["l"]) < 1e-6]


def lookup(rows, corner, kind, w, l, key):
    found = matching(rows, corner, kind, {"w": w, "l": l})
    if not found:
        raise SwitchError(f"leakage table: no {kind} w = {w} l = {l} at {corner}")
    return found[0][key]


def floor_pa(rows, corner, kind, w, l, gmin=True):
    """Junction current of one drain, which length does not reduce, with ngspice's default gmin or without."""
    junction = lookup(rows, corner, kind, w, l, "junction_pa")
    return junction + lookup(rows, corner, kind, w, l, "gmin_pa") if gmin else junction


def hold_currents(sizes, rows, corner, gmin=True):
    """Net current into X and into Y (pA) with the input at VREFN, mid-scale and VREFP, X and Y at VCM.

    Every off channel on X counts at VDD/2 across, in the sense that the input drives it, and the junctions
    of the n and p drains on X pull against each other. Of the purge gate's two channels only the one whose
    source is at X's rail sits at the table's bias (the nfet with X at VREFN, the pfet at VREFP); the other
    is VDD/2 past off, so the two are not added. At mid-scale the larger one stands as a bound.
    """
    def size(group):
        return sizes[group]["w"], sizes[group]["l"]

    def channel(group, kind):
        return lookup(rows, corner, kind, *size(group), "channel_pa")

    def floor(group, kind):
        return floor_pa(rows, corner, kind, *size(group), gmin)

    # drains on X (the isolation gate is on during the hold, so its source counts as well)
    junctions = (floor("input_p", "pfet") + floor("purge_x_p", "pfet") + 2 * floor("isolation_p", "pfet")
                 - floor("input_n", "nfet") - floor("purge_x_n", "nfet") - 2 * floor("isolation_n", "nfet"))
    purge_n, purge_p = channel("purge_x_n", "nfet"), channel("purge_x_p", "pfet")
    x = {
        "vrefn": junctions - channel("input_n", "nfet") - purge_n,
        "mid": junctions - max(purge_n, purge_p),
        "vrefp": junctions + channel("input_p", "pfet") + purge_p,
    }
    y = -(floor("purge_y_n", "nfet") + channel("purge_y_n", "nfet"))
    return x, y


def droop(sizes, rows, corners, figures, hold, gmin=True, scales=None):
    """Droop at X (LSB) for every corner and input; Y's charge reaches X through the inverse matrix.

    gmin counts ngspice's default gmin across each junction as leakage, an upper bound that the sizing
    holds; the benches lower gmin and are compared with the figure without it. scales holds each
    corner's MIM capacitance over the typical one.
    """
    results = []
    for corner in corners:
        inverse_ff = inverse(capacitance_matrix(figures) * (scales or {}).get(corner["name"], 1.0))
        lsb = corner["vdd"] / 4096
        x, y = hold_currents(sizes, rows, corner["name"], gmin)
        for case, current in x.items():
            charge_x = current * 1e-12 * hold["hold_x_us"] * 1e-6
            charge_y = y * 1e-12 * hold["hold_y_us"] * 1e-6
            volts = (inverse_ff[0, 0] * charge_x + inverse_ff[0, 1] * charge_y) * 1e15
            results.append({"corner": corner["name"], "input": case, "x_pa": current, "y_pa": y,
                            "droop_lsb": float(abs(volts) / lsb)})
    return results


def worst(results, key):
    if not results:
        raise SwitchError(f"no results to pick the worst {key} from")
    return max(results, key=lambda entry: entry[key])


def floor_length(rows, corner, kind, w):
    """Shortest length whose channel leaks at most FLOOR_SHARE of the drain's junction floor."""
    for l in LENGTH_GRID:
        if lookup(rows, corner, kind, w, l, "channel_pa") <= FLOOR_SHARE * floor_pa(rows, corner, kind, w, l):
            return l
    raise SwitchError(f"{kind} w = {w}: no length up to {LENGTH_GRID[-1]} um leaks under the junction floor at {corner}")


def choose(rows, corners, figures, hold, search=None, hot="ff_hot", width=0.42, scales=None):
    """Sizes of every group: minimum drivers and inverters, long purges, the shortest input gate that holds."""
    search = search or pedestal_search
    sizes = {group: dict(START[group]) for group in GROUPS}
    for group in ("driver_n", "driver_p", "inverter_n"):
        sizes[group] = {"w": width, "l": LENGTH_GRID[0]}
    for group, kind in (("purge_x_n", "nfet"), ("purge_x_p", "pfet"), ("purge_y_n", "nfet")):
        sizes[group] = {"w": width, "l": floor_length(rows, hot, kind, width)}

    # the isolation gate is on through the hold, and the charge of a long channel closing onto X at
    # the start of conversion bends the transfer (0.8 LSB at l = 4 um), so it stays at the minimum
    for group in ("isolation_n", "isolation_p"):
        sizes[group] = {"w": width, "l": LENGTH_GRID[0]}

    # the input gate: every pair of lengths that holds the droop, then the least pedestal residual
    held = []
    for n_length in LENGTH_GRID:
        for p_length in LENGTH_GRID:
            trial = {**sizes, "input_n": {"w": width, "l": n_length}, "input_p": {"w": width, "l": p_length}}
            if worst(droop(trial, rows, corners, figures, hold, scales=scales), "droop_lsb")["droop_lsb"] <= DROOP_LSB:
                held.append((n_length, p_length))
    if not held:
        raise SwitchError(f"input gate: no lengths up to {LENGTH_GRID[-1]} um hold {DROOP_LSB} LSB")
    shortest_n = min(n for n, _ in held)
    candidates = [(n, p) for n, p in held if n <= LENGTH_GRID[LENGTH_GRID.index(shortest_n) + PEDESTAL_N_STEPS]
                  and p <= PEDESTAL_P_LONGEST]
    residuals = search(corners, sizes, candidates, float(capacitance_matrix(figures)[0, 0]), scales=scales)
    best = min(candidates, key=lambda pair: (max(residuals[pair].values()), pair[0] + pair[1]))
    sizes["input_n"] = {"w": width, "l": best[0]}
    sizes["input_p"] = {"w": width, "l": best[1]}
    return sizes, {"held": held, "residuals": residuals, "chosen": best}


def gate_resistance(rows, corner, sizes, n_group, p_group):
    """Worst on-resistance over the pass voltages of a transmission gate (ohm) and where it is."""
    def curve(group, kind):
        return {row["pass_v"]: row["ron_ohm"] for row in matching(rows, corner, kind, sizes[group])}

    n, p = curve(n_group, "nfet"), curve(p_group, "pfet")
    if not n or set(n) != set(p):
        raise SwitchError(f"on-resistance table: no matching {n_group} and {p_group} rows at {corner}")
    ohms = {volts: 1 / (1 / n[volts] + 1 / p[volts]) for volts in n}
    volts = max(ohms, key=ohms.get)
    return ohms[volts], volts


def on_resistance(rows, corner, kind, size, volts):
    for row in matching(rows, corner, kind, size):
        if abs(row["pass_v"] - volts) < 1e-6:
            return row["ron_ohm"]
    raise SwitchError(f"on-resistance table: no {kind} w = {size['w']} l = {size['l']} at {volts} V, {corner}")


def settling(sizes, rows, figures, hold, corner, scale=1.0):
    """Predicted settling at the corner: bit lines at half a bit cycle, X at the end of sampling."""
    lsb = corner["vdd"] / 4096
    matrix = capacitance_matrix(figures) * scale
    total_x = matrix[0, 0]
    results = {}

    # bit lines: the driver's on-resistance into the bit's own capacitance, the step at X as its share
    half = hold["bit_cycle_us"] / 2 * 1e-6
    for bit in ("D11", "D5"):
        load = figures["bits"][bit]["capacitance_ff"] * scale * 1e-15
        ohms = max(on_resistance(rows, corner["name"], "nfet", sizes["driver_n"], 0.0),
                   on_resistance(rows, corner["name"], "pfet", sizes["driver_p"], corner["vdd"]))
        tau = ohms * load
        step = float(corner["vdd"] * figures["bits"][bit]["capacitance_ff"] / total_x)
        results[bit] = {"ron_ohm": ohms, "tau_ns": tau * 1e9, "step_lsb": step / lsb,
                        "error_lsb": step / lsb * math.exp(-half / tau),
                        "time_constants": half / tau, "needed": math.log(step / lsb / SETTLE_LSB)}

    # input gate into the whole of X
    ohms, volts = gate_resistance(rows, corner["name"], sizes, "input_n", "input_p")
    tau = float(ohms * total_x * 1e-15)
    span = (hold["phases_us"]["sample"][1] - hold["phases_us"]["sample"][0]) * 1e-6
    results["input"] = {"ron_ohm": ohms, "at_v": volts, "tau_ns": tau * 1e9,
                        "needed": math.log(corner["vdd"] / lsb / SETTLE_LSB), "time_constants": span / tau,
                        "error_lsb": corner["vdd"] / lsb * math.exp(-span / tau)}
    return results


# pedestal search: every candidate input gate on a lumped X, all in one run per corner
PEDESTAL_INPUTS = 9
PEDESTAL_OPEN_US = 2.0
PEDESTAL_READ_US = 6.0


def fit_residual(inputs, outputs):
    """Largest distance from the least-squares line through (input, output), with its slope and mid value."""
    count = len(inputs)
    if count < 3 or count != len(outputs):
        raise SwitchError(f"pedestal fit: {count} inputs and {len(outputs)} outputs")
    mean_x = sum(inputs) / count
    mean_y = sum(outputs) / count
    spread = sum((value - mean_x) ** 2 for value in inputs)
    if not spread > 0:
        raise SwitchError("pedestal fit: every input is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, outputs)) / spread
    residual = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in zip(inputs, outputs))
    return residual, slope, mean_y - mean_x


def pedestal_deck(corner, sizes, candidates, c_x_ff, pdk_root):
    """One run of every candidate gate at the corner, each into c_x_ff at each of the inputs."""
    vdd = corner["vdd"]
    library = f"{pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"* input gate pedestal candidates at {corner['name']}", f".lib {library} {corner['process']}",
             f".temp {corner['temp']:g}", f"vdd vdd 0 {vdd:g}",
             f"vsamp samp 0 pwl(0 {vdd:g} {PEDESTAL_OPEN_US:g}u {vdd:g} {PEDESTAL_OPEN_US + EDGE_NS / 1000:g}u 0)"]
    inputs = [vdd * index / (PEDESTAL_INPUTS - 1) for index in range(PEDESTAL_INPUTS)]
    lines += [f"vin{index} in{index} 0 {value:g}" for index, value in enumerate(inputs)]
    n_inv, p_inv = sizes["inverter_n"], sizes["inverter_p"]
    probes = []
    for number, (n_length, p_length) in enumerate(candidates):
        for index in range(PEDESTAL_INPUTS):
            tag = f"{number}_{index}"
            lines += [
                f"xpi{tag} sb{tag} samp vdd vdd {MODELS['pfet']} L={p_inv['l']:g} W={p_inv['w']:g} nf=1",
                f"xni{tag} sb{tag} samp 0 0 {MODELS['nfet']} L={n_inv['l']:g} W={n_inv['w']:g} nf=1",
                f"xns{tag} x{tag} samp in{index} 0 {MODELS['nfet']} L={n_length:g} W={sizes['input_n']['w']:g} nf=1",
                f"xps{tag} x{tag} sb{tag} in{index} vdd {MODELS['pfet']} L={p_length:g} W={sizes['input_p']['w']:g} nf=1",
                f"c{tag} x{tag} 0 {c_x_ff:g}f",
            ]
            probes.append((number, index, f"x{tag}"))
    lines += [".control", "set num_threads=1", f"tran 5n {PEDESTAL_READ_US:g}u"]
    lines += [f"meas tran {node} find v({node}) at={PEDESTAL_READ_US - 0.01:g}u" for _, _, node in probes]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), inputs, probes


def pedestal_search(corners, sizes, candidates, c_x_ff, folder="build/switch_pedestal", pdk_root=None, scales=None):
    """Residual (LSB) of every candidate at every corner on a lumped X: {(n, p): {corner: lsb}}."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SwitchError("$PDK_ROOT: not set")
    jobs = []
    for corner in corners:
        run = pathlib.Path(folder) / corner["name"]
        run.mkdir(parents=True, exist_ok=True)
        text, inputs, probes = pedestal_deck(corner, sizes, candidates, c_x_ff * (scales or {}).get(corner["name"], 1.0),
                                             root)
        (run / "pedestal.sp").write_text(text)
        jobs.append((corner, run, inputs, probes,
                     subprocess.Popen(["ngspice", "-b", "pedestal.sp"], cwd=run, stdout=subprocess.PIPE,
                                      stderr=subprocess.STDOUT, text=True)))
    results = {tuple(candidate): {} for candidate in candidates}
    for corner, run, inputs, probes, process in jobs:
        output, _ = process.communicate(timeout=1200)
        (run / "pedestal.log").write_text(output)
        if process.returncode:
            raise SwitchError(f"{run / 'pedestal.log'}: ngspice exit {process.returncode}")
        values = {name.lower(): float(value) for name, value in
                  re.findall(r"^\s*(x\d+_\d+)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)}
        lsb = corner["vdd"] / 4096
        for number, candidate in enumerate(candidates):
            try:
                outputs = [values[f"x{number}_{index}"] for index in range(PEDESTAL_INPUTS)]
            except KeyError as missing:
                raise SwitchError(f"{run / 'pedestal.log'}: no value for {missing.args[0]}") from None
            results[tuple(candidate)][corner["name"]] = fit_residual(inputs, outputs)[0] / lsb
    return results


def size(figures, leakage, resistance, corners, search=None, temp_c=27.0, scales=None):
    """The switches' section of sizing.json: timing, sizes and every predicted figure."""
    hold = timing()
    unit = figures["drawn"]["unit"]
    scales = scales or mim_scales(corners, unit["w_um"], unit["l_um"])
    sizes, found = choose(leakage, corners, figures, hold, search, scales=scales)
    droops = droop(sizes, leakage, corners, figures, hold, scales=scales)
    bench = droop(sizes, leakage, corners, figures, hold, gmin=False, scales=scales)

    # one grid step shorter on the input n gate, which must miss
    shorter = LENGTH_GRID[LENGTH_GRID.index(sizes["input_n"]["l"]) - 1]
    short = {**sizes, "input_n": {**sizes["input_n"], "l": shorter}}
    missed = worst(droop(short, leakage, corners, figures, hold, scales=scales), "droop_lsb")

    matrix = capacitance_matrix(figures)
    settle = {corner["name"]: settling(sizes, resistance, figures, hold, corner, scales[corner["name"]])
              for corner in corners}
    bitline = worst([{"corner": name, "bit": bit, **entry} for name, bits in settle.items()
                     for bit, entry in bits.items() if bit != "input"], "error_lsb")
    chosen = found["chosen"]
    return {
        "timing": hold,
        "sizes": sizes,
        "mim_scale": scales,
        "rules": {"droop_lsb": DROOP_LSB, "settle_lsb": SETTLE_LSB, "floor_share": FLOOR_SHARE,
                  "length_grid_um": list(LENGTH_GRID)},
        "predicted": {
            "droop": {"worst": worst(droops, "droop_lsb"), "cases": droops},
            "droop_without_gmin": {"worst": worst(bench, "droop_lsb"), "cases": bench},
            "droop_input_n_one_step_shorter": {"l_um": shorter, **missed},
            "settle": settle,
            "settle_bitline_worst": bitline,
            "pedestal_residual_lsb": found["residuals"][chosen],
            "pedestal_candidates": [{"input_n_l_um": n, "input_p_l_um": p, "worst_lsb": max(found["residuals"][(n, p)].values())}
                                    for n, p in sorted(found["residuals"])],
            "ktc_uv": noisebench.ktc(matrix, temp_c),
            "plain_ktc_uv": noisebench.plain_ktc(matrix, temp_c),
            "capacitance_ff": {"c_xx": float(matrix[0, 0]), "c_yy": float(matrix[1, 1]), "c_xy": float(-matrix[0, 1])},
        },
    }


OFF_DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "sar_core" / "offcap.sp"
OFF_NAMES = ("off_x_ff", "off_y_ff")


def off_capacitance(netlist, folder="build/switch_offcap", pdk_root=None):
    """Capacitance (fF) that the extracted sar_switches adds to X and to Y with every switch open, at tt."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SwitchError("$PDK_ROOT: not set")
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise SwitchError(f"{netlist}: file not found")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n")
    text = OFF_DECK.read_text().replace(".include header.spice", f".include {header.resolve()}")
    text = text.replace(".include cells.spice", f".include {netlist}")
    (folder / "offcap.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "offcap.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    (folder / "offcap.log").write_text(output)
    if result.returncode or re.search(r"^\s*error|error:", output, re.IGNORECASE | re.MULTILINE):
        raise SwitchError(f"{folder / 'offcap.log'}: ngspice failed")
    values = {}
    for name in OFF_NAMES:
        found = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not found:
            raise SwitchError(f"{folder / 'offcap.log'}: no value for {name}")
        values[name] = float(found.group(1))
        if not values[name] > 0:
            raise SwitchError(f"{folder / 'offcap.log'}: {name} = {values[name]} is not a capacitance")
    return values


# the kit's corner sections with each capacitance corner and typical devices
MIM_SECTIONS = {"nominal": "tt", "high": "hh", "low": "ll"}


def mim_scales(corners, w, l, folder="build/switch_mim", pdk_root=None):
    """Each corner's MIM capacitance of the drawn unit over the typical one."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SwitchError("$PDK_ROOT: not set")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {}
    for cap, section in MIM_SECTIONS.items():
        deck = folder / f"mim_{cap}.sp"
        deck.write_text(f"* unit MIM at capacitance corner {cap}\n"
                        f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {section}\n"
                        f"xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}\nvtop top 0 0\n"
                        ".control\nset num_threads=1\nset numdgt=12\nop\nprint @c.xunit.c1[capacitance]\n.endc\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
        found = re.search(r"capacitance\]\s*=\s*([-+0-9.eE]+)", result.stdout)
        if result.returncode or not found:
            raise SwitchError(f"{deck}: ngspice gave no MIM capacitance")
        values[cap] = float(found.group(1))
    scales = {}
    for corner in corners:
        if corner.get("cap", "nominal") not in values:
            raise SwitchError(f"corner {corner['name']}: capacitance corner {corner.get('cap')!r} is not one of "
                              f"{', '.join(values)}")
        scales[corner["name"]] = values[corner.get("cap", "nominal")] / values["nominal"]
    return scales

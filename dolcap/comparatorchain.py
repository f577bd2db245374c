import math
import pathlib
import re
import subprocess

from dolcap import (cells, comparator, comparatorcell, extracted, flicker, gmid, latch, latchsizing, mismatch, optimise,
                    switches)

FOLDER = "build/comparator"
# the tail's drain sits about this far above VSS with the inputs at VCM (preamp tail headroom)
TAIL_DRAIN_V = 0.6
SWEEP_NA = (40.0, 250.0, 0.5)


class ChainError(ValueError):
    pass


# each node pair: the driving nodes on its side and the other, and the outputs of the stage it drives
NODES = {
    "second_input": (("I2P", "I2N"), ("O1P", "O1N"), ("O2P", "O2N")),
    "latch_input": (("LP", "LN"), ("O2P", "O2N"), None),
}


def node_wiring(path, node, other, driving, outputs):
    """Extracted capacitance (fF) of one input node by what it couples to: the driving node of its own side
    (in parallel with its AZ capacitor) and of the other side, the other input of the pair, the driven stage's
    outputs of its own side and of the other, and everything else, which stays still."""
    parts = {"drive_same_ff": 0.0, "drive_other_ff": 0.0, "between_ff": 0.0, "out_same_ff": 0.0,
             "out_other_ff": 0.0, "still_ff": 0.0}
    roles = {driving[0]: "drive_same_ff", driving[1]: "drive_other_ff", other: "between_ff"}
    if outputs:
        roles.update({outputs[0]: "out_same_ff", outputs[1]: "out_other_ff"})
    try:
        capacitors = extracted.wiring_capacitors(path)
    except extracted.ExtractionError as error:
        raise ChainError(str(error)) from None
    for first, second, femtofarads in capacitors:
        if node in (first, second):
            far = second if first == node else first
            parts[roles.get(far, "still_ff")] += femtofarads
    if not any(parts.values()):
        raise ChainError(f"{path}: no wiring capacitance on {node}")
    return parts


def wiring(path):
    """The wiring of preamp 2's and the latch's positive inputs in the extracted sar_comparator, by role."""
    return {label: node_wiring(path, nodes[0], nodes[1], driving, outputs)
            for label, (nodes, driving, outputs) in NODES.items()}


def coupling(c_az, device, parts, gain=0.0):
    """a = C / (C + load): the AZ capacitor with the wiring to its own driving node, against the next input's
    devices and the wiring that loads it, the other input's share twice and the driven stage's outputs with
    their Miller factors."""
    couple = c_az + (parts["drive_same_ff"] - parts["drive_other_ff"]) * 1e-15
    load = device + (parts["still_ff"] + 2 * parts["between_ff"] + (1 + gain) * parts["out_other_ff"]
                     + (1 - gain) * parts["out_same_ff"]) * 1e-15
    return couple / (couple + load)


def noise_bandwidth(first_hz, second_hz):
    """Noise bandwidth (Hz) of two real poles in cascade: the integral of 1 / ((1 + (f/f1)^2)(1 + (f/f2)^2))."""
    if first_hz <= 0 or second_hz <= 0:
        raise ChainError(f"poles {first_hz} and {second_hz} Hz: not positive")
    return math.pi / 2 * first_hz * second_hz / (first_hz + second_hz)


def input_noise(density_first, density_second, first_gain, first_hz, second_hz):
    """rms noise (V) at XC of two stages with input densities (V^2/Hz), the second divided by the gain before it."""
    if first_gain <= 0:
        raise ChainError(f"gain {first_gain} before the second stage: not positive")
    return math.sqrt((density_first + density_second / first_gain ** 2) * noise_bandwidth(first_hz, second_hz))


def residue(time, first_hz, second_hz):
    """What is left of a unit step at the output of two real poles in cascade after time (s)."""
    first, second = 1 / (2 * math.pi * first_hz), 1 / (2 * math.pi * second_hz)
    if math.isclose(first, second, rel_tol=1e-6):
        return (1 + time / first) * math.exp(-time / first)
    return (first * math.exp(-time / first) - second * math.exp(-time / second)) / (first - second)


def settling(first_hz, second_hz, swing_v, target_v, steps=200):
    """Time (s) for the two poles to bring a step of swing_v within target_v, by bisection in a fixed count
    of steps over a hundred of the slower time constants."""
    if swing_v <= target_v:
        return 0.0
    low, high = 0.0, 100 / (2 * math.pi * min(first_hz, second_hz))
    if swing_v * residue(high, first_hz, second_hz) > target_v:
        raise ChainError(f"{swing_v:g} V does not settle within {target_v:g} V in {high * 1e6:.3g} us")
    for _ in range(steps):
        middle = (low + high) / 2
        if swing_v * residue(middle, first_hz, second_hz) > target_v:
            low = middle
        else:
            high = middle
    return high


def chain_noise(stage, first_gain, first_hz, second_hz, low_hz):
    """rms noise (V) at XC of two like stages: thermal through both poles and 1/f from low_hz up, the second
    stage's divided by the gain before it."""
    thermal = input_noise(stage["thermal_density"], stage["thermal_density"], first_gain, first_hz, second_hz)
    slow = flicker.power(stage["flicker_terms"], [first_hz, second_hz], low_hz) * (1 + 1 / first_gain ** 2)
    return math.sqrt(thermal ** 2 + slow)


def mirror_deck(corner, library_path, tail, reference):
    lines = [f"* sar_comparator bias mirror at {corner['name']}", f".lib {library_path} {corner['process']}",
             f".temp {corner['temp']:g}", f"vdd vdd 0 {corner['vdd']:g}", "iref vdd bias 100n",
             f"xa bias bias stack 0 {cells.MODELS['nfet']} L={reference['l']:g} W={reference['w']:g} nf=1",
             f"xb stack bias 0 0 {cells.MODELS['nfet']} L={reference['l']:g} W={reference['w']:g} nf=1",
             f"vtail tail 0 {TAIL_DRAIN_V:g}",
             f"xt tail bias 0 0 {cells.MODELS['nfet']} L={tail['l']:g} W={tail['w']:g} nf=1",
             ".control", "set num_threads=1", f"dc iref {SWEEP_NA[0]:g}n {SWEEP_NA[1]:g}n {SWEEP_NA[2]:g}n",
             "wrdata mirror.txt -i(vtail)", ".endc", ".end", ""]
    return "\n".join(lines)


def mirror(corner, library_path, tail, reference, run):
    """(reference current, one tail device's current) in A over the swept reference currents."""
    run = pathlib.Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "mirror.sp").write_text(mirror_deck(corner, library_path, tail, reference))
    try:
        result = subprocess.run(["ngspice", "-b", "mirror.sp"], cwd=run, capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise ChainError("ngspice: not found") from None
    log = result.stdout + result.stderr
    (run / "mirror.log").write_text(log)
    if result.returncode or re.search(r"^\s*error", log, re.I | re.M):
        raise ChainError(f"{run / 'mirror.log'}: ngspice failed on the bias mirror")
    times, columns = latchsizing.read_columns(run / "mirror.txt", 1)
    return list(zip(times, columns[0]))


def reference_for(points, wanted):
    """The reference current at which one tail device carries wanted, interpolated in the sweep."""
    for (low, low_tail), (high, high_tail) in zip(points, points[1:]):
        if low_tail <= wanted <= high_tail:
            return low + (wanted - low_tail) * (high - low) / (high_tail - low_tail)
    raise ChainError(f"a tail device's {wanted * 1e9:.4g} nA lies outside the mirror sweep "
                     f"({points[0][1] * 1e9:.4g} to {points[-1][1] * 1e9:.4g} nA)")


def tail_at(points, reference):
    for (low, low_tail), (high, high_tail) in zip(points, points[1:]):
        if low <= reference <= high:
            return low_tail + (reference - low) * (high_tail - low_tail) / (high - low)
    raise ChainError(f"a reference of {reference * 1e9:.4g} nA lies outside the mirror sweep")


def input_deck(corner, library_path, latch_sizes):
    lines = [f"* sar_latch input capacitance in reset at {corner['name']}", f".lib {library_path} {corner['process']}",
             f".temp {corner['temp']:g}", latch.spice(latch_sizes), f"vdd vdd 0 {corner['vdd']:g}",
             f"vcm cm 0 {corner['vdd'] / 2:g}", "vinp inp cm dc 0 ac 1", "vinn inn cm 0", "vlatch latch 0 0",
             "xlatch inp inn latch comp vdd 0 sar_latch", ".option gmin=1e-15",
             ".control", "set num_threads=1", "ac lin 1 1k 1k",
             "let farads = abs(imag(i(vinp))) / (2 * pi * 1000)", "print farads", ".endc", ".end", ""]
    return "\n".join(lines)


def latch_input(corner, library_path, latch_sizes, run):
    """Capacitance (F) of one latch input while it resets, as the chain sees it through the conversion."""
    run = pathlib.Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "input.sp").write_text(input_deck(corner, library_path, latch_sizes))
    result = subprocess.run(["ngspice", "-b", "input.sp"], cwd=run, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (run / "input.log").write_text(log)
    found = re.search(r"^farads\s*=\s*([-+0-9.eE]+)", log, re.M)
    if result.returncode or re.search(r"^\s*error", log, re.I | re.M) or not found:
        raise ChainError(f"{run / 'input.log'}: ngspice gave no input capacitance of the latch")
    return float(found.group(1))


def referred(corner, chain_gain, latch_section, switches_v):
    """The chain's offset and kick at XC in LSB: the latch's SIGMAS-sigma offset and its kick as sized over the
    chain's gain, and the AZ switches' charge referred to XC."""
    lsb = corner["vdd"] / 4096
    latch_offset = comparator.SIGMAS * latch_section["offset"]["sigma_mv"] * 1e-3 / chain_gain / lsb
    switch = switches_v / lsb
    kick = latch_section["kick"]["corners"][corner["name"]]["peak_mv"] * 1e-3 / chain_gain / lsb
    return {"offset_latch_lsb": latch_offset, "offset_switches_lsb": switch, "offset_lsb": latch_offset + switch,
            "kick_lsb": kick}


def switch_offset(charge, c_az, gain, a1):
    """Offset (V) at XC of the AZ switches' charge: the first pair's over C_AZ1 and the first gain, the second
    pair's over C_AZ2 and the gain up to the second stage's input as well."""
    return charge / c_az / gain * (1 + 1 / (a1 * gain))


def offset_sigma(corner, figures, latch_sigma_mv, cox_f_um2, table=mismatch.TABLE):
    """One sigma (LSB) of the offset left at XC after auto-zero over mismatch: the latch's over the chain's gain,
    and both AZ switch pairs', half of each switch's channel charge moving with its own threshold."""
    lsb = corner["vdd"] / 4096
    switch = comparator.AZ_SWITCH
    stage = math.sqrt(figures["gain"] / (figures["a1"] * figures["a2"]))
    pair_v = math.sqrt(2) * mismatch.sigma_vt("nfet", switch["w"], switch["l"], table)
    charge = 0.5 * cox_f_um2 * switch["w"] * switch["l"] * pair_v
    c_az = figures["c_az_ff"] * 1e-15
    switches = charge / c_az / stage * math.sqrt(1 + 1 / (figures["a1"] * stage) ** 2) / lsb
    latch_part = latch_sigma_mv * 1e-3 / figures["gain"] / lsb
    return {"latch_lsb": latch_part, "switches_lsb": switches, "sigma_lsb": math.hypot(latch_part, switches),
            "switch_pair_mv": pair_v * 1e3, "stage_gain": stage}


def predict(model, corners, preamp, latch_sizes, sizes, timing, folder=FOLDER, latch_section=None, wired=None):
    """The chain's figures at every corner: gain from XC to the latch's inputs, noise at XC with and without the AZ
    capacitors' kT/C, the offset and kick referred to XC, and the bias: the reference current that gives each tail device half the preamplifier's
    tail current at tt, and what it gives at the other corners."""
    library_path = gmid.library()
    tail = preamp["sizes"]["tail"]
    wanted = preamp["tail_current_a"] / 2
    sweeps = {corner["name"]: mirror(corner, library_path, tail, sizes["reference"], f"{folder}/mirror_{corner['name']}")
              for corner in corners}
    if "tt" not in sweeps:
        raise ChainError("no tt corner for the bias reference")
    reference = reference_for(sweeps["tt"], wanted)
    window = comparator.SHARES["decision"] * timing["bit_cycle_us"] * 1e-6
    quiet = dict.fromkeys(("drive_same_ff", "drive_other_ff", "between_ff", "out_same_ff", "out_other_ff",
                           "still_ff"), 0.0)
    wire = wired or {label: quiet for label in NODES}
    try:
        scales = switches.mim_scales(corners, preamp["az"]["w_um"], preamp["az"]["l_um"], f"{folder}/mim")
    except switches.SwitchError as error:
        raise ChainError(str(error)) from None
    out = {}
    for corner in corners:
        name = corner["name"]
        lengths = {"input": preamp["sizes"]["input"]["l"], "load": preamp["sizes"]["load"]["l"]}
        values = {"w_in": preamp["sizes"]["input"]["w"], "w_load": preamp["sizes"]["load"]["w"],
                  "current": preamp["tail_current_a"], "c_az": preamp["az"]["c_ff"] * 1e-15}
        network = preamp["network"]["design"]
        stage = optimise.stage(model, corner, lengths, values, network)
        gain = stage["gain"]
        following = optimise.next_input(model, corner, lengths, values, gain)

        # the AZ capacitors at the corner's MIM capacitance
        c_az = preamp["az"]["c_ff"] * 1e-15 * scales[name]
        a1 = coupling(c_az, following, wire["second_input"], gain)

        # the latch resets through the conversion, with its tail off and its input pair's channels barely formed
        c_in = latch_input(corner, library_path, latch_sizes, f"{folder}/input_{name}")
        a2 = coupling(c_az, c_in, wire["latch_input"])

        # the second stage drives C_AZ2 in series with the latch's input instead of the next preamplifier's
        first_load = stage["load_ff"] * 1e-15
        second_load = first_load + c_az * (a1 - a2)
        second_hz = stage["bandwidth_hz"] * first_load / second_load
        noise = chain_noise(stage, gain * a1, stage["bandwidth_hz"], second_hz, network["low_hz"])
        chain = gain * a1 * gain * a2
        kt = 2 * comparator.BOLTZMANN * (corner["temp"] + 273.15)
        sampled = kt / (c_az / a1) / (gain * a1) ** 2 + kt / (c_az / a2) / chain ** 2
        charge = comparator.switch_charge(model.cox(corner), corner["vdd"], corner["vdd"] / 2)

        # from the largest swing at the latch's inputs to within half of 0.5 LSB times the chain's gain
        target = 0.5 * 0.5 * corner["vdd"] / 4096 * chain
        settle = settling(stage["bandwidth_hz"], second_hz, comparator.DECISION_SWING_V, target)
        budget = (referred(corner, chain, latch_section, switch_offset(charge, c_az, gain, a1))
                  if latch_section else {})
        out[name] = {"gain": chain, "a1": a1, "a2": a2, "c_az_ff": c_az * 1e15, "latch_input_ff": c_in * 1e15,
                     "settle_us": settle * 1e6, "window_us": window * 1e6,
                     **budget,
                     "first_pole_hz": stage["bandwidth_hz"], "second_pole_hz": second_hz,
                     "noise_uv": noise * 1e6, "ktc_noise_uv": math.sqrt(sampled) * 1e6,
                     "noise_with_ktc_uv": math.sqrt(noise ** 2 + sampled) * 1e6, "tail_device_a": tail_at(sweeps[name], reference),
                     "supply_a": 4 * tail_at(sweeps[name], reference)}
    return {"reference_a": reference, "corners": out,
            "wiring": "extracted sar_comparator" if wired else "none: no extraction read yet",
            "notes": ("gain and noise from the preamplifier's figures at its designed network, noise_uv thermal and "
                      "1/f from the conversion rate up and noise_with_ktc_uv with both AZ samples' kT/C too, the second "
                      "stage's pole moved by its lighter load and the AZ capacitors at each corner's MIM "
                      "capacitance; the bias from an ngspice sweep of the stacked reference against one tail "
                      f"device with its drain at {TAIL_DRAIN_V:g} V")}


def power(corner, predicted, duty, latch_charge_c, timing, decisions=12):
    """The comparator's power (W) at one corner over a conversion: the tails while on, IBIAS all the time
    (counted at VDD) and the latch's charge at every decision."""
    vdd = corner["vdd"]
    rate = 1e6 / timing["period_us"]
    parts = {"preamplifiers_w": predicted["corners"][corner["name"]]["supply_a"] * vdd * duty,
             "reference_w": predicted["reference_a"] * vdd,
             "latch_w": latch_charge_c * vdd * decisions * rate}
    return {**parts, "total_w": sum(parts.values())}


def section(model, corners, preamp, latch_section, timing, budgets, sizes=None, folder=FOLDER, wired=None,
            dac_power_nw=None):
    sizes = sizes or comparatorcell.START
    predicted = predict(model, corners, preamp, latch_section["sizes"], sizes, timing, folder, latch_section, wired)
    out = {"sizes": sizes, "predicted": predicted}
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical:
        figures = power(typical, predicted, budgets["duty"],
                        latch_section["charge_fc"]["tt"] * 1e-15, timing)
        out["power_tt"] = {name.replace("_w", "_nw"): value * 1e9 for name, value in figures.items()}
        out["offset_sigma_tt"] = offset_sigma(typical, predicted["corners"]["tt"], latch_section["offset"]["sigma_mv"],
                                              model.cox(typical))
        if dac_power_nw is not None:
            out["power_tt"]["with_dac_nw"] = out["power_tt"]["total_nw"] + dac_power_nw
            out["power_tt"]["limit_nw"] = comparator.POWER_UW * 1e3
    return out

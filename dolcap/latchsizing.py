import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

from dolcap import cells, comparator, gmid, latch, latchbench, mismatch
from dolcap.optimise import OptimiseError
from dolcap.preampbench import PostError

FOLDER = "build/latch"
LENGTHS = gmid.LENGTHS
GRID = gmid.GRID
# decisions on a millivolt went the wrong way at ngspice's default reltol of 1e-3
OPTIONS = "reltol=1e-4"
PERTURBATION_V = 1e-3
# sensitivities are read where the unperturbed copy's DP - DN reaches this, still growing linearly
LINEAR_V = 0.2
FIRE_NS = 10.0
RESOLVED = 0.9
# kick bench: the latch input floats on C_AZ2 behind a stage of the preamplifier's output impedance
KICK_FIRE_US = 2.0
KICK_HIGH_US = 1.0
KICK_AFTER_US = 1.0
REST_OHM = 1e12
NEAR_LSB = 0.1
RETRIES = 3
GROWTH = 1.02
# the first input finger, as a multiple of the area that meets the target with the pair alone
FIRST_GUESS = 1.3
SHARE = comparator.SHARES["latch"]
# LATCH within a bit cycle: it rises once the preamplifiers have settled and falls before the next bit is set
FIRE_SHARE = 0.5
RESET_SHARE = 0.9


class LatchError(ValueError):
    pass


def lsb(vdd):
    return vdd / 4096


def seen(sizes, parts=None):
    """Every device whose threshold can move the decision: all but the dummies and the clock inverters."""
    return [part for part in parts or latch.devices(sizes)
            if part[2] not in latch.CLOCKED and {part[3], part[4], part[5]} != {"VSS"}]


def subcircuit(sizes, name, shifted=None, parts=None):
    """The latch as a simulation subcircuit; shifted names one device whose gate is moved by PERTURBATION_V,
    which moves its drain current as a threshold shift of the same size would."""
    parts = parts or latch.devices(sizes)
    lines = [f".subckt {name} {' '.join(latch.PORTS)}"]
    for instance, kind, _, drain, gate, source, body, w, l in parts:
        if instance == shifted:
            lines.append(f"V{instance}shift {gate} {instance}_gate {PERTURBATION_V:g}")
            gate = f"{instance}_gate"
        lines.append(f"X{instance} {drain} {gate} {source} {body} {cells.MODELS[kind]} L={l:g} W={w:g} nf=1")
    return "\n".join(lines + [".ends"])


def header(title, corner, library_path):
    return [f"* {title}", f".lib {library_path} {corner['process']}", f".temp {corner['temp']:g}",
            f".option {OPTIONS}"]


def clock(corner, edge_ns, fire_ns, high_ns, period_ns):
    vdd = corner["vdd"]
    return [f"vdd vdd 0 {vdd:g}", f"vcm cm 0 {vdd / 2:g}",
            f"vlatch latch 0 pulse(0 {vdd:g} {fire_ns:g}n {edge_ns:g}n {edge_ns:g}n {high_ns:g}n {period_ns:g}n)"]


def run_deck(run, text, what):
    run = pathlib.Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / "latch.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=run, capture_output=True, text=True, timeout=900)
    except FileNotFoundError:
        raise LatchError("ngspice: not found") from None
    except subprocess.TimeoutExpired:
        raise LatchError(f"{run / 'latch.sp'}: ngspice did not finish in 900 s") from None
    log = result.stdout + result.stderr
    (run / "latch.log").write_text(log)
    if result.returncode or re.search(r"^\s*error", log, re.I | re.M):
        raise LatchError(f"{run / 'latch.log'}: ngspice failed on the {what}")
    return log


def read_columns(path, count):
    """wrdata columns: time and value of each vector, count vectors on every line."""
    try:
        return latchbench.read_trace(path, count)
    except PostError as error:
        raise LatchError(str(error)) from None


def measures(log, names, path):
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise LatchError(f"{path}: no measure {missing[0]}")
    return {name: float(found[name]) for name in names}


def simulated(sizes, parts=None):
    """The devices of the P side and the shared ones; each image on the Q side has the same sensitivity with
    the opposite sign, because the two halves are drawn alike."""
    images = set(latch.MIRROR.values())
    return [part[0] for part in seen(sizes, parts) if part[0] not in images]


def sensitivity_deck(sizes, corner, library_path, edge_ns, parts=None):
    """One unshifted copy with PERTURBATION_V at its input, and one copy for each device of one side with its
    gate shifted and the inputs at VCM."""
    devices = simulated(sizes, parts)
    lines = header(f"sar_latch offset sensitivities at {corner['name']}", corner, library_path)
    lines.append(subcircuit(sizes, "latch_input", parts=parts))
    for name in devices:
        lines.append(subcircuit(sizes, f"latch_{name}", name, parts))
    lines += clock(corner, edge_ns, FIRE_NS, 200.0, 400.0)
    lines += [f"vinp inp cm {PERTURBATION_V / 2:g}", f"vinn inn cm {-PERTURBATION_V / 2:g}",
              "xinput inp inn latch compinput vdd 0 latch_input"]
    for name in devices:
        lines.append(f"x{name} cm cm latch comp{name} vdd 0 latch_{name}")
    stop = FIRE_NS + edge_ns + 30.0
    names = ["input", *devices]
    lines += [".control", "set num_threads=1", f"tran 5p {stop:g}n {FIRE_NS + edge_ns / 2:g}n"]
    lines += [f"let m{name} = v(x{name}.dp) - v(x{name}.dn)" for name in names]
    lines += ["wrdata sensitivity.txt " + " ".join(f"m{name}" for name in names), ".endc", ".end", ""]
    return "\n".join(lines), names


def sensitivities(sizes, corner, library_path, edge_ns, run, parts=None):
    """Input-referred shift (V per V) of each device's threshold, read in the linear part of regeneration."""
    text, names = sensitivity_deck(sizes, corner, library_path, edge_ns, parts)
    run_deck(run, text, "offset sensitivities")
    times, values = read_columns(pathlib.Path(run) / "sensitivity.txt", len(names))
    reference = values[0]
    at = next((index for index, value in enumerate(reference) if abs(value) >= LINEAR_V), None)
    if at is None:
        raise LatchError(f"{run}: the input copy's DP - DN never reaches {LINEAR_V} V")
    if reference[at] < 0:
        raise LatchError(f"{run}: a positive input drives DN above DP, the wrong sense")
    shifts = {name: values[index][at] / reference[at] for index, name in enumerate(names) if index}
    for name, image in latch.MIRROR.items():
        if name in shifts:
            shifts[image] = -shifts[name]
    return shifts, times[at]


def offset(sizes, shifts, table=mismatch.TABLE, devices=None):
    """One-sigma input-referred offset (V) over every device that sees the input, and each device's part."""
    parts = {}
    for instance, kind, group, *_, w, l in seen(sizes, devices):
        if instance not in shifts:
            raise LatchError(f"no sensitivity of {instance}")
        parts[instance] = mismatch.sigma_vt(kind, w, l, path=table) * abs(shifts[instance])
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def width_for(target, sizes, shifts, l, table=mismatch.TABLE):
    """Input finger width that meets target with the other devices' parts as they are, on the grid above."""
    pair = [part for part in seen(sizes) if part[2] == "input"]
    _, parts = offset(sizes, shifts, table)
    others = sum(value ** 2 for name, value in parts.items() if name not in {part[0] for part in pair})
    left = target ** 2 - others
    if left <= 0:
        raise LatchError(f"offset target {target * 1e3:.3g} mV: the devices besides the input pair alone give "
                         f"{math.sqrt(others) * 1e3:.3g} mV")

    # each finger's part scales as 1 / sqrt(W L) at a fixed sensitivity
    area = sum((mismatch.sigma_vt("nfet", 1.0, 1.0, path=table) * abs(shifts[part[0]])) ** 2 for part in pair) / left
    return math.ceil(area / l / GRID - 1e-9) * GRID


def drawable(model, corner, kind, w, l):
    """A finger inside the swept tables: a table length, and a width with a table of its bin on each side."""
    if float(l) not in [float(length) for length in LENGTHS]:
        raise LatchError(f"{kind} L = {l:g} um: no gm/ID table at that length")
    try:
        model.bracket(corner, kind, w, l)
    except OptimiseError as error:
        raise LatchError(str(error)) from None


def check_tables(model, corners, sizes):
    for corner in corners:
        for instance, kind, group, *_, w, l in latch.devices(sizes):
            try:
                drawable(model, corner, kind, w, l)
            except LatchError as error:
                raise LatchError(f"{group} ({instance}): {error}") from None


def kick_deck(sizes, corner, library_path, edge_ns, network, near_v, smallest_v):
    """Two latches on floating inputs behind C_AZ2 (decisions of both signs, near the threshold), and two on
    ideal inputs at the smallest input they will get."""
    vdd = corner["vdd"]
    fire = KICK_FIRE_US * 1e3
    high = KICK_HIGH_US * 1e3
    stop = fire + 2 * edge_ns + high + KICK_AFTER_US * 1e3
    lines = header(f"sar_latch kick and decision time at {corner['name']}", corner, library_path)
    lines.append(subcircuit(sizes, "latch"))
    lines += clock(corner, edge_ns, fire, high, 2 * stop)
    out = network["output_v"]
    step = near_v / network["a2"] / 2
    signs = {"pos": 1, "neg": -1}
    for name, sign in signs.items():
        for side, polarity in (("p", 1), ("n", -1)):
            level = out + sign * polarity * step
            lines += [f"vs{name}{side} s{name}{side} 0 pwl(0 {out:g} 100n {out:g} 200n {level:g})",
                      f"rs{name}{side} s{name}{side} a{name}{side} {network['r_ohm']:g}",
                      f"ca{name}{side} a{name}{side} 0 {network['c_f']:g}",
                      f"caz{name}{side} a{name}{side} l{name}{side} {network['c_az']:g}",
                      f"rr{name}{side} l{name}{side} cm {REST_OHM:g}"]
        lines.append(f"xk{name} l{name}p l{name}n latch kc{name} vdd 0 latch")
        lines += [f"vd{name}p d{name}p cm {sign * smallest_v / 2:g}", f"vd{name}n d{name}n cm {-sign * smallest_v / 2:g}",
                  f"xd{name} d{name}p d{name}n latch dc{name} vdd 0 latch"]
    lines += [".control", "set num_threads=1", f"tran 0.2n {stop:g}n", f"let half = {vdd / 2:g}"]
    before = fire - 10.0
    reset = fire + edge_ns + high
    for name in signs:
        lines += [f"let kick{name} = v(l{name}p) - v(l{name}n)",
                  f"meas tran base{name} find kick{name} at={before:g}n",
                  f"meas tran high{name} max kick{name} from={before:g}n to={stop - 1:g}n",
                  f"meas tran low{name} min kick{name} from={before:g}n to={stop - 1:g}n",
                  f"meas tran after{name} find kick{name} at={stop - 1:g}n",
                  f"meas tran fire{name} when v(latch)=half rise=1",
                  f"let split{name} = abs(v(xd{name}.dp) - v(xd{name}.dn))",
                  f"meas tran resolved{name} when split{name}={RESOLVED * vdd:g} rise=1 from={fire:g}n",
                  f"let ideal{name} = v(xd{name}.dp) - v(xd{name}.dn)",
                  f"let floating{name} = v(xk{name}.dp) - v(xk{name}.dn)",
                  f"meas tran sense{name} find ideal{name} at={reset - 10:g}n",
                  f"meas tran ksense{name} find floating{name} at={reset - 10:g}n"]
    lines += [f"meas tran charge integ i(vdd) from={before:g}n to={stop - 1:g}n", ".endc", ".end", ""]
    names = [f"{figure}{name}" for name in signs
             for figure in ("base", "high", "low", "after", "fire", "resolved", "sense", "ksense")] + ["charge"]
    return "\n".join(lines), names


def kick(sizes, corner, library_path, edge_ns, network, near_v, smallest_v, run):
    """Peak differential disturbance at the floating latch inputs over both decisions, the part left after
    reset, and the decision time at the smallest input."""
    text, names = kick_deck(sizes, corner, library_path, edge_ns, network, near_v, smallest_v)
    path = pathlib.Path(run) / "latch.log"
    figures = measures(run_deck(run, text, "kick"), names, path)
    result = {"peak_v": 0.0, "after_v": 0.0, "decision_s": 0.0}
    for name, sign in (("pos", 1), ("neg", -1)):
        base = figures[f"base{name}"]
        for label in ("sense", "ksense"):
            if figures[f"{label}{name}"] * sign <= 0:
                raise LatchError(f"{path}: the {name} decision went the wrong way ({label})")
        result["peak_v"] = max(result["peak_v"], figures[f"high{name}"] - base, base - figures[f"low{name}"])
        result["after_v"] = max(result["after_v"], abs(figures[f"after{name}"] - base))
        result["decision_s"] = max(result["decision_s"], figures[f"resolved{name}"] - figures[f"fire{name}"])
    # four latches fire in the deck, two on floating inputs and two on ideal ones
    result["charge_c"] = abs(figures["charge"]) / 4
    return result


def worst(per_corner, key):
    """The corner with the largest figure under key."""
    if not per_corner:
        raise LatchError(f"no corners to pick the worst {key} from")
    name = max(per_corner, key=lambda corner: per_corner[corner][key])
    return {"corner": name, "value": per_corner[name][key]}


def parallel(jobs, workers=None):
    workers = workers or os.cpu_count() or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


def size(model, corners, timing, networks, target_v=comparator.LATCH["offset_sigma_mv"] * 1e-3, start=None,
         folder=FOLDER, workers=None, table=mismatch.TABLE, kick_max_lsb=comparator.SHARES["kickback_latch"]
         * comparator.KICKBACK_LSB):
    """The least input pair area whose offset meets target_v, with the decision time checked at every corner and
    the kick referred to XC reported against kick_max_lsb for the chain to hold; the other devices stay at their
    start sizes.

    networks(sizes) gives, at every corner, the second preamplifier's output as the latch's input sees it
    (r_ohm, c_f, output_v), the AZ capacitor c_az, the coupling a2 onto the latch's input c_in_f and the
    chain's gain from XC (xc_to_latch).
    """
    library_path = gmid.library()
    start = start or latch.START
    edge = timing["edge_ns"]
    typical = next((corner for corner in corners if corner["name"] == "tt"), None)
    if typical is None:
        raise LatchError("no tt corner for the offset")

    # sensitivities at a first guess of each length, then the width that meets the target
    alone = (mismatch.sigma_vt("nfet", 1.0, 1.0, path=table) / target_v) ** 2

    def guess(l):
        w = max(0.42, math.ceil(FIRST_GUESS * alone / l / GRID) * GRID)
        return {**start, "input": {"w": round(w, 3), "l": l}}

    tried, results = {}, {}
    for l in LENGTHS:
        try:
            drawable(model, typical, "nfet", guess(l)["input"]["w"], l)
        except LatchError as error:
            results[l] = {"refused": str(error)}
            continue
        tried[l] = guess(l)
    first = parallel([lambda sizes=sizes, l=l: sensitivities(sizes, typical, library_path, edge,
                                                             f"{folder}/sensitivity_l{l:g}_0")
                      for l, sizes in tried.items()], workers)
    candidates = {}
    for (l, sizes), (shifts, _) in zip(tried.items(), first):
        try:
            w = width_for(target_v, sizes, shifts, l, table)
        except LatchError as error:
            results[l] = {"refused": str(error)}
            continue
        candidates[l] = {**sizes, "input": {"w": round(w, 3), "l": l}}

    # each candidate held to the target on its own sensitivities, widened where it misses
    missed = {}
    for attempt in range(RETRIES):
        pending = {l: sizes for l, sizes in candidates.items() if l not in results}
        if not pending:
            break
        checked = []
        for l, sizes in pending.items():
            try:
                drawable(model, typical, "nfet", sizes["input"]["w"], l)
            except LatchError as error:
                results[l] = {"refused": str(error)}
                continue
            checked.append((l, sizes))
        found = parallel([lambda sizes=sizes, l=l: sensitivities(sizes, typical, library_path, edge,
                                                                 f"{folder}/sensitivity_l{l:g}_{attempt + 1}")
                          for l, sizes in checked], workers)
        for (l, sizes), (shifts, at) in zip(checked, found):
            sigma, parts = offset(sizes, shifts, table)
            if sigma <= target_v:
                results[l] = {"sizes": sizes, "sigma_v": sigma, "parts": parts, "shifts": shifts, "read_at_s": at}
            else:
                missed[l] = f"L = {l:g} um: W = {sizes['input']['w']:g} um gives {sigma * 1e3:.3g} mV"
                wider = math.ceil(sizes["input"]["w"] * GROWTH / GRID) * GRID
                candidates[l] = {**sizes, "input": {"w": round(wider, 3), "l": l}}
    met = {l: result for l, result in results.items() if "sizes" in result}
    if not met:
        reasons = [missed.get(l) or results.get(l, {}).get("refused", "") for l in LENGTHS]
        raise LatchError(f"offset target {target_v * 1e3:.3g} mV: no input pair of the swept lengths meets it: "
                         + "; ".join(reason for reason in reasons if reason))
    chosen_l = min(met, key=lambda l: (gate_area(met[l]["sizes"]), l))
    chosen = met[chosen_l]
    sizes = chosen["sizes"]
    check_tables(model, corners, sizes)

    # kick and decision time at every corner, behind the preamplifier of each corner
    chain = {name: {"network": network, "xc_to_latch": network["xc_to_latch"]}
             for name, network in networks(sizes).items()}
    low = min(corner["vdd"] for corner in corners)
    smallest = {name: 0.5 * lsb(low) * entry["xc_to_latch"] for name, entry in chain.items()}
    near = {corner["name"]: NEAR_LSB * lsb(corner["vdd"]) * chain[corner["name"]]["xc_to_latch"] for corner in corners}
    figures = parallel([lambda corner=corner: kick(sizes, corner, library_path, edge, chain[corner["name"]]["network"],
                                                   near[corner["name"]], smallest[corner["name"]],
                                                   f"{folder}/kick_{corner['name']}")
                        for corner in corners], workers)
    per_corner = {corner["name"]: figure for corner, figure in zip(corners, figures)}
    window = SHARE * timing["bit_cycle_us"] * 1e-6
    kick_worst, decision_worst = worst(per_corner, "peak_v"), worst(per_corner, "decision_s")
    failed = []
    referred = {corner["name"]: per_corner[corner["name"]]["peak_v"] / chain[corner["name"]]["xc_to_latch"]
                / lsb(corner["vdd"]) for corner in corners}
    if decision_worst["value"] > window:
        failed.append(f"decision {decision_worst['value'] * 1e9:.3g} ns at {decision_worst['corner']}")
    if failed:
        raise LatchError("latch at " + format_sizes(sizes["input"]) + ": " + ", ".join(failed) + " over the budget")
    return report(sizes, target_v, chosen, results, chain, smallest, near, per_corner, window,
                  kick_worst, decision_worst, kick_max_lsb, referred)



def gate_area(sizes):
    return sum(w * l for *_, w, l in latch.devices(sizes))


def format_sizes(size_entry):
    return f"input W = {size_entry['w']:g} um L = {size_entry['l']:g} um"


def report(sizes, target_v, chosen, results, chain, smallest, near, per_corner, window, kick_worst, decision_worst,
           kick_max_lsb, referred):
    groups = {}
    for instance, value in chosen["parts"].items():
        group = next(part[2] for part in latch.devices(sizes) if part[0] == instance)
        groups[group] = groups.get(group, 0.0) + value ** 2
    search = {}
    for l, result in sorted(results.items()):
        if "sizes" in result:
            search[f"{l:g}"] = {"w_um": result["sizes"]["input"]["w"], "sigma_mv": result["sigma_v"] * 1e3,
                                "gate_area_um2": gate_area(result["sizes"])}
        else:
            search[f"{l:g}"] = {"refused": result["refused"]}
    return {
        "topology": ("nfet input pair as a common-centroid quad with a weak clocked tail; its drains P and Q join "
                     "the regenerating nodes X and Y through M3 and M4 while LATCH is high, and M10 and M11 hold "
                     "them at VDD while it is low; X and Y release a cross-coupled second stage; static inverters "
                     "on both outputs"),
        "sizes": sizes,
        "gate_area_um2": gate_area(sizes),
        "offset": {
            "target_mv": target_v * 1e3,
            "sigma_mv": chosen["sigma_v"] * 1e3,
            "groups_mv": {group: math.sqrt(value) * 1e3 for group, value in sorted(groups.items())},
            "sensitivities": chosen["shifts"],
            "read_at_ns": chosen["read_at_s"] * 1e9,
            "law": {kind: mismatch.law(kind) for kind in latch.MODELS},
            "corner": "tt",
            "search": search,
        },
        "chain": {name: {"a2": entry["network"]["a2"], "xc_to_latch": entry["xc_to_latch"],
                         "input_ff": entry["network"]["c_in_f"] * 1e15, "c_az_ff": entry["network"]["c_az"] * 1e15}
                  for name, entry in chain.items()},
        "kick": {
            "budget_lsb": kick_max_lsb,
            "input_near_mv": {name: value * 1e3 for name, value in near.items()},
            "corners": {name: {"peak_mv": figure["peak_v"] * 1e3, "after_reset_mv": figure["after_v"] * 1e3,
                               "node_ff": (chain[name]["network"]["c_az"] + chain[name]["network"]["c_in_f"]) * 1e15}
                        for name, figure in per_corner.items()},
            "worst": {"corner": kick_worst["corner"], "peak_mv": kick_worst["value"] * 1e3},
            "at_xc_lsb": referred,
            "wiring": "schematic, no layout parasitics",
        },
        "timing": {"fire_share": FIRE_SHARE, "reset_share": RESET_SHARE},
        "decision": {
            "share": SHARE,
            "window_ns": window * 1e9,
            "smallest_input_mv": {name: value * 1e3 for name, value in smallest.items()},
            "corners": {name: figure["decision_s"] * 1e9 for name, figure in per_corner.items()},
            "worst": {"corner": decision_worst["corner"], "ns": decision_worst["value"] * 1e9},
        },
        "charge_fc": {name: figure["charge_c"] * 1e15 for name, figure in per_corner.items()},
    }

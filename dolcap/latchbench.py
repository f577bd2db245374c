import math
import os
import pathlib

from dolcap.preampbench import PostError, lines, printed, run_log

TIMES = ("tconv", "tfire", "treset", "tend", "delta_v", "lsb_v")
BEFORE_S = 10e-9
CHAINS = (("pos", 1), ("neg", -1))


def read_trace(path, count=7):
    """kick.txt as written by wrdata: time and value of each of count vectors on every line."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise PostError(f"{path}: file not found") from None
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise PostError(f"{path}: line {number}: not read: {line.strip()[:60]}") from None
        if len(values) != 2 * count or not all(math.isfinite(value) for value in values):
            raise PostError(f"{path}: line {number}: {len(values)} numbers, not {2 * count}")
        times.append(values[0])
        for index in range(count):
            columns[index].append(values[2 * index + 1])
    if len(times) < 10:
        raise PostError(f"{path}: {len(times)} time points")
    return times, columns


def at(times, values, moment, what):
    """The value at the last point at or before moment."""
    index = max((index for index, time in enumerate(times) if time <= moment), default=None)
    if index is None:
        raise PostError(f"the trace starts after {what} ({moment:.6g} s)")
    return values[index]


def figures(times, columns, constants):
    """Kick at X and at the latch inputs in LSB: the peak deviation of X, and the peak differential disturbance
    at the latch inputs over the gain from X to them measured in the same run, from just before LATCH rises to
    the end of the cycle, worst of both decisions; with the part left at the latch inputs at the end and the
    gain."""
    missing = [name for name in TIMES if name not in constants]
    if missing:
        raise PostError(f"the bench printed no {missing[0]}")
    tconv, tfire, treset, tend = (constants[name] for name in ("tconv", "tfire", "treset", "tend"))
    delta, lsb = constants["delta_v"], constants["lsb_v"]
    if not (tconv < tfire < treset < tend) or delta <= 0 or lsb <= 0:
        raise PostError("the bench's times or step are out of order")
    if times[-1] < tend:
        raise PostError(f"the trace ends at {times[-1]:.6g} s, before {tend:.6g} s")
    kicks = dict(zip(("pos", "neg"), columns[:2]))
    comps = dict(zip(("pos", "neg"), columns[2:4]))
    supply = max(columns[4])
    nodes = dict(zip(("pos", "neg"), columns[5:7]))
    if len(nodes) != 2:
        raise PostError("the trace has no X of both cores")
    # the gain from the two chains' difference, so that what both share (the tails' restart after az2) drops out
    bases = {name: at(times, kicks[name], tfire - BEFORE_S, "LATCH") for name, _ in CHAINS}
    gain = (bases["pos"] - bases["neg"]) / (2 * delta)
    if not gain > 0:
        raise PostError(f"gain {gain:.4g} from XC to the latch inputs is not positive")
    out = {}
    for name, sign in CHAINS:
        trace, base = kicks[name], bases[name]
        window = [value - base for time, value in zip(times, trace) if tfire - BEFORE_S <= time <= tend]
        decided = at(times, comps[name], treset - BEFORE_S, "the reset")
        if (decided > supply / 2) != (sign > 0):
            raise PostError(f"{name} chain: COMP {decided:.3g} V before reset, the wrong decision")
        out[name] = {"gain": gain, "peak_v": max(abs(value) for value in window),
                     "after_v": abs(at(times, trace, tend, "the end") - base)}

        # X itself, from just before LATCH rises to the end of the cycle
        node = at(times, nodes[name], tfire - BEFORE_S, "LATCH")
        out[name]["node_v"] = max(abs(value - node) for time, value in zip(times, nodes[name])
                                  if tfire - BEFORE_S <= time <= tend)
    worst = max(out.values(), key=lambda entry: entry["peak_v"] / entry["gain"])
    after = max(out.values(), key=lambda entry: entry["after_v"] / entry["gain"])
    node = max(entry["node_v"] for entry in out.values())
    return {
        "dac_node_lsb": node / lsb,
        "dac_node_uv": node * 1e6,
        "latch_input_lsb": worst["peak_v"] / worst["gain"] / lsb,
        "latch_input_mv": worst["peak_v"] * 1e3,
        "after_reset_lsb": after["after_v"] / after["gain"] / lsb,
        "after_reset_mv": after["after_v"] * 1e3,
        "gain": gain,
    }


def run_from_environment(environment=os.environ):
    constants, folder = run_log(environment)
    times, columns = read_trace(folder / "kick.txt")
    return lines(figures(times, columns, constants))

import math
import time

import numpy as np
from scipy import optimize

from dolcap import comparator, comparatorcell, comparatorchain, flicker, latch, latchsizing, mismatch, optimise, switches
from dolcap.optimise import OptimiseError
from dolcap.sizingfile import rounded

NAMES = ("w_in", "w_load", "current", "c_az", "latch_area")
# latch_area is the W L of one input finger of the latch (um2), whose offset and input capacitance follow it
BOUNDS = {**optimise.BOUNDS, "latch_area": (0.42 * 0.5, optimise.W_MAX * 8.0)}
START = {**optimise.START, "latch_area": 3.0}
MARGINS = ("offset", "kick", "noise", "settling", "current", "tail_headroom", "pair_headroom")
# each refit reads the latch's offset, input capacitance and kick again at the sizes that the last minimum chose;
# the passes end once the prediction holds and the minimum's area has moved by less than SETTLED
PASSES = 5
SETTLED = 0.02
QUIET = dict.fromkeys(("drive_same_ff", "drive_other_ff", "between_ff", "out_same_ff", "out_other_ff",
                       "still_ff"), 0.0)


def latch_sigma(law, area):
    """One-sigma latch offset (V) with input fingers of area um2: the pair's part scales as 1 / sqrt(W L)."""
    pair = law["input_v_um"] / math.sqrt(area)
    return math.sqrt(law["others_v"] ** 2 + pair ** 2)


def figures(model, corner, lengths, values, law, network=None):
    """The chain's figures at one corner: both preamplifiers of one size, the AZ capacitors at the corner's MIM
    capacitance and the latch of input finger area latch_area, referred to XC."""
    network = network or optimise.NETWORK
    name = corner["name"]
    wiring = law.get("wiring") or {"second_input": QUIET, "latch_input": QUIET}
    stage = optimise.stage(model, corner, lengths, values, network)
    gain = stage["gain"]

    # the couplings a1 and a2 onto preamp 2's input and onto the latch's
    c_az = values["c_az"] * law["mim_scale"][name]
    following = optimise.next_input(model, corner, lengths, values, gain)
    a1 = comparatorchain.coupling(c_az, following, wiring["second_input"], gain)
    c_in = 2 * values["latch_area"] * law["input_f_um2"][name]
    a2 = comparatorchain.coupling(c_az, c_in, wiring["latch_input"])
    chain = gain * a1 * gain * a2

    # the second stage drives the latch instead of a third preamplifier
    first_hz = stage["bandwidth_hz"]
    first_load = stage["load_ff"] * 1e-15
    second_hz = first_hz * first_load / (first_load + c_az * (a1 - a2))
    network_noise = comparatorchain.chain_noise(stage, gain * a1, first_hz, second_hz, network["low_hz"])

    # kT/C of both AZ samples, each on its node's whole capacitance, differential
    kt = 2 * comparator.BOLTZMANN * (corner["temp"] + 273.15)
    sampled = kt / (c_az / a1) / (gain * a1) ** 2 + kt / (c_az / a2) / chain ** 2
    noise = math.sqrt(network_noise ** 2 + sampled)

    lsb = corner["vdd"] / 4096
    sigma = latch_sigma(law, values["latch_area"])
    charge = comparator.switch_charge(model.cox(corner), corner["vdd"], corner["vdd"] / 2)
    switches = charge / c_az / gain * (1 + 1 / (a1 * gain))
    kick = law["kick_v_f_um2"][name] * values["latch_area"] / (c_az + c_in)
    settle = comparatorchain.settling(first_hz, second_hz, comparator.DECISION_SWING_V, 0.25 * lsb * chain)
    return {
        "gain": gain, "a1": a1, "a2": a2, "chain_gain": chain, "c_az_f": c_az, "latch_input_f": c_in,
        "first_pole_hz": first_hz, "second_pole_hz": second_hz,
        "noise_v": noise, "chain_noise_v": network_noise, "ktc_noise_v": math.sqrt(sampled),
        "latch_sigma_v": sigma,
        "offset_latch_lsb": comparator.SIGMAS * sigma / chain / lsb, "offset_switches_lsb": switches / lsb,
        "offset_lsb": (comparator.SIGMAS * sigma / chain + switches) / lsb,
        "kick_v": kick, "kick_lsb": kick / chain / lsb, "settle_s": settle,
        "current_a": values["current"], "tail_headroom_v": stage["tail_headroom_v"],
        "pair_headroom_v": stage["pair_headroom_v"], "load_ff": stage["load_ff"], "output_v": stage["output_v"],
        "stage_noise_v": stage["stage_noise_v"], "bandwidth_hz": first_hz,
    }


def margins(found, budgets):
    """Each constraint of the chain as a relative margin, positive where it holds."""
    return {
        "offset": 1 - found["offset_lsb"] / budgets["offset_max_lsb"],
        "kick": 1 - found["kick_lsb"] / budgets["kick_max_lsb"],
        "noise": 1 - found["noise_v"] / budgets["noise_max_v"],
        "settling": 1 - found["settle_s"] / budgets["settle_max_s"],
        "current": 1 - found["current_a"] / budgets["current_max_a"],
        "tail_headroom": found["tail_headroom_v"],
        "pair_headroom": found["pair_headroom_v"],
    }


def area(lengths, values, tail_w, mim_ff_um2, law):
    """Gate and MIM area (um2) of both preamplifiers with their AZ capacitors, the latch and the cell's own
    devices."""
    preamp = optimise.area(lengths, values, tail_w, mim_ff_um2)
    latch = law["latch_fixed_um2"] + law["latch_fingers"] * values["latch_area"]
    return 2 * preamp + latch + law["cell_um2"]


def search(model, corners, budgets, lengths, mim_ff_um2, law, start=None, network=None, step=None):
    """Least area at these lengths that holds every budget at every corner (scipy SLSQP on log sizes).

    A size that the tables refuse during the search counts as far from every budget, and is counted in
    refused.
    """
    typical = [corner for corner in corners if corner["name"] == "tt"][0]
    calls = {"count": 0}
    refused = {"count": 0, "first": None}

    def refuse(error):
        refused["count"] += 1
        refused["first"] = refused["first"] or str(error)

    def objective(values):
        try:
            tail = optimise.tail_width(model, typical, values["current"])
        except OptimiseError as error:
            refuse(error)
            tail = optimise.W_MAX
        return area(lengths, values, tail, mim_ff_um2, law)

    def constraints(values):
        calls["count"] += 1
        out = []
        for corner in corners:
            try:
                found = figures(model, corner, lengths, values, law, network)
                out += [value - optimise.MARGIN for value in margins(found, budgets).values()]
            except (OptimiseError, comparatorchain.ChainError) as error:
                refuse(error)
                out += [-10.0] * len(MARGINS)
        return out

    begin = {**START, **(start or {})}
    found = solve(objective, constraints, begin, BOUNDS, NAMES, step)
    return {**found, "evaluations": calls["count"], "refused": refused}


def solve(objective, constraints, start, bounds, names, step=None):
    """Least objective(values) in log10 of each variable, with every entry of constraints(values) at least zero
    (scipy SLSQP); values maps each name to its size."""
    def unpack(x):
        return {name: 10 ** value for name, value in zip(names, x)}

    result = optimize.minimize(lambda x: objective(unpack(x)), np.log10([start[name] for name in names]),
                               method="SLSQP", bounds=[tuple(np.log10(bounds[name])) for name in names],
                               constraints=[{"type": "ineq", "fun": lambda x: np.array(constraints(unpack(x)))}],
                               options={"maxiter": 300, "ftol": 1e-6, **({"eps": step} if step else {})})
    values = {name: float(value) for name, value in unpack(result.x).items()}
    return {"values": values, "area_um2": float(objective(values)), "feasible": optimise.holds(constraints(values)),
            "message": result.message}


def minimum(model, corners, budgets, mim_ff_um2, law, lengths=optimise.LENGTHS, network=None, start=None):
    """The least area over every pair of input and load lengths; which constraint binds, and where.

    A pair whose search stops on an error is kept in failed with its message, and counts apart from
    the pairs searched.
    """
    began = time.perf_counter()
    tried, failed = [], []
    for l_in in lengths:
        for l_load in lengths:
            chosen = {"input": l_in, "load": l_load}
            try:
                found = search(model, corners, budgets, chosen, mim_ff_um2, law, start=start, network=network)
            except OptimiseError as error:
                failed.append({"lengths": chosen, "message": str(error)})
                continue
            tried.append({"lengths": chosen, **found})
    best = optimise.least(tried)
    if best is None:
        binding = infeasible_constraint(model, corners, budgets, law, lengths, network)
        raise OptimiseError(f"comparator chain: no size meets the {binding} budget at every corner")
    first = next((f"L = {entry['lengths']['input']:g} and {entry['lengths']['load']:g} um: "
                  f"{entry['refused']['first']}" for entry in tried if entry["refused"]["first"]), None)
    refused = {"count": sum(entry["refused"]["count"] for entry in tried), "first": first}
    return {**best, "evaluations": sum(entry["evaluations"] for entry in tried), "tried": len(tried),
            "failed": failed, "refused": refused, "seconds": time.perf_counter() - began,
            **report(model, corners, budgets, best["lengths"], best["values"], law, network)}


def infeasible_constraint(model, corners, budgets, law, lengths, network=None):
    """The constraint furthest from holding at the most generous sizes, to name in the error."""
    generous = {"w_in": optimise.W_MAX, "w_load": BOUNDS["w_load"][0], "current": BOUNDS["current"][1] / 2,
                "c_az": BOUNDS["c_az"][1], "latch_area": BOUNDS["latch_area"][1]}
    best = {}
    for l_in in lengths:
        for l_load in lengths:
            for corner in corners:
                try:
                    found = figures(model, corner, {"input": l_in, "load": l_load}, generous, law, network)
                except (OptimiseError, comparatorchain.ChainError):
                    continue
                for name, value in margins(found, budgets).items():
                    best[name] = max(best.get(name, -math.inf), value)
    if not best:
        raise OptimiseError("comparator chain: no pair of lengths has its bias inside the gm/ID tables")
    return min(best, key=best.get)


def report(model, corners, budgets, lengths, values, law, network=None):
    """Figures at every corner, the worst corner of each, and the constraints with the least margin."""
    per_corner = []
    for corner in corners:
        found = figures(model, corner, lengths, values, law, network)
        per_corner.append({"corner": corner["name"], **{key: float(value) for key, value in found.items()},
                           "margins": {key: float(value) for key, value in margins(found, budgets).items()}})
    return {
        "corners": per_corner,
        "binding": optimise.binding(per_corner),
        "worst": {"offset_lsb": optimise.worst(per_corner, "offset_lsb", "max")["corner"],
                  "kick_lsb": optimise.worst(per_corner, "kick_lsb", "max")["corner"],
                  "noise_v": optimise.worst(per_corner, "noise_v", "max")["corner"],
                  "chain_gain": optimise.worst(per_corner, "chain_gain")["corner"]},
    }


def first_law(model, corners, scales, wiring, cell_um2):
    """Laws before any latch is simulated: the input pair alone from the mismatch table, its gate at the full
    oxide capacitance and no kick, so that the first minimum is a guess that the next pass corrects."""
    return {"input_v_um": mismatch.sigma_vt("nfet", 1.0, 1.0) / math.sqrt(2), "others_v": 0.0,
            "input_f_um2": {corner["name"]: model.cox(corner) for corner in corners},
            "kick_v_f_um2": {corner["name"]: 0.0 for corner in corners},
            "latch_fixed_um2": latchsizing.gate_area(latch.START) - fingers() * latch.START["input"]["w"]
            * latch.START["input"]["l"],
            "latch_fingers": fingers(), "mim_scale": scales, "wiring": wiring, "cell_um2": cell_um2,
            "source": "first guess"}


def fingers():
    return sum(1 for part in latch.devices(latch.START) if part[2] == "input")


def fitted(law, latch_section, predicted):
    """Laws read again from the latch as sized and simulated and the chain as predicted with ngspice."""
    sizes = latch_section["sizes"]
    area0 = sizes["input"]["w"] * sizes["input"]["l"]
    groups = latch_section["offset"]["groups_mv"]
    corners = predicted["corners"]
    return {**law,
            "input_v_um": groups["input"] * 1e-3 * math.sqrt(area0),
            "others_v": math.sqrt(sum((value * 1e-3) ** 2 for group, value in groups.items() if group != "input")),
            "input_f_um2": {name: entry["latch_input_ff"] * 1e-15 / (2 * area0) for name, entry in corners.items()},
            "kick_v_f_um2": {name: entry["peak_mv"] * 1e-3 * entry["node_ff"] * 1e-15 / area0
                             for name, entry in latch_section["kick"]["corners"].items()},
            "latch_fixed_um2": latch_section["gate_area_um2"] - law["latch_fingers"] * area0,
            "source": f"sar_latch at input W = {sizes['input']['w']:g} um L = {sizes['input']['l']:g} um"}


def networks(model, corners, lengths, drawn, law, network=None):
    """For the latch's search: the second preamplifier's output at every corner as a latch of given sizes
    sees it, and the chain's gain from XC."""
    def at(sizes):
        values = {**drawn, "latch_area": sizes["input"]["w"] * sizes["input"]["l"]}
        out = {}
        for corner in corners:
            found = figures(model, corner, lengths, values, law, network)
            load = found["load_ff"] * 1e-15
            out[corner["name"]] = {"r_ohm": 1 / (2 * math.pi * found["bandwidth_hz"] * load), "c_f": load,
                                   "c_az": found["c_az_f"], "output_v": found["output_v"], "a2": found["a2"],
                                   "c_in_f": found["latch_input_f"], "xc_to_latch": found["chain_gain"]}
        return out
    return at


def misses(predicted, budgets):
    """Each budget that the chain as predicted with ngspice misses, with its corner and figure."""
    out = []
    for name, entry in predicted["corners"].items():
        for key, limit, unit in (("offset_lsb", budgets["offset_max_lsb"], "LSB"),
                                 ("kick_lsb", budgets["kick_max_lsb"], "LSB"),
                                 ("noise_with_ktc_uv", budgets["noise_max_v"] * 1e6, "uV"),
                                 ("settle_us", budgets["settle_max_s"] * 1e6, "us")):
            if entry[key] > limit:
                out.append(f"{key} {entry[key]:.4g} {unit} at {name} over {limit:.4g}")
    return out


def size(tables, corners, timing, dac_power_nw, ktc_uv, law_mim, wiring=None, folder=comparatorchain.FOLDER):
    """The preamplifier, latch and comparator sections of sizing.json from one minimum of the chain's area.

    Each pass minimises on laws of the latch and of the latch's input read at the last pass's sizes, then
    sizes the latch to the minimum's offset target with ngspice and predicts the chain with ngspice; the
    passes stop once that prediction holds every budget at every corner and the minimum has settled.
    """
    model = optimise.TableModel(tables, flicker_table=flicker.read())
    wiring = wiring or {}
    budgets = comparator.budgets(corners, timing, dac_power_nw, ktc_uv)
    low_hz = 1e6 / timing["period_us"]
    design = {"wire_ff": wiring["preamp"]["out_ff"] if wiring.get("preamp") else optimise.WIRE_FF,
              "az_bottom": optimise.AZ_BOTTOM, "low_hz": low_hz}
    cell = comparatorcell.START
    cell_um2 = sum(w * l for *_, w, l in comparatorcell.devices(cell))
    scales = switches.mim_scales(corners, 5.0, 5.0, f"{folder}/mim_law")
    law = first_law(model, corners, scales, wiring.get("comparator"), cell_um2)
    passes = []
    for _ in range(PASSES):
        best = minimum(model, corners, budgets, law_mim.area_ff_um2, law, network=design)
        preamp = optimise.section(model, corners, best, law_mim, wiring.get("preamp"), low_hz)
        drawn = {"w_in": preamp["sizes"]["input"]["w"], "w_load": preamp["sizes"]["load"]["w"],
                 "current": preamp["tail_current_a"], "c_az": preamp["az"]["c_ff"] * 1e-15}
        lengths = {"input": preamp["sizes"]["input"]["l"], "load": preamp["sizes"]["load"]["l"]}
        target = latch_sigma(law, best["values"]["latch_area"])
        latch_section = rounded(latchsizing.size(model, corners, timing,
                                                  networks(model, corners, lengths, drawn, law, design), target,
                                                  kick_max_lsb=budgets["kick_max_lsb"]))
        chain = comparatorchain.section(model, corners, preamp, latch_section, timing, budgets, cell, folder,
                                        wiring.get("comparator"), dac_power_nw)
        missed = misses(chain["predicted"], budgets)
        passes.append({"law": law["source"], "area_um2": best["area_um2"], "binding": best["binding"],
                       "latch_target_mv": target * 1e3, "latch_sigma_mv": latch_section["offset"]["sigma_mv"],
                       "misses": missed})
        if not missed and len(passes) > 1 and abs(best["area_um2"] / passes[-2]["area_um2"] - 1) < SETTLED:
            break
        law = fitted(law, latch_section, chain["predicted"])
    else:
        reason = missed[0] if missed else f"the area still moves ({passes[-2]['area_um2']:.4g} to {passes[-1]['area_um2']:.4g} um2)"
        raise OptimiseError(f"comparator chain: after {PASSES} passes {reason}")
    chain["budgets"] = budgets
    chain["minimum"] = {
        "method": "scipy SLSQP on log sizes, every pair of preamplifier lengths",
        "pairs": best["tried"], "failed": best["failed"], "refused": best["refused"],
        "evaluations": best["evaluations"], "area_um2": best["area_um2"],
        "values": best["values"], "lengths": best["lengths"], "binding": best["binding"],
        "worst": best["worst"], "corners": best["corners"], "law": law, "passes": passes,
    }
    return preamp, latch_section, chain

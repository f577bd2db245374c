import hashlib
import math
import pathlib

from dolcap import chainsizing, comparator, comparatorbench, comparatorcell, optimise, switchtables
from dolcap.datasheet.common import (DatasheetError, digest, entries, listing, margin_text, named_signoff, named_sizing,
                                     numbers, paragraph, percent, read_limits, read_log, read_report, read_sizing,
                                     read_values, report_figure, report_input, spec_bound, spec_items, table, value,
                                     worst_logged)

DECK = ("current_ua", "hold_mv", "gain", "noise_uv")
POST = ("gain_ratio", "noise_uv_ratio", "current_ratio")
BUDGETS = ("offset_max_lsb", "kick_max_lsb", "noise_max_v", "current_max_a", "settle_max_s", "duty")
PREDICTED = ("gain", "a1", "a2", "latch_input_ff", "c_az_ff", "noise_uv", "ktc_noise_uv", "noise_with_ktc_uv",
             "tail_device_a", "supply_a", "offset_latch_lsb", "offset_switches_lsb", "offset_lsb", "kick_lsb",
             "settle_us", "window_us")
# the rows that the budgets take their shares of, with the figure that dolcap.comparator takes for each
ROWS = (("offset", "max", comparator.OFFSET_LSB), ("kickback_latch", "max", comparator.KICKBACK_LSB),
        ("power", "max", comparator.POWER_UW), ("enob", "min", comparator.ENOB_MIN))
# the minimum's variables: name, scale to the unit, unit and format
VARIABLES = {"w_in": ("input width", 1.0, "um", "{:.3f}"), "w_load": ("load width", 1.0, "um", "{:.3f}"),
             "current": ("tail current", 1e9, "nA", "{:.1f}"), "c_az": ("C_AZ", 1e15, "fF", "{:.2f}"),
             "latch_area": ("W L of one latch input finger", 1.0, "um2", "{:.2f}")}
PORTS = {
    "XC": ("input", "the comparator's input, from X through the isolation gate; held at VCM while CONV is low"),
    "VCM": ("input", "reference of the inputs and of the AZ switches"),
    "IBIAS": ("input", "bias current into the stacked reference; pulled to VSS while the tails are off"),
    "AZ1": ("input", "high holds preamp 2's inputs at VCM"),
    "AZ2": ("input", "high holds the latch's inputs at VCM"),
    "CONV": ("input", "high through the conversion; opens the XC gate"),
    "LATCH": ("input", "fires the latch"),
    "COMP": ("output", "the latch's decision"),
    "VDD": ("supply", "3.3 V"),
    "VSS": ("supply", "ground"),
}


def comparator_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", benches="benches/sar_core",
                       config="signoff/sar_core.toml"):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    limits = read_limits(config)
    try:
        every = switchtables.corners(switchtables.LIMITS)
    except switchtables.TableError as error:
        raise DatasheetError(str(error)) from None
    corners = [corner["name"] for corner in every]
    where = f"{sizing_path}: comparator"
    sizes, predicted, power, budgets, minimum = entries(
        sizing.get("comparator"), ("sizes", "predicted", "power_tt", "budgets", "minimum"), where)
    numbers(power, ("preamplifiers_nw", "reference_nw", "latch_nw", "total_nw", "with_dac_nw", "limit_nw"),
            f"{where}.power_tt")
    reference, per_corner, _ = entries(predicted, ("reference_a", "corners", "notes"), f"{where}.predicted")
    numbers(predicted, ("reference_a",), f"{where}.predicted")
    for name in corners:
        numbers(per_corner.get(name) if isinstance(per_corner, dict) else None, PREDICTED,
                f"{where}.predicted.corners.{name}")
    stage = sizing["preamp"]
    az, stage_sizes, tail_current, stage_area = entries(stage, ("az", "sizes", "tail_current_a", "area_um2"),
                                                        f"{sizing_path}: preamp")
    numbers(az, ("c_ff", "w_um", "l_um", "minimum_ff"), f"{sizing_path}: preamp.az")
    numbers(stage, ("tail_current_a", "area_um2"), f"{sizing_path}: preamp")
    headroom = stage_headroom(stage, corners, f"{sizing_path}: preamp.designed")
    latch_sizes, latch_gates, latch_offset = entries(sizing["latch"], ("sizes", "gate_area_um2", "offset"),
                                                     f"{sizing_path}: latch")
    numbers(sizing["latch"], ("gate_area_um2",), f"{sizing_path}: latch")
    latch_sigma = numbers(latch_offset, ("sigma_mv",), f"{sizing_path}: latch.offset")[0]
    try:
        parts = comparatorcell.devices(sizes)
        finger = latch_sizes["input"]["w"] * latch_sizes["input"]["l"]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{sizing_path}: {error}") from None

    # budgets, set again from the same rows and held to the file
    numbers(budgets, BUDGETS + ("low_vdd",), f"{where}.budgets")
    shares = dict(zip(comparator.SHARES, numbers(budgets.get("shares"), tuple(comparator.SHARES),
                                                 f"{where}.budgets.shares")))
    why = dict(zip(("noise_max_v", "current_max_a"), entries(budgets.get("why"), ("noise_max_v", "current_max_a"),
                                                             f"{where}.budgets.why")))
    timing = sizing["switches"].get("timing", {})
    dac_power = sizing.get("predicted", {}).get("dac_power_nw")
    ktc = sizing["switches"].get("predicted", {}).get("ktc_uv")
    try:
        again = comparator.budgets(every, timing, dac_power, ktc)
    except (KeyError, TypeError, comparator.BudgetError) as error:
        raise DatasheetError(f"{sizing_path}: the comparator's budgets cannot be set again ({error})") from None
    for key in BUDGETS:
        if not math.isclose(again[key], budgets[key], rel_tol=1e-4):
            raise DatasheetError(f"{where}.budgets: {key} is {budgets[key]}, dolcap.comparator gives {again[key]:.6g} "
                                 "(run dolcap size sar)")
    rows = {}
    for row, bound, constant in ROWS:
        rows[row] = spec_bound(limits, config, row, bound)
        if not math.isclose(rows[row], constant):
            raise DatasheetError(f"{config}: the {row} row's {bound} is {rows[row]}, the budgets take {constant}")
    for name in corners:
        if not math.isclose(per_corner[name]["window_us"], budgets["settle_max_s"] * 1e6, rel_tol=1e-4):
            raise DatasheetError(f"{where}.predicted.corners.{name}: window_us is {per_corner[name]['window_us']}, the "
                                 f"settling budget {budgets['settle_max_s'] * 1e6:.6g} us")

    # the minimum
    at = f"{where}.minimum"
    method, pairs, failed, refused, evaluations, least_area, values, lengths, binding, found, law, passes = entries(
        minimum, ("method", "pairs", "failed", "refused", "evaluations", "area_um2", "values", "lengths", "binding",
                  "corners", "law", "passes"), at)
    numbers(minimum, ("pairs", "evaluations", "area_um2"), at)
    entries(refused, ("count", "first"), f"{at}.refused")
    numbers(values, chainsizing.NAMES, f"{at}.values")
    numbers(lengths, ("input", "load"), f"{at}.lengths")
    numbers(law, ("input_v_um", "others_v", "latch_fixed_um2", "latch_fingers", "cell_um2"), f"{at}.law")
    source = entries(law, ("source",), f"{at}.law")[0]
    for key, listed in (("failed", failed), ("corners", found), ("binding", binding), ("passes", passes)):
        if not isinstance(listed, list):
            raise DatasheetError(f"{at}: '{key}' is not a list")
    if not passes:
        raise DatasheetError(f"{at}: no passes")
    margins_at = {entry.get("corner"): entry.get("margins") for entry in found if isinstance(entry, dict)}
    for name in corners:
        numbers(margins_at.get(name), chainsizing.MARGINS, f"{at}.corners.{name}.margins")
    drawn = {"w_in": stage_sizes["input"]["w"], "w_load": stage_sizes["load"]["w"], "current": tail_current,
             "c_az": az["c_ff"] * 1e-15, "latch_area": finger}
    for key in ("input", "load"):
        if lengths[key] != stage_sizes[key]["l"]:
            raise DatasheetError(f"{at}.lengths: {key} is {lengths[key]} um, preamp.sizes draws "
                                 f"{stage_sizes[key]['l']} um")
    for key, figure, label in (("current", tail_current, "preamp.tail_current_a"),
                               ("c_az", az["minimum_ff"] * 1e-15, "preamp.az.minimum_ff")):
        if not math.isclose(values[key], figure, rel_tol=1e-4):
            raise DatasheetError(f"{at}.values: {key} is {values[key]}, {label} gives {figure:.6g}")
    cell_area = sum(w * l for *_, w, l in parts)
    if not math.isclose(law["cell_um2"], cell_area, rel_tol=1e-4):
        raise DatasheetError(f"{at}.law: cell_um2 is {law['cell_um2']}, the cell's own devices give "
                             f"{cell_area:.6g} um2")
    target = chainsizing.latch_sigma(law, values["latch_area"]) * 1e3

    # binding constraints, at the minimum and as predicted at the drawn sizes
    held = {name: chainsizing.margins({**per_corner[name], "noise_v": per_corner[name]["noise_with_ktc_uv"] * 1e-6,
                                       "settle_s": per_corner[name]["settle_us"] * 1e-6, "current_a": tail_current,
                                       **headroom[name]}, budgets) for name in corners}
    least = {key: min(((name, held[name][key]) for name in corners), key=lambda item: item[1])
             for key in chainsizing.MARGINS}
    expected = [entry["constraint"] for entry in optimise.binding(
        [{"corner": name, "margins": margins_at[name]} for name in corners])]
    binding_rows = []
    for entry in binding:
        constraint, corner, margin = entries(entry, ("constraint", "corner", "margin"), f"{at}.binding")
        numbers(entry, ("margin",), f"{at}.binding")
        if constraint not in chainsizing.MARGINS or corner not in corners:
            raise DatasheetError(f"{at}.binding: no constraint {constraint} at {corner}")
        if not math.isclose(margin, margins_at[corner][constraint], rel_tol=1e-4, abs_tol=1e-6):
            raise DatasheetError(f"{at}.binding: {constraint} at {corner} has a margin of {margin}, the minimum's "
                                 f"corners give {margins_at[corner][constraint]}")
        binding_rows.append([constraint, margin_text(constraint, margin), corner,
                             margin_text(constraint, least[constraint][1]), least[constraint][0]])
    if sorted(row[0] for row in binding_rows) != sorted(expected):
        raise DatasheetError(f"{at}.binding: lists {listing([row[0] for row in binding_rows]) or 'nothing'}, the "
                             f"minimum's corners bind {listing(expected) or 'nothing'}")

    # each pass of the laws, the last one the minimum's
    pass_rows = []
    for number, entry in enumerate(passes, start=1):
        place = f"{at}.passes[{number}]"
        origin, area, bound, latch_target, sigma, missed = entries(
            entry, ("law", "area_um2", "binding", "latch_target_mv", "latch_sigma_mv", "misses"), place)
        numbers(entry, ("area_um2", "latch_target_mv", "latch_sigma_mv"), place)
        bound_text = listing([f"{item.get('constraint')} at {item.get('corner')}" for item in bound
                              if isinstance(item, dict)]) if isinstance(bound, list) else ""
        missed_text = listing([str(item) for item in missed]) if isinstance(missed, list) else str(missed)
        pass_rows.append([number, origin, f"{area:.2f}", f"{latch_target:.3f}", f"{sigma:.3f}", bound_text or "none",
                          missed_text or "none"])
    last = passes[-1]
    for key, figure, label in (("area_um2", least_area, "the minimum's area"),
                               ("latch_target_mv", target, "the law at the minimum's latch_area"),
                               ("latch_sigma_mv", latch_sigma, "latch.offset.sigma_mv")):
        if not math.isclose(last[key], figure, rel_tol=1e-4):
            raise DatasheetError(f"{at}.passes[{len(passes)}]: {key} is {last[key]}, {label} gives {figure:.6g}")
    if last["law"] != source:
        raise DatasheetError(f"{at}.passes[{len(passes)}]: law from {last['law']}, the minimum's law from {source}")

    # signoff run
    for name in ("sar_comparator.area_um2", "sar_comparator.wiring_fF", "spec.comparator_gain",
                 "spec.comparator_noise"):
        report_figure(report, report_path, name)
    report_input(report, report_path, "build/designs/sar_core/sar_comparator.tcl")
    deck_path = pathlib.Path(benches) / "comparator.sp"
    ran = report_input(report, report_path, f"{benches}/comparator.sp")
    if ran != hashlib.sha256(deck_path.read_bytes()).hexdigest():
        raise DatasheetError(f"{deck_path}: sha256 {digest(deck_path)}, the run read {ran[:12]} (run signoff again)")
    items = spec_items(report)
    for row in ("comparator_gain", "comparator_noise"):
        if row not in items:
            raise DatasheetError(f"{report_path}: no spec row {row}")
    values_csv = read_values(pathlib.Path(runs) / "values.csv")
    simulated, ratios = {}, {}
    for name in corners:
        folder = pathlib.Path(runs) / "chain" / name
        printed = read_log(folder / "run.log", DECK)
        simulated[name] = {key: value(printed, key) for key in DECK}
        posted = read_log(folder / "post.log", POST)
        ratios[name] = {key: value(posted, key) for key in POST}
    for row, key in (("comparator_gain", "gain_ratio"), ("comparator_noise", "noise_uv_ratio")):
        logged = {name: (pathlib.Path(runs) / "chain" / name / "post.log", ratios[name][key]) for name in corners}
        worst_logged(row, key, logged, values_csv, pathlib.Path(runs) / "values.csv", report, report_path, 1e-6)
    drawn_area = report_figure(report, report_path, "sar_comparator.area_um2")

    # tables
    sizing_run = named_sizing(sizing_path)
    typical = next(corner["vdd"] for corner in every if corner["name"] == "tt")
    switch = comparator.AZ_SWITCH
    budget_rows = [
        ["offset at XC", f"at most {budgets['offset_max_lsb']:.2f}", "LSB",
         f"{shares['offset']:g} of the offset row, the latch's {comparator.SIGMAS:g} sigma and both AZ switch pairs"],
        ["kick at XC", f"at most {budgets['kick_max_lsb']:.2f}", "LSB",
         f"{shares['kickback_latch']:g} of the kickback_latch row, the latch's kick over the chain's gain"],
        ["noise at XC with kT/C", f"at most {budgets['noise_max_v'] * 1e6:.0f}", "uV rms",
         f"{why['noise_max_v']} at {comparator.SAMPLE_DBFS:g} dBFS, after quantisation and the kT/C of X"],
        ["tail current of each stage", f"at most {budgets['current_max_a'] * 1e9:.0f}", "nA",
         f"{why['current_max_a']}, two stages at {typical:g} V"],
        ["settling to the latch", f"at most {budgets['settle_max_s'] * 1e6:.2f}", "us",
         f"{shares['decision']:g} of a bit cycle, a {comparator.DECISION_SWING_V:g} V swing to a quarter LSB"],
    ]
    variable_rows = [[label, style.format(values[key] * scale), style.format(drawn[key] * scale), unit]
                     for key, (label, scale, unit, style) in VARIABLES.items()]
    variable_rows += [[f"{key} length", f"{lengths[key]:g}", f"{stage_sizes[key]['l']:g}", "um"]
                      for key in ("input", "load")]
    bounds = []
    for key, (label, scale, unit, style) in VARIABLES.items():
        low, high = chainsizing.BOUNDS[key]
        for side, limit, reached in (("lower", low, values[key] <= low * (1 + 1e-6)),
                                     ("upper", high, values[key] >= high * (1 - 1e-6))):
            if reached:
                bounds.append(f"The {label} sits at its {side} bound of {style.format(limit * scale)} {unit}.")
    counted = 2 * stage_area + latch_gates + cell_area
    area_rows = [
        ["counted area at the minimum", f"{least_area:.2f}", "um2"],
        ["counted area at the drawn sizes", f"{counted:.2f}", "um2"],
        ["both preamplifiers with their four AZ capacitors", f"{2 * stage_area:.2f}", "um2"],
        ["latch gates", f"{latch_gates:.2f}", "um2"],
        ["the cell's own devices", f"{cell_area:.2f}", "um2"],
        ["C_AZ at the minimum", f"{az['minimum_ff']:.2f}", "fF"],
        [f"C_AZ drawn, {az['w_um']:g} um by {az['l_um']:g} um", f"{az['c_ff']:.2f}", "fF"],
        ["drawn sar_comparator", f"{drawn_area:.1f}", "um2"],
        ["drawn sar_comparator against the counted area", f"{drawn_area / counted:.1f}", "x"],
    ]
    figure_rows = [[name, *(f"{per_corner[name][key]:.3f}" for key in ("offset_latch_lsb", "offset_switches_lsb",
                                                                       "offset_lsb", "kick_lsb")),
                    *(f"{per_corner[name][key]:.1f}" for key in ("noise_uv", "ktc_noise_uv", "noise_with_ktc_uv")),
                    f"{per_corner[name]['settle_us']:.2f}"] for name in corners]
    figure_rows.append(["budget", "", "", f"{budgets['offset_max_lsb']:.3f}", f"{budgets['kick_max_lsb']:.3f}", "", "",
                        f"{budgets['noise_max_v'] * 1e6:.1f}", f"{budgets['settle_max_s'] * 1e6:.2f}"])
    missed = chainsizing.misses({"corners": {name: per_corner[name] for name in corners}}, budgets)
    closest = min(("offset", "kick", "noise", "settling"), key=lambda key: least[key][1])
    verdict = (f"The prediction misses the budgets in {listing(missed)}." if missed else
               f"The prediction holds every budget at every corner, and {closest} has the least margin, "
               f"{percent(least[closest][1])} at {least[closest][0]}.")
    refused_text = (f" (first: {refused['first']})." if refused["first"] else ".")
    failed_text = ""
    if failed:
        stopped, message = entries(failed[0], ("lengths", "message"), f"{at}.failed")
        first = listing([f"{length:g}" for length in numbers(stopped, ("input", "load"), f"{at}.failed")])
        failed_text = (f" {len(failed)} {'pair' if len(failed) == 1 else 'pairs'} stopped on an error, the first "
                       f"at L = {first} um ({message}).")

    text = [
        "sar_comparator",
        "--------------",
        "",
        paragraph("sar_comparator is the auto-zeroed comparator: two sar_preamp stages with output offset "
                  "storage and sar_latch, drawn as one cell that places the three as subcells. Preamp 1 takes XC "
                  "on INP and VCM on INN. Its outputs (O1P, O1N) drive preamp 2's inputs (I2P, I2N) through C_AZ1, "
                  "and preamp 2's outputs (O2P, O2N) drive the latch's inputs (LP, LN) through C_AZ2. While AZ1 is "
                  "high the AZ switches hold preamp 2's inputs at VCM, and while AZ2 is high the latch's inputs; "
                  "each AZ capacitor then keeps the amplified offset of the stage that drives it through the "
                  "conversion. A transmission gate holds XC at VCM while CONV is low, so that XC does not float "
                  "through az1 and az2. The eight nets named above are labelled on metal in the cell's top level."),
        paragraph(f"IBIAS flows into two tail-sized devices in series, so that each tail device carries about "
                  f"twice IBIAS. The sizing sweeps that mirror at every corner and sets IBIAS to "
                  f"{reference * 1e9:.2f} nA, which gives the preamplifier's {tail_current * 1e9:.1f} "
                  "nA of tail current at tt. A NOR of AZ1, AZ2 and CONV pulls IBIAS, and with it both tails, to VSS "
                  "outside those phases; IBIAS still flows then, into the pull-down."),
        table(["port", "direction", "function"], [[name, *PORTS[name]] for name in comparatorcell.PORTS]),
        paragraph(f"Sizes from {sizing_run}. The four AZ capacitors are kit MIM of "
                  f"{az['w_um']:g} x {az['l_um']:g} um ({az['c_ff']:.1f} fF). The drawn cell is "
                  f"{drawn_area:.1f} um2 with "
                  f"{report_figure(report, report_path, 'sar_comparator.wiring_fF'):.1f} fF of extracted wiring of "
                  "its own level."),
        table(["group", "instances", "type", "W (um)", "L (um)"],
              [[group, ", ".join(part[0] for part in members), members[0][1], f"{members[0][7]:g}",
                f"{members[0][8]:g}"] for group, members in _grouped(parts).items()]),
        "Budgets",
        "~~~~~~~",
        "",
        paragraph("The comparator's budgets hold the whole chain from XC to the latch's decision. Each is a share of "
                  "a row of the specification and holds at every corner, the offset and the kick in LSB of the "
                  f"corner's own supply. The offset row allows {rows['offset']:g} LSB, the kickback_latch row "
                  f"{rows['kickback_latch']:g} LSB and the power row {rows['power']:g} uW at tt. Budgets from "
                  f"{sizing_run}."),
        table(["budget", "limit", "unit", "set by"], budget_rows),
        paragraph("The offset left at XC after auto-zero is"),
        f"   V_os = {comparator.SIGMAS:g} sigma_latch / (A1 a1 A2 a2) + dQ / (C_AZ A1) x (1 + 1 / (a1 A1))",
        "",
        paragraph("where sigma_latch is the latch's offset (one sigma), A1 and A2 are the gains of the two stages, "
                  "a1 and a2 the couplings of C_AZ1 and C_AZ2 onto the inputs that they drive, and dQ the charge "
                  "mismatch of one AZ switch as it opens. The first AZ switch pair's charge is divided by C_AZ1 and "
                  "A1, the second pair's by C_AZ2 and the gain up to preamp 2's input as well. The AZ switch is "
                  f"{switch['w']:g} um by {switch['l']:g} um with a charge mismatch of "
                  f"{percent(switch['mismatch'], 0)} of its channel charge. The noise budget takes ENOB "
                  f"{rows['enob']:g} of the enob row with {comparator.ENOB_MARGIN:g} bit to spare, less the "
                  f"quantisation noise and the {ktc:.2f} uV kT/C of X. The current is {shares['power']:g} of the power "
                  f"row less the DAC's {dac_power:.1f} nW, over two stages at duty {budgets['duty']:g}. The chain must "
                  f"bring a swing of {comparator.DECISION_SWING_V:g} V at the latch's inputs within half of 0.5 LSB "
                  f"times its gain in {shares['decision']:g} of the {timing['bit_cycle_us']:g} us bit cycle."),
        "Area minimum",
        "~~~~~~~~~~~~",
        "",
        paragraph("The sizes of both preamplifiers, their AZ capacitors and the latch's input pair are one minimum "
                  "of the comparator's area that holds every budget at every corner. The minimiser is "
                  f"{method}. For each of the {pairs} pairs of input and load lengths from the gm/ID tables it varies "
                  "the input width, the load width, the tail current, C_AZ and the W L of one input finger of the "
                  "latch, from which the latch's offset, input capacitance and kick follow. The tail and the pair "
                  f"must also stay saturated, with at least {optimise.TAIL_HEADROOM_V:g} V across the tail and "
                  f"{optimise.DRAIN_MARGIN_V:g} V of drain margin. Every constraint keeps "
                  f"{percent(optimise.MARGIN, 0)} of margin at the minimum, so that the widths rounded up to the "
                  f"{optimise.GRID * 1000:g} nm grid, and the AZ capacitor taken as the smallest square MIM on the "
                  f"grid, still meet the budgets. The search made {evaluations} constraint evaluations in all, in "
                  f"which the tables refused a size {refused['count']} times" + refused_text + failed_text
                  + "".join(f" {sentence}" for sentence in bounds)),
        table(["variable", "at the minimum", "drawn", "unit"], variable_rows),
        paragraph("The latch's laws are read again at each pass from the latch as the last pass sized it with "
                  "ngspice: the part of its offset that scales as 1 / sqrt(W L) of the input finger and the rest, "
                  "its input capacitance per um2 in reset and its kick times the node's capacitance per um2. The "
                  "first pass takes the input pair alone from the mismatch table, at the full oxide capacitance and "
                  "with no kick. The passes end once the chain as predicted with ngspice holds every budget at "
                  f"every corner and the area has moved by less than {percent(chainsizing.SETTLED, 0)}. At the "
                  f"minimum the law, from {source}, gives {law['input_v_um'] * 1e3:.2f} mV um / sqrt(W L) for the "
                  f"input pair and {law['others_v'] * 1e3:.2f} mV for the other devices, so the minimum's finger of "
                  f"{values['latch_area']:.2f} um2 sets the latch a target of {target:.3f} mV, one sigma. The latch "
                  f"as sized reaches {latch_sigma:.3f} mV (sar_latch, Offset)."),
        table(["pass", "laws from", "area (um2)", "latch target (mV)", "latch sigma (mV)", "binding", "misses"],
              pass_rows),
        paragraph(f"The constraints within {percent(optimise.BINDING, 0)} of their budget at the minimum, with the "
                  "least margin of each as predicted at the drawn sizes, from "
                  f"{sizing_run}:"),
        table(["constraint", "margin at the minimum", "corner", "margin as drawn", "corner"], binding_rows),
        paragraph("The counted area is the gate area of every device of both preamplifiers, the latch and the "
                  "cell's own level, and the four AZ capacitors at the MIM's area capacitance. It does not count "
                  "the layout's overhead of diffusion, contacts, wells, guard rings and wiring. The drawn cell's "
                  f"area is from {named_signoff(report, 'the drawn sar_comparator')}."),
        table(["figure", "value", "unit"], area_rows),
        "Prediction and bench",
        "~~~~~~~~~~~~~~~~~~~~",
        "",
        paragraph("The prediction takes the gain from XC to the latch's inputs as A1 a1 A2 a2, with each stage's "
                  "designed gain. The coupling a1 sets C_AZ1, at the corner's MIM capacitance, against the "
                  "tables' gate and Miller capacitance of preamp 2's input, a2 sets C_AZ2 against the latch's "
                  "input capacitance while it resets, which an ngspice AC run of the schematic latch gives (its "
                  "tail is off, so its input pair's channels are barely formed). Both take the wiring of the "
                  "extracted sar_comparator by role: the part to the driving node adds to the AZ capacitor, the "
                  "part to the other input counts twice, the part to preamp 2's outputs counts with its Miller "
                  "factor, and the rest loads the node (designs/sar_core/parasitics.json). The noise is that of "
                  "both stages at XC: the thermal part over the two stages' poles, the second moved by its "
                  "lighter load, and the 1/f part from 2 kHz, the conversion rate, up through the same poles, "
                  "with each device's 1/f law from the flicker table (tables/flicker.csv)."),
        paragraph("The bench holds the comparator in the conversion state (CONV high, AZ1, AZ2 and LATCH low) and "
                  "reads the gain at 1 kHz and the noise from 2 kHz, the conversion rate, up. Its AZ switches are "
                  "held just into weak inversion by a replica of their size carrying 0.5 pA, about 50 Gohm to "
                  "VCM, in place of the charge that az1 and az2 leave on the floating nodes, because the DC point "
                  "needs a path there; the latch's inputs are printed as hold_mv, their distance from VCM, and "
                  f"the post step refuses more than {comparatorbench.HOLD_MV:g} mV. The rows hold the gain to the "
                  "locked 15 % of preamp_gain and the noise to the 25 % of comparator_noise_uv."),
        table(["corner", "gain predicted", "gain simulated", "noise predicted (uV)", "noise simulated (uV)",
               "supply predicted (nA)", "supply simulated (nA)"],
              [[name, f"{per_corner[name]['gain']:.1f}", f"{simulated[name]['gain']:.1f}",
                f"{per_corner[name]['noise_uv']:.1f}", f"{simulated[name]['noise_uv']:.1f}",
                f"{per_corner[name]['supply_a'] * 1e9:.0f}", f"{simulated[name]['current_ua'] * 1e3:.0f}"]
               for name in corners]),
        paragraph(f"Worst ratios: gain {report_figure(report, report_path, 'spec.comparator_gain'):.3f}, noise "
                  f"{report_figure(report, report_path, 'spec.comparator_noise'):.3f} (each at most 1). Run: "
                  f"{named_signoff(report, 'the drawn sar_comparator with its sar_preamp and sar_latch')}."),
        "Against the budgets",
        "~~~~~~~~~~~~~~~~~~~",
        "",
        paragraph(f"Referred to XC over the predicted gain, the latch's offset ({comparator.SIGMAS:g} sigma of its "
                  "predicted sigma, so that all 50 samples of the offset row hold), both AZ switch pairs' charge and "
                  "the latch's predicted kick come to the figures below, the two offset terms added as worst "
                  "cases. The noise adds to the thermal and 1/f noise the kT/C of both AZ samples, each on its node's whole "
                  "capacitance, referred to XC. The settling is the time for the chain's two poles to bring a swing of "
                  f"{comparator.DECISION_SWING_V:g} V at the latch's inputs within half of 0.5 LSB times the chain's "
                  f"gain. Figures from {sizing_run}, with each budget in the last row."),
        table(["corner", "latch offset (LSB)", "switches (LSB)", "offset (LSB)", "kick (LSB)", "thermal and 1/f (uV)",
               "kT/C (uV)", "noise (uV)", "settling (us)"], figure_rows),
        paragraph(verdict),
        paragraph(f"The comparator's power at tt over a conversion is predicted at {power['total_nw']:.0f} nW: "
                  f"{power['preamplifiers_nw']:.0f} nW in the two preamplifiers while their tails are on (duty "
                  f"{budgets['duty']:g}), {power['reference_nw']:.0f} nW of IBIAS, which flows all "
                  f"the time and counts at VDD, and {power['latch_nw']:.0f} nW in the latch, from its charge a "
                  f"decision in the latch's sizing transient. With the DAC's {sizing['predicted']['dac_power_nw']:.1f} "
                  f"nW that is {power['with_dac_nw']:.0f} nW against the power row's {power['limit_nw']:.0f} nW; the "
                  "power bench of the assembled core is not built yet."),
    ]
    return text


def stage_headroom(stage, corners, where):
    """Each corner's tail and pair headroom of the preamplifier as designed."""
    listed = entries(stage, ("designed",), where)[0]
    by_corner = {entry.get("corner"): entry for entry in entries(listed, ("corners",), where)[0]
                 if isinstance(entry, dict)}
    return {name: dict(zip(("tail_headroom_v", "pair_headroom_v"), numbers(
        by_corner.get(name), ("tail_headroom_v", "pair_headroom_v"), f"{where}.{name}"))) for name in corners}


def _grouped(parts):
    grouped = {}
    for part in parts:
        grouped.setdefault(part[2], []).append(part)
    return grouped

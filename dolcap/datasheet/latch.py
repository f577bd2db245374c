import hashlib
import json
import math
import pathlib

from dolcap import chainsizing, comparator, latch, latchbench, latchvariants, mismatch, switchtables
from dolcap.datasheet.common import (DatasheetError, digest, entries, figure_path, named_signoff, named_sizing,
                                     numbers, paragraph, read_limits, read_log, read_report, read_sizing, read_values,
                                     report_figure, report_input, spec_bound, spec_items, table, value, worst_logged)

KICK_POST = ("latch_input_lsb", "latch_input_mv", "after_reset_lsb", "after_reset_mv", "gain")
PORTS = {
    "INP": ("input", "met2", "positive input, a far plate of C_AZ2 in the comparator"),
    "INN": ("input", "met2", "negative input"),
    "LATCH": ("input", "met2", "high fires the latch, low resets it"),
    "COMP": ("output", "met2", "high when INP was above INN at the last firing; high during reset"),
    "VDD": ("supply", "met1", "3.3 V"),
    "VSS": ("supply", "met1", "ground and p-tap ring"),
}
ROLES = {
    "input": "input pair (quad between dummies)",
    "tail": "first-stage tail on LATCHD",
    "isolation": "M3, M4: join P and Q to X and Y while fired",
    "hold": "M10, M11: hold P and Q at VDD in reset",
    "precharge": "precharge of X and Y",
    "release": "X and Y release DP and DN",
    "cross_n": "cross-coupled nfets (quad between dummies)",
    "cross_p": "cross-coupled pfets",
    "tail2": "second-stage tail on LATCHB",
    "clock": "clock inverters, nfets",
    "clock_p": "clock inverters, pfets",
    "output": "output inverters, nfets",
    "output_p": "output inverters, pfets",
}


def read_json(path):
    path = pathlib.Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg})") from None


def latch_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", config="signoff/sar_core.toml",
                  benches="benches/sar_core", mismatch_path=mismatch.TABLE, variants_path=latchvariants.OUT,
                  figure=latchvariants.FIGURE):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    limits = read_limits(config)
    try:
        every = switchtables.corners(switchtables.LIMITS)
    except switchtables.TableError as error:
        raise DatasheetError(str(error)) from None
    corners = [corner["name"] for corner in every]
    where = f"{sizing_path}: latch"
    section = sizing["latch"]
    sizes, area, offset, chain, kick, timing, decision = entries(
        section, ("sizes", "gate_area_um2", "offset", "chain", "kick", "timing", "decision"), where)
    target, sigma, groups, search = entries(offset, ("target_mv", "sigma_mv", "groups_mv", "search"), f"{where}.offset")
    numbers(offset, ("target_mv", "sigma_mv"), f"{where}.offset")

    # the offset target and the kick budget that the chain's minimum set
    chosen = f"{sizing_path}: comparator.minimum"
    law, values = entries(entries(sizing.get("comparator"), ("minimum",), f"{sizing_path}: comparator")[0],
                          ("law", "values"), chosen)
    numbers(law, ("input_v_um", "others_v"), f"{chosen}.law")
    finger = numbers(values, ("latch_area",), f"{chosen}.values")[0]
    wanted = chainsizing.latch_sigma(law, finger) * 1e3
    if not math.isclose(target, wanted, rel_tol=1e-4):
        raise DatasheetError(f"{where}.offset: target {target} mV, the chain's minimum sets {wanted:.6g} mV "
                             "(run dolcap size sar)")
    predicted_kick, budget, referred = entries(kick, ("corners", "budget_lsb", "at_xc_lsb"), f"{where}.kick")
    numbers(kick, ("budget_lsb",), f"{where}.kick")
    kick_max = numbers(sizing["comparator"].get("budgets"), ("kick_max_lsb",),
                       f"{sizing_path}: comparator.budgets")[0]
    if not math.isclose(budget, kick_max, rel_tol=1e-4):
        raise DatasheetError(f"{where}.kick: budget_lsb is {budget}, the chain's budget kick_max_lsb is {kick_max}")
    for corner in every:
        name = corner["name"]
        peak = numbers(predicted_kick.get(name) if isinstance(predicted_kick, dict) else None, ("peak_mv",),
                       f"{where}.kick.corners.{name}")[0]
        gain = numbers(chain.get(name) if isinstance(chain, dict) else None, ("xc_to_latch",),
                       f"{where}.chain.{name}")[0]
        at_xc = numbers(referred, (name,), f"{where}.kick.at_xc_lsb")[0]
        if not math.isclose(at_xc, peak * 1e-3 / gain / comparator.lsb(corner["vdd"]), rel_tol=1e-4):
            raise DatasheetError(f"{where}.kick.at_xc_lsb: {name} is {at_xc} LSB, the peak of {peak} mV over the "
                                 f"gain of {gain} gives {peak * 1e-3 / gain / comparator.lsb(corner['vdd']):.6g} LSB")
    fire, reset = entries(timing, ("fire_share", "reset_share"), f"{where}.timing")
    try:
        parts = latch.devices(sizes)
    except ValueError as error:
        raise DatasheetError(f"{sizing_path}: {error}") from None
    law = read_json(mismatch_path)
    for kind in latch.MODELS:
        entries(law.get(kind), ("a_vt_pair_mv_um", "a_vt_single_mv_um", "a_beta_pair_pct_um", "fit", "left_out"),
                f"{mismatch_path}: {kind}")
    variants, held = entries(read_json(variants_path), ("variants", "offset"), variants_path)
    for name in latchvariants.VARIANTS:
        entries(variants.get(name), KICK_POST, f"{variants_path}: {name}")
    own_offset = entries(held.get("sar_latch"), ("offset_mv",), f"{variants_path}: offset.sar_latch")[0]
    unheld = entries(held.get("without M10 and M11"), ("offset_mv",), f"{variants_path}: offset.without M10 and M11")[0]
    if not isinstance(own_offset, (int, float)):
        raise DatasheetError(f"{variants_path}: offset.sar_latch has no offset_mv")
    held_text = (f"has an offset of {unheld:.2f} mV" if isinstance(unheld, (int, float)) else
                 "decides a 1 mV input the wrong way (" + str(held["without M10 and M11"].get("reason", "")) + ")")
    if not pathlib.Path(figure).exists():
        raise DatasheetError(f"{figure}: file not found (run dolcap kick-variants)")

    # signoff run
    for name in ("sar_latch.area_um2", "sar_latch.wiring_fF", "spec.kickback_latch", "spec.latch_offset"):
        report_figure(report, report_path, name)
    deck_path = pathlib.Path(benches) / "kickback.sp"
    report_input(report, report_path, "build/designs/sar_core/sar_latch.tcl")
    ran = report_input(report, report_path, f"{benches}/kickback.sp")
    if ran != hashlib.sha256(deck_path.read_bytes()).hexdigest():
        raise DatasheetError(f"{deck_path}: sha256 {digest(deck_path)}, the run read {ran[:12]} (run signoff again)")
    items = spec_items(report)
    for row in ("kickback_latch", "latch_offset"):
        if row not in items:
            raise DatasheetError(f"{report_path}: no spec row {row}")
    limit_kick = spec_bound(limits, config, "kickback_latch", "max")
    limit_offset = spec_bound(limits, config, "latch_offset", "max")
    values = read_values(pathlib.Path(runs) / "values.csv")
    measured = {}
    for name in corners:
        folder = pathlib.Path(runs) / "kickback" / name
        posted = read_log(folder / "post.log", KICK_POST)
        measured[name] = {key: value(posted, key) for key in KICK_POST}
    logged = {name: (pathlib.Path(runs) / "kickback" / name / "post.log", measured[name]["latch_input_lsb"])
              for name in corners}
    worst = worst_logged("kickback_latch", "latch_input_lsb", logged, values, pathlib.Path(runs) / "values.csv",
                         report, report_path, 1e-6)
    sampled = [entry for (row, place), entry in values.items() if row == "latch_offset"]
    if len(sampled) != 1:
        raise DatasheetError(f"{runs}/values.csv: {len(sampled)} latch_offset rows, not one")
    measured_sigma = report_figure(report, report_path, "spec.latch_offset")
    if not math.isclose(measured_sigma, sampled[0], rel_tol=1e-6):
        raise DatasheetError(f"{report_path}: spec.latch_offset is {measured_sigma}, values.csv has {sampled[0]}")

    # the text
    fault = report.get("checks", {}).get("faults", {}).get("items", [])
    fault = next((item for item in fault if item.get("name") == "latch_no_hold"), None)
    text = [
        "sar_latch",
        "---------",
        "",
        paragraph("sar_latch is the comparator's latch, after the low kick-back latch of the reference design "
                  "(\"A 455 nW 220 fJ/conversion-step 12 bits 2 kS/s SAR ADC for portable biopotential acquisition "
                  "systems\", section 3.2). It is a two-stage dynamic latch of 5 V devices with no DC path from "
                  "VDD to VSS in either state, so at rest it draws only leakage. The first stage is an nfet input "
                  "pair with a weak clocked tail, whose drains P and Q are "
                  "joined to the regenerating nodes X and Y by M3 and M4 while the latch is fired. X and Y fall at "
                  "rates set by the inputs and release a cross-coupled second stage (DP, DN), whose static "
                  "inverters give COMP at full swing. While the latch resets, M3 and M4 are open, M5 and M6 "
                  "precharge X and Y, and M10 and M11 hold P and Q at VDD apart from them, so that the input pair "
                  "starts every decision in saturation and the input pair's drains take no part in the reset of "
                  "the regenerating nodes."),
        paragraph("The reference design's Fig. 7 is not in the copy used here, so the devices follow the "
                  "section's description of their roles. That description keeps the drains still through reset "
                  "at the level the decision leaves them. In this latch they fall during the decision and return "
                  "to VDD at reset, because drains held where the decision leaves them start the next decision "
                  "in triode, and the first stage then no longer outruns the second (the three latches under "
                  "Kick show it)."),
        paragraph(f"LATCH rises at {fire:g} of each bit cycle, once the preamplifiers have settled, and falls at "
                  f"{reset:g} of it. COMP is valid from the decision until LATCH falls, and reads high during reset. "
                  "Two inverters inside the cell make LATCHB and LATCHD, so that the holders let go of P and Q "
                  "as the tail, M3 and M4 close, and take them again as they open."),
        table(["port", "direction", "layer", "function"], [[name, *PORTS[name]] for name in latch.PORTS]),
        "Sizes",
        "~~~~~",
        "",
        paragraph(f"Sizes from {named_sizing(sizing_path)}. Every device is sky130_fd_pr__nfet_g5v0d10v5 or "
                  f"pfet_g5v0d10v5 of one finger with its body on its rail. The gate area is {area:.1f} um2; the "
                  f"drawn cell is {report_figure(report, report_path, 'sar_latch.area_um2'):.1f} um2 with "
                  f"{report_figure(report, report_path, 'sar_latch.wiring_fF'):.1f} fF of extracted wiring."),
    ]
    grouped = {}
    for name, kind, group, *_, w, l in parts:
        grouped.setdefault(group, []).append((name, kind, w, l))
    text.append(table(["group", "role", "instances", "type", "W (um)", "L (um)"],
                      [[group, ROLES.get(group, group), ", ".join(name for name, *_ in members), members[0][1],
                        f"{members[0][2]:g}", f"{members[0][3]:g}"] for group, members in grouped.items()]))

    # mismatch
    text += ["Mismatch", "~~~~~~~~", "",
             paragraph(f"The threshold mismatch comes from {law.get('generator', 'dolcap mismatch')}, a Monte Carlo "
                       f"of {law.get('pairs_per_size')} pairs a size at tt in the model set that signoff loads "
                       f"(section {law.get('section')} of libs.tech/combined), fitted to the Pelgrom law "
                       "sigma = A_vt / sqrt(W L) for the difference of a pair. One size of each device is left out "
                       "of the fit and held to its own Monte Carlo within three sampling errors. The kit draws no "
                       "mobility mismatch of its own, so the current factor's small spread follows the threshold "
                       "and is not used.")]
    rows = []
    for kind in latch.MODELS:
        entry = law[kind]
        left = entry["left_out"]
        rows.append([kind, f"{entry['a_vt_pair_mv_um']:.2f}", f"{entry['a_vt_single_mv_um']:.2f}",
                     f"{left['w_um']:g} x {left['l_um']:g}", f"{left['measured_dvt_mv']:.2f}",
                     f"{left['predicted_dvt_mv']:.2f}"])
    text.append(table(["device", "A_vt pair (mV um)", "A_vt device (mV um)", "left out (um)", "measured (mV)",
                       "law (mV)"], rows))

    # offset
    share_rows = [[group, f"{figure_mv:.3f}"] for group, figure_mv in sorted(groups.items(), key=lambda item: -item[1])
                  if figure_mv >= 0.001]
    text += ["Offset", "~~~~~~", "",
             paragraph("The offset is predicted over every device that sees the input, not the input pair alone. "
                       "The sizing moves the gate of each device in turn by 1 mV in an ngspice transient of the "
                       "schematic at tt and reads how far that moves the decision against a 1 mV input, in the "
                       "linear part of regeneration. Each device's threshold sigma from the fitted law, times that "
                       "sensitivity, adds in power. The least input pair that meets the target is searched at each "
                       "swept length. The other devices stay at their starting sizes. The target comes from the "
                       "comparator's area minimum (sar_comparator, Area minimum). It is the offset that the latch's "
                       f"law gives for the minimum's input finger of {finger:.2f} um2."),
             table(["group", "part of the offset (mV, one sigma)"], share_rows),
             table(["input L (um)", "least W (um)", "offset (mV)", "gate area (um2)"],
                   [[length, *((f"{entry['w_um']:g}", f"{entry['sigma_mv']:.3f}", f"{entry['gate_area_um2']:.2f}")
                               if "w_um" in entry else ("refused", "", ""))] for length, entry in search.items()]),
             paragraph(f"Predicted sigma {sigma:.2f} mV against the target of {target:.2f} mV. The project row "
                       f"latch_offset measures it on the extracted cell over 50 mismatch samples at tt, each found by "
                       f"12 halvings of an 80 mV input range (0.02 mV): sigma {measured_sigma:.2f} mV (at most "
                       f"{limit_offset:g} mV), {measured_sigma / sigma:.2f} of the prediction. The sampling error of "
                       f"a sigma over 50 samples is about 10 %. Run: {named_signoff(report, 'the drawn sar_latch')}.")]

    # kick
    gains = entries(sizing.get("comparator", {}).get("predicted"), ("corners",), f"{sizing_path}: comparator")[0]
    rows = [[name, f"{gains[name]['gain']:.1f}", f"{measured[name]['gain']:.1f}",
             f"{predicted_kick[name]['peak_mv']:.2f}", f"{measured[name]['latch_input_mv']:.2f}",
             f"{referred[name]:.4f}", f"{measured[name]['latch_input_lsb']:.4f}",
             f"{measured[name]['after_reset_lsb']:.4f}"] for name in corners]
    highest = max(corners, key=lambda name: referred[name])
    text += ["Kick", "~~~~", "",
             paragraph("The kick bench runs the extracted sar_core, in which sar_comparator's two sar_preamp with "
                       "output offset storage drive sar_latch, through sampling, az1 and az2 and one bit cycle, at "
                       "every corner. X sits 0.1 LSB from VCM through the decision, so that regeneration is slow, "
                       "above it in one core and below it in another: a first pass of the bench finds how far the "
                       "end of sampling and the isolation gate's closing move X, and the second samples an input "
                       "shifted back by that much. The figure is the peak "
                       "differential disturbance at the latch's inputs, the far plates of C_AZ2, from just before "
                       "LATCH rises until the next bit cycle, divided by the gain from X to them measured in the "
                       "same run from the difference of the two cores' latch inputs. The part still there when "
                       "the next bit cycle starts is given beside it. The predicted kick is the sizing's transient of the "
                       "schematic latch behind the second stage's output impedance and C_AZ2, and the predicted gain "
                       "that of sar_comparator's section, both without layout parasitics. The sizing refers the "
                       "predicted kick to XC over the chain's gain from the tables, and holds it to the chain's kick "
                       f"budget of {budget:g} LSB (sar_comparator, Budgets)."),
             table(["corner", "gain predicted", "gain measured", "kick predicted (mV)", "kick measured (mV)",
                    "kick predicted (LSB)", "kick measured (LSB)", "after reset (LSB)"], rows),
             paragraph(f"The worst corner is {worst} with {measured[worst]['latch_input_lsb']:.4f} LSB (at most "
                       f"{limit_kick:g} LSB), "
                       + ("within" if measured[worst]["latch_input_lsb"] <= budget else "over")
                       + f" the chain's budget of {budget:g} LSB. The prediction is at most "
                       f"{referred[highest]:.4f} LSB, at {highest}. Run: "
                       f"{named_signoff(report, 'the drawn sar_latch and sar_preamp')}.")]
    names = list(latchvariants.VARIANTS)
    text += [paragraph("The same bench at tt on three latches of schematic netlists, from "
                       f"``{latchvariants.COMMAND}`` (outside CI): this latch, the latch without M10 and M11, and "
                       "the conventional latch without M3, M4, M10 and M11, as the reference design's Fig. 8 "
                       "compares them. The conventional latch's drains step at reset and kick the inputs by "
                       f"{variants[names[2]]['latch_input_mv']:.1f} mV. Without the holders the drains float near "
                       "VSS through reset, so the input pair starts each decision in triode: its kick is "
                       f"{variants[names[1]]['latch_input_mv']:.1f} mV against {variants[names[0]]['latch_input_mv']:.1f} "
                       f"mV, it leaves {variants[names[1]]['after_reset_mv']:.2f} mV after reset against "
                       f"{variants[names[0]]['after_reset_mv']:.2f} mV, and in the sizing's offset transient it "
                       f"{held_text}, where this latch gives {own_offset:.2f} mV."),
             table(["latch", "kick (mV)", "kick (LSB)", "after reset (LSB)", "gain from XC"],
                   [[name, f"{variants[name]['latch_input_mv']:.2f}", f"{variants[name]['latch_input_lsb']:.4f}",
                     f"{variants[name]['after_reset_lsb']:.4f}", f"{variants[name]['gain']:.1f}"] for name in names]),
             f".. figure:: {figure_path(figure)}", "",
             "   The latch input's differential disturbance at tt, the positive decision, around the firing and over "
             "the whole cycle.", ""]
    if fault is not None:
        said = str(fault.get("text", "")).split("; see")[0]
        said += ")" * (said.count("(") - said.count(")"))
        text.append(paragraph(f"The fault latch_no_hold leaves M10 and M11 out of both writers. Against "
                              f"kickback_latch it ended {fault.get('status')}: {said}. It is a listed miss in "
                              "signoff/pending, with its figures."))
    return text

import hashlib
import pathlib

from dolcap import comparator, comparatorbench, comparatorcell, switchtables
from dolcap.datasheet.common import (DatasheetError, digest, entries, named_signoff, named_sizing, paragraph, read_log,
                                     read_report, read_sizing, read_values, report_figure, report_input, spec_items,
                                     table, value, worst_logged)

DECK = ("current_ua", "hold_mv", "gain", "noise_uv")
POST = ("gain_ratio", "noise_uv_ratio", "current_ratio")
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


def comparator_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", benches="benches/sar_core"):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    try:
        corners = [corner["name"] for corner in switchtables.corners(switchtables.LIMITS)]
    except switchtables.TableError as error:
        raise DatasheetError(str(error)) from None
    where = f"{sizing_path}: comparator"
    sizes, predicted, power = entries(sizing.get("comparator"), ("sizes", "predicted", "power_tt"), where)
    entries(power, ("preamplifiers_nw", "reference_nw", "latch_nw", "total_nw", "with_dac_nw", "limit_nw"),
            f"{where}.power_tt")
    reference, per_corner, notes = entries(predicted, ("reference_a", "corners", "notes"), f"{where}.predicted")
    for name in corners:
        entries(per_corner.get(name), ("gain", "a1", "a2", "latch_input_ff", "noise_uv", "tail_device_a", "supply_a",
                                       "offset_latch_lsb", "offset_switches_lsb", "offset_lsb", "kick_lsb", "settle_us",
                                       "window_us"),
                f"{where}.predicted.{name}")
    az = sizing["preamp"]["az"]
    try:
        parts = comparatorcell.devices(sizes)
    except ValueError as error:
        raise DatasheetError(f"{sizing_path}: {error}") from None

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
    values = read_values(pathlib.Path(runs) / "values.csv")
    simulated, ratios = {}, {}
    for name in corners:
        folder = pathlib.Path(runs) / "chain" / name
        printed = read_log(folder / "run.log", DECK)
        simulated[name] = {key: value(printed, key) for key in DECK}
        posted = read_log(folder / "post.log", POST)
        ratios[name] = {key: value(posted, key) for key in POST}
    for row, key in (("comparator_gain", "gain_ratio"), ("comparator_noise", "noise_uv_ratio")):
        logged = {name: (pathlib.Path(runs) / "chain" / name / "post.log", ratios[name][key]) for name in corners}
        worst_logged(row, key, logged, values, pathlib.Path(runs) / "values.csv", report, report_path, 1e-6)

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
                  f"{reference * 1e9:.2f} nA, which gives the preamplifier's {sizing['preamp']['tail_current_a'] * 1e9:.1f} "
                  "nA of tail current at tt. A NOR of AZ1, AZ2 and CONV pulls IBIAS, and with it both tails, to VSS "
                  "outside those phases; IBIAS still flows then, into the pull-down."),
        table(["port", "direction", "function"], [[name, *PORTS[name]] for name in comparatorcell.PORTS]),
        paragraph(f"Sizes from {named_sizing(sizing_path)}. The four AZ capacitors are kit MIM of "
                  f"{az['w_um']:g} x {az['l_um']:g} um ({az['c_ff']:.1f} fF). The drawn cell is "
                  f"{report_figure(report, report_path, 'sar_comparator.area_um2'):.1f} um2 with "
                  f"{report_figure(report, report_path, 'sar_comparator.wiring_fF'):.1f} fF of extracted wiring of "
                  "its own level."),
        table(["group", "instances", "type", "W (um)", "L (um)"],
              [[group, ", ".join(part[0] for part in members), members[0][1], f"{members[0][7]:g}",
                f"{members[0][8]:g}"] for group, members in _grouped(parts).items()]),
        paragraph("The prediction takes the gain from XC to the latch's inputs as A1 a1 A2 a2, with each stage's "
                  "designed gain. The coupling a1 sets C_AZ1, at the corner's MIM capacitance, against the "
                  "tables' gate and Miller capacitance of preamp 2's input, a2 sets C_AZ2 against the latch's "
                  "input capacitance while it resets, which an ngspice AC run of the schematic latch gives (its "
                  "tail is off, so its input pair's channels are barely formed). Both take the wiring of the "
                  "extracted sar_comparator by role: the part to the driving node adds to the AZ capacitor, the "
                  "part to the other input counts twice, the part to preamp 2's outputs counts with its Miller "
                  "factor, and the rest loads the node (designs/sar_core/parasitics.json). The noise is the "
                  "thermal noise of both stages at XC over the two stages' poles, the second moved by its lighter "
                  "load; flicker noise and the AZ capacitors' kT/C are not in it."),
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
        paragraph("Referred to XC over the predicted gain, the latch's offset (3.5 sigma of its predicted sigma, so "
                  "that all 50 samples of the offset row hold), the AZ switches' charge as the preamplifier's sizing "
                  "refers it, and the latch's predicted kick come to the figures below. The offset row is judged "
                  "at tt, at most 0.5 LSB; the two offset terms are added as worst cases."),
        table(["corner", "latch offset (LSB)", "switches (LSB)", "offset (LSB)", "kick (LSB)", "settling (us)"],
              [[name, f"{per_corner[name]['offset_latch_lsb']:.3f}", f"{per_corner[name]['offset_switches_lsb']:.3f}",
                f"{per_corner[name]['offset_lsb']:.3f}", f"{per_corner[name]['kick_lsb']:.3f}",
                f"{per_corner[name]['settle_us']:.2f}"] for name in corners]),
        paragraph(f"The settling column is the time for the chain's two poles to bring a swing of "
                  f"{comparator.DECISION_SWING_V:g} V at the latch's inputs within half of 0.5 LSB times the chain's "
                  f"gain, against the {per_corner[corners[0]]['window_us']:g} us that the chain has of each bit cycle "
                  f"(a share of {comparator.SHARES['decision']:g})."),
        paragraph(f"At tt the two terms come to {per_corner['tt']['offset_lsb']:.3f} LSB"
                  + (" against the row's 0.5 LSB, so the chain's gain is short by this prediction, which is "
                     "below the simulated gain at every corner; the one minimum over the chain must mend it."
                     if per_corner["tt"]["offset_lsb"] > 0.5 else ", within the row's 0.5 LSB.")),
        paragraph(f"The comparator's power at tt over a conversion is predicted at {power['total_nw']:.0f} nW: "
                  f"{power['preamplifiers_nw']:.0f} nW in the two preamplifiers while their tails are on (duty "
                  f"{sizing['preamp']['budgets']['duty']:g}), {power['reference_nw']:.0f} nW of IBIAS, which flows all "
                  f"the time and counts at VDD, and {power['latch_nw']:.0f} nW in the latch, from its charge a "
                  f"decision in the latch's sizing transient. With the DAC's {sizing['predicted']['dac_power_nw']:.1f} "
                  f"nW that is {power['with_dac_nw']:.0f} nW against the power row's {power['limit_nw']:.0f} nW; the "
                  "power bench of the assembled core is not built yet."),
        paragraph("The sizes are still those of the single-stage minimum of sar_preamp and the latch's own search; "
                  "the one minimum of the comparator's area over the chain is not built yet (signoff/pending, "
                  "dolcap:area_minimum)."),
    ]
    return text


def _grouped(parts):
    grouped = {}
    for part in parts:
        grouped.setdefault(part[2], []).append(part)
    return grouped

import json
import pathlib

from dolcap import capdac, kit, linearity, preampbench, sar, switches
from dolcap.datasheet.common import (COMMAND, DatasheetError, carry, digest, figure_path, named_signoff, named_sizing,
                                     read_limits, read_parasitics, read_report, read_sizing, read_tolerances,
                                     report_figure, report_input, spec_bound, table)
from dolcap.extracted import Extraction, unit_figures
from dolcap.unitcell import UnitCell


def dac_section(sizing_path, extracted_path, report_path, runs="build/signoff/sar_core/spec/dnl",
                figures_folder="doc/figures", untrimmed="designs/sar_core/dnl_untrimmed.json", facts=None,
                parasitics_path=sar.PARASITICS, config="signoff/sar_core.toml",
                tolerances_path=preampbench.TOLERANCES):
    facts = facts or kit.load()
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    limit = spec_bound(read_limits(config), config, "dnl_yield", "min")
    allowed = read_tolerances(tolerances_path, ("dnl_sigma_lsb", "sub_dac_weight"))
    figures = unit_figures(Extraction(extracted_path, capdac.combined_law(facts)))
    unit, predicted, caveat = sizing["unit"], sizing["predicted"], sizing["ngspice_law_caveat"]
    spec = sizing["specification"]
    area = report["figures"]["sar_dac.area_um2"]
    wiring = report["figures"]["sar_dac.wiring_fF"]
    script = report_input(report, report_path, "build/designs/sar_core/sar_dac.tcl")
    if "predicted_extracted" not in sizing:
        raise DatasheetError(f"{sizing_path}: no 'predicted_extracted' section (run dolcap parasitics sar, then size)")
    yield_figure = report_figure(report, report_path, "spec.dnl_yield")
    try:
        samples = linearity.read_samples(runs)
    except linearity.LinearityError as error:
        raise DatasheetError(str(error)) from None
    measured = linearity.summary(samples)
    curves, histogram = linearity.plot(samples, figures_folder)
    run = named_signoff(report, f"the layout script with sha256 {script[:12]}")
    extraction = f"``signoff extract signoff/sar_core.toml sar_dac``, netlist sha256 {digest(extracted_path)}"
    sizing_run = named_sizing(sizing_path)

    drawn = sizing["predicted_extracted"]
    before, after = drawn["untrimmed"], drawn["trimmed"]
    if abs(measured["dnl_yield"] - yield_figure) > 1e-9:
        raise DatasheetError(f"{runs}: the sample logs give a DNL yield of {measured['dnl_yield']}, "
                             f"{report_path} {yield_figure}")
    try:
        earlier = json.loads(pathlib.Path(untrimmed).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{untrimmed}: file not found (the untrimmed run, kept by dolcap dnl-record)") from None

    # sizing.json keeps both predictions with the switches' junctions on sar_core's extraction; the
    # parasitics must give the kept trimmed one again with the sizing's model
    core = read_parasitics(parasitics_path)
    try:
        attached = switches.with_switches(core)
    except switches.SwitchError as error:
        raise DatasheetError(f"{parasitics_path}: {error}") from None
    law = capdac.combined_law(facts)
    dac = capdac.make_dac(law, UnitCell.from_rules(unit["w_um"], facts.rules), facts.m4_m3_overlap.value)
    check = sar.predict_extracted(dac, attached, spec, after["c_xy_ff"])
    if abs(check["main_carry_dnl_lsb"] - after["main_carry_dnl_lsb"]) > 1e-3 or abs(
            check["dnl_yield"] - after["dnl_yield"]) > 1e-6:
        raise DatasheetError(f"{parasitics_path}: gives a main carry of {check['main_carry_dnl_lsb']:+.4f} LSB and a "
                             f"DNL yield of {check['dnl_yield']} trimmed, {sizing_path} keeps "
                             f"{after['main_carry_dnl_lsb']:+.4f} and {after['dnl_yield']} (run dolcap size sar)")
    extra = core["switches"]
    junction_y = extra["off_y_ff"] - extra["wiring_y_ff"]
    top_y = core["cp_y_ff"] - figures["cp_y_ff"]
    per_ff = 63 / figures["unit_main_ff"] / (64 + 1 / figures["unit_main_ff"])
    sigma_error = (measured["main_carry_sigma_lsb"] / after["dnl_sigma_main_carry_lsb"] - 1) * 100
    weight_error = (measured["sub_dac_weight"] / after["sub_dac_weight"] - 1) * 100
    verdict = "meets" if yield_figure >= limit else "misses"
    bridge = sizing["bridge"]
    earlier_run = (f"``{earlier['run']['command']}`` on commit {earlier['run']['commit']}, signoff "
                   f"{earlier['run']['signoff']}, outside CI, kept in designs/sar_core/dnl_untrimmed.json")

    cu = figures["unit_main_ff"]
    error = (unit["cu_pred_ff"] - cu) / cu * 100
    p = figures["cp_y_ff"] / cu
    sigmas = predicted["dnl_sigma_lsb"]

    return [
        "Capacitor DAC",
        "-------------",
        "",
        "sar_dac is a split binary array of MIM units (sky130_fd_pr__cap_mim_m3_1). The main array",
        "holds 32, 16, 8, 4, 2 and 1 units on X, the sub array the same on Y, and a bridge joins Y to X",
        "with its bottom plate on X. The sub array has no terminating unit. The bridge is the unit",
        "widened by the extracted parasitic of Y (see Bridge trim). The input is sampled on X with the",
        "MSB bottom plate at VREFP and the others at VREFN.",
        "",
        "Each array is a 9 by 7 common-centroid grid: the MSB takes the checkerboard, the next bit one",
        "of its two-by-two lattices, the LSB the centre site, and every bit is point-symmetric about",
        "the centre. Each grid sits in a closed ring of dummy units with both plates on VSS, narrower",
        "than a unit, inside a VSS band on met2, and a VSS fence on met3 runs between the grids, so no",
        "X unit faces a Y unit. A p-tap guard ring surrounds the cell.",
        "",
        "A unit's bottom plate is its met3 plate with a tab on the south side, where via2 drops to a met2",
        "skirt that fills the unit's pitch box; via1 joins the skirt to the bit's met1 track, and the",
        "tracks run south to the met2 buses. The skirts keep the top plate's fringe on the unit's own",
        "bit line, so that each bit's parasitic grows with its count. The top plates are one met4 sheet",
        "per grid. The main sheet runs 1 um past the edge units so that they see the fringe of an inner",
        "unit; the sub sheet stops at the cells and the edge skirts run out under its edge, to keep its",
        "parasitic to VSS low.",
        "",
        table(["port", "layer", "function"], [
            ["X", "met4", "top plates of the main array, comparator input"],
            ["Y", "met4", "top plates of the sub array"],
            ["D11 .. D6", "met3", "bottom plates of the main bits, 32 .. 1 units"],
            ["D5 .. D0", "met3", "bottom plates of the sub bits, 32 .. 1 units"],
            ["VSS", "met1", "dummies, band, fence and guard ring"],
        ]),
        "Unit capacitor",
        "--------------",
        "",
        "The unit is the smallest square capacitor on the kit's 0.005 um grid whose DNL yield, from",
        f"{spec['samples']} Monte Carlo samples of the weights with seed {spec['seed']}, reaches "
        f"{spec['yield_target']}. The mismatch law is",
        "the one of libs.tech/combined, the model set that signoff simulates; the predicted unit adds",
        "Magic's met4-over-met3 overlap of the bottom plate, which carries no mismatch.",
        "",
        f"Figures from {sizing_run}.",
        "",
        table(["figure", "value", "unit"], [
            ["capm side w = l", unit["w_um"], "um"],
            ["MIM capacitance", unit["mim_ff"], "fF"],
            ["overlap term", unit["overlap_ff"], "fF"],
            ["predicted Cu", unit["cu_pred_ff"], "fF"],
            ["sigma of the MIM", unit["sigma_pct"], "%"],
            ["unit pitch x by y", f"{unit['pitch_x_um']} x {unit['pitch_y_um']}", "um"],
            ["DNL yield", predicted["dnl_yield"], ""],
            ["DNL yield one grid step smaller", predicted["dnl_yield_one_step_below"], ""],
            ["sigma of DNL at the main carry", sigmas["D11"], "LSB"],
            ["the same from the Monte Carlo", predicted["dnl_sigma_main_carry_mc_lsb"], "LSB"],
            ["the same by hand, 64 sqrt(63) sigma_u", predicted["dnl_sigma_main_carry_hand_lsb"], "LSB"],
            ["kT/C noise at X, 27 C", predicted["ktc_noise_uv"], "uV"],
            ["kT/C noise at X", predicted["ktc_noise_lsb"], "LSB"],
            ["DAC energy a conversion", predicted["dac_energy_pj"], "pJ"],
            ["DAC power at 2 kS/s", predicted["dac_power_nw"], "nW"],
        ]),
        "The sigma of the DNL at each carry, linearised from the variance of every bit and the bridge:",
        "",
        table(["carry", "output codes, k odd", "sigma (LSB)"], [
            [name, f"{2 ** int(name[1:])} k - 1 / {2 ** int(name[1:])} k", value] for name, value in sigmas.items()]),
        "Layout and extraction",
        "---------------------",
        "",
        f"Figures from {run}, and from {extraction}.",
        "",
        table(["figure", "value", "unit"], [
            ["cell width", predicted["array_width_um"], "um"],
            ["cell height", predicted["array_height_um"], "um"],
            ["cell area", round(area, 1), "um2"],
            ["wiring capacitance", round(wiring, 1), "fF"],
            ["extracted unit, main array mean", round(cu, 3), "fF"],
            ["extracted unit, D6", round(figures["unit_D6_ff"], 3), "fF"],
            ["extracted unit, sub array mean", round(figures["unit_sub_ff"], 3), "fF"],
            ["predicted Cu against the extracted unit", f"{error:+.2f}", "%"],
            ["C_XY, all from X to Y (bridge MIM and wiring)", round(figures["bridge_ff"], 3), "fF"],
            ["wiring alone from X to Y", round(figures["c_xy_ff"], 3), "fF"],
            ["Cp_X, X to VSS and the sub bit lines", round(figures["cp_x_ff"], 3), "fF"],
            ["Cp_Y, Y to VSS and the main bit lines", round(figures["cp_y_ff"], 3), "fF"],
        ]),
        f"Cp_Y is p = {p:.3f} of a unit. With a bridge equal to the unit it would narrow the sub-DAC and",
        "widen every code at a main-bit carry by about",
        f"63 p / (64 + p) = {63 * p / (64 + p):.2f} LSB, so the bridge is widened to cancel it.",
        "",
        "Bridge trim",
        "-----------",
        "",
        "The sub-DAC weighs C_XY / (C_Y + C_XY + Cp_Y) of a main unit, where C_XY is the whole capacitance",
        "from Y to X (the bridge's MIM, its plate overlap and every wiring coupling) and C_Y the sub array's",
        "capacitance to Y. It is 1/64 when C_XY = (C_Y + Cp_Y) / 63. ``dolcap parasitics sar`` reads C_Y,",
        "Cp_Y and C_XY from signoff's extraction of the assembled sar_core into",
        "designs/sar_core/parasitics.json, so that every wiring of the top cell and of sar_switches is in",
        "them. ``dolcap size sar`` adds the switches' junctions, the off capacitance of sar_switches less",
        "the cell's own wiring on the node (see Off capacitance), and widens the bridge, at the unit's length,",
        f"by the capacitance still missing at {bridge['slope_ff_um']:.3f} fF/um (the kit's MIM and Magic's overlap "
        "of the",
        "wider plate), rounded to the 0.005 um grid. The drawn width stands while the trim lies within",
        "one grid step of it. ``make size`` sizes, draws, extracts and reads the parasitics again until",
        "the width settles, in at most three passes.",
        "",
        f"The extraction of sar_core gives Cp_Y = {core['cp_y_ff']:.3f} fF against {figures['cp_y_ff']:.3f} fF for "
        f"sar_dac alone: the top",
        f"cell and the wiring of sar_switches add {top_y:.3f} fF, and the junctions {junction_y:.3f} fF more, each "
        f"fF about {per_ff:.3f} LSB",
        f"at every main carry. The trimmed bridge is {bridge['w_um']} um by {bridge['l_um']} um, "
        f"{bridge['trim_steps']} grid steps wider than the",
        f"unit, for a target C_XY of {bridge['target_c_xy_ff']:.3f} fF (exactly {bridge['exact_w_um']} um wide), "
        f"from {sizing_run}.",
        "",
        "Linearity",
        "---------",
        "",
        "The weight bench runs on the extracted sar_core, as the converter is built: the core sits in the",
        "conversion state (RST, SAMP, the AZ phases, CONV and LATCH low) with the bit-line controls in the",
        "sampling pattern, X and Y float at VCM, and a source on each bit line's net in turn drives it in an",
        "AC analysis at 1 MHz, whose step at X is that bit's weight. All twelve weights come from one",
        "ngspice run, so one mismatch draw of the kit's MIM model serves every bit. The 4096-code transfer",
        "is built from the weights with the output code taken as the complement of the bottom-plate pattern,",
        "and DNL and INL are given in end-point LSB. A sample counts toward the DNL yield when its largest",
        "abs(DNL) is under 1 LSB. The bench is ``dolcap bench dnl`` on the deck",
        "benches/sar_core/core_weights.sp; a test holds its nominal carries within 0.05 LSB of a transient",
        "in which the core's own switches drive the lines and X floats.",
        "",
        "The prediction applies the kit's unit mismatch to the array as extracted in sar_core: every bit's",
        "capacitance with its wiring, C_XY as the bridge, and Cp_X and Cp_Y with the switches' junctions.",
        "For the untrimmed column C_XY is taken back by the trim's capacitance. Both predictions are",
        f"written by {sizing_run} from designs/sar_core/parasitics.json, which",
        f"``dolcap parasitics sar`` read from the netlist with sha256 {drawn['extraction']['sha256']};",
        f"``{COMMAND}`` checks that the parasitics give the trimmed one again.",
        f"The trimmed measurement is from {run}, {measured['samples']} mismatch samples at",
        "tt with the seeds signoff assigns. The untrimmed measurement is from",
        f"{earlier_run}, with the bridge drawn as wide as the unit.",
        "",
        table(["figure", "untrimmed, predicted", "untrimmed, measured", "trimmed, predicted", "trimmed, measured",
               "unit"], [
            ["bridge width", earlier["bridge_um"]["w"], earlier["bridge_um"]["w"], bridge["w_um"], bridge["w_um"], "um"],
            ["C_XY", f"{before['c_xy_ff']:.3f}", "", f"{after['c_xy_ff']:.3f}", "", "fF"],
            ["DNL at the main carry, nominal", f"{before['main_carry_dnl_lsb']:+.3f}", "",
             f"{after['main_carry_dnl_lsb']:+.3f}", "", "LSB"],
            ["largest nominal main-bit carry", carry(before), "", carry(after), "", "LSB"],
            ["DNL at the main carry, mean", "", f"{earlier['main_carry_mean_lsb']:+.3f}", "",
             f"{measured['main_carry_mean_lsb']:+.3f}", "LSB"],
            ["sigma of DNL at the main carry", f"{before['dnl_sigma_main_carry_lsb']:.3f}",
             f"{earlier['main_carry_sigma_lsb']:.3f}", f"{after['dnl_sigma_main_carry_lsb']:.3f}",
             f"{measured['main_carry_sigma_lsb']:.3f}", "LSB"],
            ["sub-DAC weight", f"{before['sub_dac_weight']:.6f}", f"{earlier['sub_dac_weight']:.6f}",
             f"{after['sub_dac_weight']:.6f}", f"{measured['sub_dac_weight']:.6f}", ""],
            [f"DNL yield (limit {limit:g})", before["dnl_yield"], earlier["dnl_yield"], after["dnl_yield"],
             round(yield_figure, 4), ""],
            ["largest abs(INL), mean (stretch 1.0)", "", f"{earlier['inl_mean_lsb']:.3f}", "",
             f"{measured['inl_mean_lsb']:.3f}", "LSB"],
        ]),
        f"The DNL yield of the assembled, trimmed sar_core {verdict} the limit of {limit:g} at tt. An ideal sub-DAC weighs",
        f"1/64 = {1 / 64:.6f} of a main unit. The measured sigma at the main carry is {sigma_error:+.1f} % from",
        f"the prediction, against the {allowed['dnl_sigma_lsb'] * 100:g} % of dnl_sigma_lsb in the tolerances, "
        "and the measured sub-DAC",
        f"weight is {weight_error:+.3f} % from it, against the {allowed['sub_dac_weight'] * 100:g} % of "
        "sub_dac_weight.",
        "",
        f"Sample {measured['worst_sample']} of the trimmed design has the largest abs(DNL), "
        f"{measured['worst_dnl_lsb']:.3f} LSB.",
        "",
        f".. image:: {figure_path(curves)}",
        "",
        f".. image:: {figure_path(histogram)}",
        "",
        "Caveat on the other model set",
        "-----------------------------",
        "",
        "libs.tech/ngspice, xschem's default model set, writes a MIM mismatch of "
        f"{caveat['mismatch']['value']} %*um against",
        f"{sizing['kit']['mim_mm']['value']} %*um in libs.tech/combined. Dolcap never sizes from it. "
        f"Under that law the unit above would",
        f"reach a DNL yield of {caveat['dnl_yield_at_unit']}; the same target would need a "
        f"{caveat['w_um']} um unit of {caveat['cu_ff']} fF, a DAC",
        f"power of {caveat['dac_power_nw']} nW and a cell of {caveat['array_area_um2']} um2, "
        f"from {sizing_run}.",
        "",
    ]

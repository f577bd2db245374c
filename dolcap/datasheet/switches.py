import math
import pathlib
import re

from dolcap import capdac, kit, noisebench, sar, switches, switchtables
from dolcap.datasheet.common import (NUMBER, DatasheetError, carry, digest, entries, listing, named_signoff,
                                     named_sizing, read_limits, read_log, read_parasitics, read_report, read_sizing,
                                     read_values, report_figure, report_input, spec_items, table, value, worst_logged)
from dolcap.unitcell import UnitCell

# figures each signoff bench prints, and the log it prints them to
BENCH_FIGURES = {
    "hold": ("run.log", ("droop_lsb", "droop_vrefn_lsb", "droop_mid_lsb", "droop_vrefp_lsb", "held", "closed")),
    "settle": ("run.log", ("bitline_lsb", "msb_lsb", "sub_lsb", "x_lowest_mv", "msb_final", "sub_final")),
    "sample": ("run.log", ("pedestal_residual_lsb", "pedestal_slope", "pedestal_mid_mv", "decision_residual_lsb",
                           "decision_slope")),
    "noise": ("command.log", ("ktc_uv", "plain_ktc_uv", "sim_uv", "ktc_error_pct", "c_xx_ff")),
}

# signoff rows of the sampling path: row, bench and the figure the row holds
SWITCH_ROWS = (("hold", "hold", "droop_lsb"), ("settle", "settle", "bitline_lsb"),
               ("pedestal", "sample", "pedestal_residual_lsb"), ("ktc_noise", "noise", "ktc_error_pct"))


def read_benches(runs, corners):
    """{corner: {bench: {name: [printed values]}}} from the logs of a signoff run."""
    runs = pathlib.Path(runs)
    return {corner["name"]: {bench: read_log(runs / bench / corner["name"] / log, names)
                             for bench, (log, names) in BENCH_FIGURES.items()} for corner in corners}


def last_digit(text):
    """One step of the last printed digit of a number."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def bench_gmin(deck):
    deck = pathlib.Path(deck)
    try:
        found = re.search(rf"^\.options?\b.*\bgmin\s*=\s*({NUMBER})", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    except FileNotFoundError:
        raise DatasheetError(f"{deck}: file not found") from None
    if not found:
        raise DatasheetError(f"{deck}: sets no gmin")
    return float(found.group(1))


def leak(rows, corner, kind, size, key, path):
    try:
        return switches.lookup(rows, corner, kind, size["w"], size["l"], key)
    except switches.SwitchError as error:
        raise DatasheetError(f"{path}: {error}") from None


def instances(parts, group):
    names = [name for name, _, part_group, *_ in parts if part_group == group]
    return f"{names[0]} .. {names[-1]}" if len(names) > 3 else ", ".join(names)


def switch_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", parasitics_path=sar.PARASITICS,
                   leakage_path=switchtables.LEAKAGE, config="signoff/sar_core.toml", benches="benches/sar_core"):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    figures = read_parasitics(parasitics_path)
    limits = read_limits(config)
    try:
        corners = switchtables.corners(switchtables.LIMITS)
        leakage = switchtables.read_leakage(leakage_path)
    except switchtables.TableError as error:
        raise DatasheetError(str(error)) from None

    where = f"{sizing_path}: switches"
    timing, sizes, scales, rules, predicted = entries(sizing["switches"], ("timing", "sizes", "mim_scale", "rules",
                                                                           "predicted"), where)
    droop, bench_droop, shorter, settle, pedestal, candidates, ktc, capacitance = entries(predicted, (
        "droop", "droop_without_gmin", "droop_input_n_one_step_shorter", "settle", "pedestal_residual_lsb",
        "pedestal_candidates", "ktc_uv", "capacitance_ff"), f"{where}.predicted")
    entries(timing, ("period_us", "edge_ns", "phases_us", "bit_cycle_us", "bit_cycles_us", "hold_x_us", "hold_y_us"),
            f"{where}.timing")
    entries(timing["phases_us"], ("purge", "sample", "conversion"), f"{where}.timing.phases_us")
    entries(rules, ("droop_lsb", "settle_lsb", "floor_share", "length_grid_um"), f"{where}.rules")
    entries(capacitance, ("c_xx", "c_yy", "c_xy"), f"{where}.predicted.capacitance_ff")
    for label, mapping in (("droop", droop), ("droop_without_gmin", bench_droop)):
        entries(mapping, ("worst", "cases"), f"{where}.predicted.{label}")
    drawn = entries(sizing, ("predicted_extracted",), sizing_path)[0]
    after = entries(drawn, ("trimmed",), f"{sizing_path}: predicted_extracted")[0]
    for corner in corners:
        name = corner["name"]
        for mapping, label in ((settle, "settle"), (pedestal, "pedestal_residual_lsb"), (scales, "mim_scale")):
            if name not in mapping:
                raise DatasheetError(f"{where}: no {label} at {name}")
    for figure in ("sar_switches.area_um2", "sar_switches.wiring_fF"):
        report_figure(report, report_path, figure)
    scripts = {cell: report_input(report, report_path, f"build/designs/sar_core/{cell}.tcl")
               for cell in (sar.CELL, switches.CELL)}

    # bench logs, each held to the run's own table of values
    printed = read_benches(runs, corners)
    values = read_values(pathlib.Path(runs) / "values.csv")
    items = spec_items(report)
    signoff_rows = []
    for row, bench, name in SWITCH_ROWS:
        if row not in limits or "max" not in limits[row]:
            raise DatasheetError(f"{config}: no [[spec]] row {row} with a max")
        if row not in items:
            raise DatasheetError(f"{report_path}: no spec row {row}")
        logged = {corner["name"]: (pathlib.Path(runs) / bench / corner["name"] / BENCH_FIGURES[bench][0],
                                   value(printed[corner["name"]][bench], name)) for corner in corners}
        worst = worst_logged(row, name, logged, values, pathlib.Path(runs) / "values.csv", report, report_path,
                             abs_tol=1e-15)
        signoff_rows.append([row, f"{bench}.{name}", f"{limits[row]['max']:g} {limits[row].get('unit', '')}".strip(),
                             f"{logged[worst][1]:#.3g}", worst, items[row].get("status", "")])

    run = named_signoff(report, f"the layout scripts with sha256 {scripts[sar.CELL][:12]} (sar_dac) and "
                              f"{scripts[switches.CELL][:12]} (sar_switches)")
    sizing_run = named_sizing(sizing_path)
    table_run = f"``{switchtables.COMMAND}``, {leakage_path} sha256 {digest(leakage_path)}"
    extra = figures["switches"]
    deck, netlist, netlist_sha = entries(extra, ("bench", "netlist", "sha256"), f"{parasitics_path}: switches")
    offcap_run = f"``dolcap parasitics sar``, which ran {deck} on {netlist} with sha256 {netlist_sha}"
    names = [corner["name"] for corner in corners]
    vdd = {corner["name"]: corner["vdd"] for corner in corners}

    # devices
    try:
        parts = switches.devices(sizes)
    except ValueError as error:
        raise DatasheetError(f"{sizing_path}: {error}") from None
    kinds = {group: kind for _, kind, group, *_ in parts}
    hot = droop["worst"]["corner"]
    floor = f"floor, channel at most {rules['floor_share']:g} of the junction and gmin current at ff_hot"
    isolation = "minimum, because a longer channel closing onto X bends the transfer"
    reasons = {
        "driver_n": "minimum (see Settling)",
        "driver_p": "minimum (see Settling)",
        "inverter_n": "minimum",
        "inverter_p": "minimum length, twice the n width for balanced edges",
        "input_n": (f"droop, the shortest that holds {rules['droop_lsb']:g} LSB ({shorter['l_um']:g} um gives "
                    f"{shorter['droop_lsb']:.3f} LSB at {shorter['corner']})"),
        "input_p": "pedestal, the least residual among the lengths that hold the droop",
        "purge_x_n": floor,
        "purge_x_p": floor,
        "purge_y_n": floor,
        "isolation_n": isolation,
        "isolation_p": isolation,
    }
    size_rows = [[group, instances(parts, group), kinds[group], f"{sizes[group]['w']:g}", f"{sizes[group]['l']:g}",
                  reasons[group]] for group in switches.GROUPS]

    # ports, each of the cell's exactly once
    port_rows = [
        ["X", "inout", "met3", "top plates of the main array, the sampled input"],
        ["Y", "inout", "met3", "top plates of the sub array"],
        [f"{switches.BITS[0]} .. {switches.BITS[-1]}", "output", "met3", "bit lines to the bottom plates of sar_dac"],
        ["XC", "output", "met2", "comparator input, joined to X while CONV is high"],
        ["VIN", "input", "met2", "analog input"],
        ["VCM", "input", "met2", "mid-supply level that X and Y are purged to"],
        ["VREFP", "input", "met2", "upper reference"],
        ["VREFN", "input", "met2", "lower reference"],
        ["SAMP", "input", "met2", "high while VIN is sampled onto X"],
        ["RST", "input", "met2", "high while X and Y are purged to VCM"],
        ["CONV", "input", "met2", "high during conversion"],
        [f"{switches.CONTROLS[0]} .. {switches.CONTROLS[-1]}", "input", "met2",
         "control bits, low puts VREFP on the bit line and high puts VREFN"],
        ["VDD", "supply", "met2", "supply, n-tap ring and pfet bodies"],
        ["VSS", "supply", "met2", "ground, p-tap ring and nfet bodies"],
    ]
    listed = []
    for port, *_ in port_rows:
        listed += switches.BITS if port.startswith(switches.BITS[0]) else (
            switches.CONTROLS if port.startswith(switches.CONTROLS[0]) else [port])
    if sorted(listed) != sorted(switches.PORTS):
        raise DatasheetError(f"the port table lists {' '.join(listed)}, sar_switches has {' '.join(switches.PORTS)}")

    # timing
    phases = timing["phases_us"]
    cycles = len(timing["bit_cycles_us"])
    what = {
        "purge": "RST high, X and Y at VCM",
        "sample": "SAMP high, VIN on X",
        "az1": "first auto-zero phase of the comparator, inside sampling",
        "az2": "second auto-zero phase of the comparator, inside sampling",
        "conversion": f"CONV high, {cycles} bit cycles of {timing['bit_cycle_us']:g} us",
        "output": "code out, X and Y float",
    }
    timing_rows = [[phase, f"{span[0]:g}", f"{span[1]:g}", f"{span[1] - span[0]:.4g}", what.get(phase, "")]
                   for phase, span in phases.items()]
    timing_rows += [
        ["hold of X", f"{phases['sample'][1]:g}", f"{phases['conversion'][1]:g}", f"{timing['hold_x_us']:g}",
         "X floats from the end of sampling to the last decision"],
        ["hold of Y", f"{phases['purge'][1]:g}", f"{phases['conversion'][1]:g}", f"{timing['hold_y_us']:g}",
         "Y floats from the end of purge to the last decision"],
    ]

    # off current of the input gate and the net current into X and Y
    leakage_rows = []
    for name in names:
        n_size, p_size = sizes["input_n"], sizes["input_p"]
        leakage_rows.append([
            name, f"{leak(leakage, name, 'nfet', n_size, 'vds_v', leakage_path):g}",
            f"{leak(leakage, name, 'nfet', n_size, 'channel_pa', leakage_path):.3g}",
            f"{leak(leakage, name, 'pfet', p_size, 'channel_pa', leakage_path):.3g}",
            f"{leak(leakage, name, 'nfet', n_size, 'junction_pa', leakage_path):.3g}",
            f"{leak(leakage, name, 'pfet', p_size, 'junction_pa', leakage_path):.3g}",
            f"{leak(leakage, name, 'nfet', n_size, 'gmin_pa', leakage_path):.3g}",
        ])
    cases = {(case["corner"], case["input"]): case for case in bench_droop["cases"]}
    bound = {(case["corner"], case["input"]): case for case in droop["cases"]}
    current_rows = []
    for name in names:
        try:
            row = [name, f"{capacitance['c_xx'] * scales[name]:.0f}"]
            row += [f"{cases[(name, case)]['x_pa']:.3g}" for case in ("vrefn", "mid", "vrefp")]
            row += [f"{cases[(name, 'vrefn')]['y_pa']:.3g}", f"{bound[(name, 'vrefn')]['x_pa']:.3g}",
                    f"{bound[(name, 'vrefn')]['y_pa']:.3g}"]
        except KeyError as missing:
            raise DatasheetError(f"{where}.predicted: no droop case {missing.args[0]}") from None
        current_rows.append(row)
    gmin_corner = {entry["corner"]: entry for entry in leakage if entry["type"] == "nfet"
                   and abs(entry["w_um"] - sizes["input_n"]["w"]) < 1e-6
                   and abs(entry["l_um"] - sizes["input_n"]["l"]) < 1e-6}.get(hot)
    if gmin_corner is None:
        raise DatasheetError(f"{leakage_path}: no nfet row of the input gate at {hot}")
    default_gmin = gmin_corner["gmin_pa"] / gmin_corner["vds_v"] * 1e-12
    lowered = {deck: bench_gmin(pathlib.Path(benches) / f"{deck}.sp") for deck in ("hold", "settle", "sample")}
    if len(set(lowered.values())) != 1:
        raise DatasheetError(f"{benches}: the hold, settle and sample decks set different gmin ({lowered})")
    bench_gmin_s = lowered["hold"]
    own_share = switchtables.LOW_GMIN * gmin_corner["vds_v"] * 1e12 / gmin_corner["junction_pa"]
    tt = names[0]
    one_pa_uv = 1e-12 * timing["hold_x_us"] * 1e-6 / (capacitance["c_xx"] * scales[tt] * 1e-15) * 1e6
    temp_c = sizing.get("specification", {}).get("temp_c")
    matrix = [[capacitance["c_xx"], -capacitance["c_xy"]], [-capacitance["c_xy"], capacitance["c_yy"]]]
    if not isinstance(temp_c, (int, float)) or not math.isclose(noisebench.ktc(matrix, temp_c), ktc, rel_tol=1e-4):
        raise DatasheetError(f"{where}.predicted: ktc_uv {ktc} is not the kT/C of capacitance_ff at the "
                             f"specification's temperature {temp_c}")

    # off capacitance and the main carry: sar_core's extraction holds the cell's wiring, the trim adds the junctions
    cp_x, cp_y = figures["cp_x_ff"], figures["cp_y_ff"]
    off_x, off_y, wiring_x, wiring_y = entries(extra, ("off_x_ff", "off_y_ff", "wiring_x_ff", "wiring_y_ff"),
                                               f"{parasitics_path}: switches")
    facts = kit.load()
    dac = capdac.make_dac(capdac.combined_law(facts), UnitCell.from_rules(sizing["unit"]["w_um"], facts.rules),
                          facts.m4_m3_overlap.value)
    bare = sar.predict_extracted(dac, figures, sizing["specification"], after["c_xy_ff"])
    try:
        attached = switches.with_switches(figures)
    except switches.SwitchError as error:
        raise DatasheetError(f"{parasitics_path}: {error}") from None
    carry_rows = [
        ["Cp_X, X to VSS and the sub bit lines", f"{cp_x:.3f}", f"{attached['cp_x_ff']:.3f}", "fF"],
        ["Cp_Y, Y to VSS and the main bit lines", f"{cp_y:.3f}", f"{attached['cp_y_ff']:.3f}", "fF"],
        ["sub-DAC weight", f"{bare['sub_dac_weight']:.6f}", f"{after['sub_dac_weight']:.6f}", ""],
        ["DNL at the main carry, nominal", f"{bare['main_carry_dnl_lsb']:+.3f}",
         f"{after['main_carry_dnl_lsb']:+.3f}", "LSB"],
        ["largest nominal main-bit carry", carry(bare), carry(after), "LSB"],
        ["DNL yield", bare["dnl_yield"], after["dnl_yield"], ""],
    ]

    # predicted beside simulated
    compare_rows = []
    above_bound = []
    for name in names:
        bench = printed[name]
        predicted_droop = max(case["droop_lsb"] for case in bench_droop["cases"] if case["corner"] == name)
        upper = max(case["droop_lsb"] for case in droop["cases"] if case["corner"] == name)
        measured = value(bench["hold"], "droop_lsb")
        if measured > upper:
            above_bound.append(f"{name} ({measured:.3g} LSB against {upper:.3g} LSB)")
        bit_line = max(settle[name][bit]["error_lsb"] for bit in ("D11", "D5"))
        compare_rows.append([
            name, f"{predicted_droop:.3g}", f"{measured:.3g}", f"{bit_line:.1e}",
            f"{value(bench['settle'], 'bitline_lsb'):.2g}", f"{pedestal[name]:.3f}",
            f"{value(bench['sample'], 'pedestal_residual_lsb'):.3f}", f"{value(bench['noise'], 'ktc_uv'):.3f}",
            f"{value(bench['noise'], 'sim_uv'):.3f}", f"{value(bench['noise'], 'ktc_error_pct'):.4f}",
        ])

    # resolution of the hold and settle benches, one step of the last digit that meas prints
    moves = []
    for name in names:
        hold = printed[name]["hold"]
        for index, case in enumerate(("droop_vrefn_lsb", "droop_mid_lsb", "droop_vrefp_lsb")):
            if index < min(len(hold["held"]), len(hold["closed"])):
                step = float(hold["closed"][index]) - float(hold["held"][index])
                if step and value(hold, case):
                    moves.append((abs(step), value(hold, case) / (step / 1000) * vdd[name] / 4096))
    scale = max(moves)[1] if moves else None
    if scale is None:
        raise DatasheetError(f"{runs}/hold: no input moved X, so the bench's scale is unknown")
    hold_step = {name: max(map(last_digit, printed[name]["hold"]["held"] + printed[name]["hold"]["closed"]))
                 / 1000 * scale / (vdd[name] / 4096) for name in names}
    settle_step = {name: max(last_digit(printed[name]["settle"][key][-1]) for key in ("msb_final", "sub_final"))
                   / 1000 / (vdd[name] / 4096) for name in names}
    coarse = [name for name in names if value(printed[name]["hold"], "droop_lsb") <= 1.5 * hold_step[name]]
    digits = len(re.sub(r"\D", "", printed[tt]["settle"]["msb_final"][-1].lower().partition("e")[0]))

    # settling, predicted
    settle_rows = []
    for name in names:
        bits = [settle[name][bit] for bit in ("D11", "D5")]
        slow = max(bits, key=lambda entry: entry["tau_ns"])
        gate = settle[name]["input"]
        settle_rows.append([name, f"{slow['ron_ohm'] / 1000:.1f}", f"{slow['tau_ns']:.1f}",
                            f"{min(entry['time_constants'] for entry in bits):.0f}",
                            f"{max(entry['needed'] for entry in bits):.1f}", f"{gate['ron_ohm'] / 1000:.0f}",
                            f"{gate['at_v']:g}", f"{gate['tau_ns']:.0f}", f"{gate['time_constants']:.0f}",
                            f"{gate['needed']:.1f}"])
    input_margin = min(settle[name]["input"]["time_constants"] for name in names)
    lowest = min(names, key=lambda name: value(printed[name]["settle"], "x_lowest_mv"))

    # pedestal candidates by length
    n_lengths = sorted({entry["input_n_l_um"] for entry in candidates})
    p_lengths = sorted({entry["input_p_l_um"] for entry in candidates})
    worst_of = {(entry["input_n_l_um"], entry["input_p_l_um"]): entry["worst_lsb"] for entry in candidates}
    chosen = (sizes["input_n"]["l"], sizes["input_p"]["l"])
    candidate_rows = [[f"{n:g}"] + [
        "" if (n, p) not in worst_of else f"{worst_of[(n, p)]:.3f}" + (" (chosen)" if (n, p) == chosen else "")
        for p in p_lengths] for n in n_lengths]
    sample_rows = [[name, f"{value(printed[name]['sample'], 'pedestal_mid_mv'):+.3f}",
                    f"{value(printed[name]['sample'], 'pedestal_slope'):.5f}",
                    f"{value(printed[name]['sample'], 'decision_residual_lsb'):.3f}",
                    f"{value(printed[name]['sample'], 'decision_slope'):.5f}"] for name in names]
    decision = max(names, key=lambda name: value(printed[name]["sample"], "decision_residual_lsb"))
    decision_lsb = value(printed[decision]["sample"], "decision_residual_lsb")
    pedestal_limit = limits["pedestal"]["max"]

    above = (f"At {listing(above_bound)} the hold bench gives more droop than the prediction with the default "
             "gmin, so the sizing's upper bound does not hold there." if above_bound else
             "The hold bench stays under the prediction with the default gmin at every corner.")
    coarse_text = (f"At {listing(coarse)} the droop is within one or two steps of the hold bench's last printed "
                   "digit and is read as a bound only." if coarse else "")
    decision_text = (f"The decision residual reaches {decision_lsb:.3f} LSB at {decision}, "
                     + ("above" if decision_lsb > pedestal_limit else "within")
                     + f" the {pedestal_limit:g} LSB that the pedestal row holds the pedestal to. "
                     "No signoff row holds the decision residual.")

    return [
        "Switches",
        "--------",
        "",
        "sar_switches drives the bit lines of sar_dac and connects X and Y to the input, to VCM and to the",
        f"comparator. Each of the {len(switches.BITS)} bit lines has a driver, a pfet to VREFP and an nfet to VREFN "
        "with their gates",
        "on the bit's control input, so a low control bit puts VREFP on the bottom plate and a high one",
        "VREFN. While SAMP is high a transmission gate joins VIN to X. While RST is high X is purged to",
        "VCM through a transmission gate and Y through a single nfet. While CONV is high the isolation",
        "gate, a transmission gate, joins X to XC, the comparator input. The complements "
        + ", ".join(switches.COMPLEMENTS.values()),
        "are made by local inverters. Every device is a thick-oxide device (nfet_g5v0d10v5, pfet_g5v0d10v5) with",
        "its body on VSS or VDD. While sampling, the control bits hold the MSB bottom plate at VREFP and",
        "the others at VREFN.",
        "",
        "The cell sits under sar_dac, as wide as it, with the bit-line, X and Y pins on met3 at the DAC's",
        "pitch on its top edge and every other pin on met2 on its bottom edge. The nfets form one row and",
        "the pfets a row above it inside an n-tap ring, and a p-tap ring surrounds the cell. The drivers",
        "of each array sit under that array, the sampling path and the inverters under X, and the purge",
        "of Y under Y.",
        "",
        table(["port", "direction", "layer", "function"], port_rows),
        "Device sizes",
        "~~~~~~~~~~~~",
        "",
        "Every device has a single finger. The lengths are taken from a grid of "
        + ", ".join(f"{length:g}" for length in rules["length_grid_um"]) + " um.",
        f"Sizes from {sizing_run}.",
        "",
        table(["group", "instances", "type", "W (um)", "L (um)", "reason"], size_rows),
        "Timing",
        "~~~~~~",
        "",
        f"A conversion takes {timing['period_us']:g} us, and every control edge takes {timing['edge_ns']:g} ns. "
        "X is held from the end",
        "of sampling and Y from the end of purge, both until the last decision, and the droop is taken",
        f"over these two holds. Phases from {sizing_run}.",
        "",
        table(["phase", "from (us)", "to (us)", "length (us)", "what"], timing_rows),
        "Off current and droop",
        "~~~~~~~~~~~~~~~~~~~~~",
        "",
        f"ngspice puts its gmin ({default_gmin:.0e} S) across every junction. At {hot}, with "
        f"{gmin_corner['vds_v']:g} V across a drain,",
        f"that is {gmin_corner['gmin_pa']:.1f} pA a junction, "
        f"{gmin_corner['gmin_pa'] / gmin_corner['junction_pa']:.0f} times the junction current measured with "
        f"gmin = {switchtables.LOW_GMIN:g} S,",
        f"of which {own_share:.1%} is that lowered gmin itself, so the models' own junction current is",
        f"smaller still. The benches on floating nodes therefore set gmin to {bench_gmin_s:g} S, and the sizing",
        "holds the droop with the default gmin as an upper bound.",
        "",
        "The off current of one input-gate device with VDD/2 across it, from the channel (source",
        "current) and from the drain junction, with the current that the default gmin adds apart, in pA,",
        f"from {table_run}, at the sizes above:",
        "",
        table(["corner", "VDS (V)", "input n channel", "input p channel", "n junction", "p junction",
               "default gmin"], leakage_rows),
        "The net current into X and Y adds every off channel and junction on the node, in pA, with X and",
        "Y at VCM and the input at VREFN, mid-scale or VREFP. It is negative where it discharges the node.",
        "C_XX is the whole capacitance of X with sar_switches attached, scaled by each corner's MIM",
        f"capacitance. Figures from {sizing_run}.",
        "",
        table(["corner", "C_XX (fF)", "X, VREFN", "X, mid", "X, VREFP", "Y", "X, VREFN, default gmin",
               "Y, default gmin"], current_rows),
        f"A current I into X over its {timing['hold_x_us']:g} us hold moves X by I t / C_XX, {one_pa_uv:.1f} uV "
        f"a pA at {tt}, and a charge",
        f"on Y moves X by C_XY / C_YY = {capacitance['c_xy'] / capacitance['c_yy']:.4f} of what the same "
        "charge on X would.",
        "",
        "Off capacitance",
        "~~~~~~~~~~~~~~~",
        "",
        f"With every switch open the extracted sar_switches adds {off_x:.3f} fF to X and {off_y:.3f} fF to Y at tt,",
        f"from {offcap_run}. Of these, {wiring_x:.3f} fF and {wiring_y:.3f} fF are the cell's own extracted wiring, "
        "which the",
        f"extraction of sar_core holds already; the junctions, {off_x - wiring_x:.3f} fF on X and "
        f"{off_y - wiring_y:.3f} fF on Y, are what the",
        "trim adds to sar_core's Cp_X and Cp_Y.",
        f"The cell covers {report['figures']['sar_switches.area_um2']:.1f} um2 and carries "
        f"{report['figures']['sar_switches.wiring_fF']:.1f} fF of wiring, from {run}.",
        "",
        "The bridge is trimmed with the junctions added (see Bridge trim). The prediction at the trimmed",
        f"C_XY on sar_core's extraction without the junctions and with them, from {sizing_run}:",
        "",
        table(["figure", "sar_core's wiring", "with the junctions", "unit"], carry_rows),
        "Signoff benches",
        "~~~~~~~~~~~~~~~",
        "",
        "The hold, settle and sample benches are SPICE decks on the extracted sar_dac and sar_switches",
        "together, at every corner.",
        "",
        "The hold bench (benches/sar_core/hold.sp) runs purge, sampling and conversion with the phases",
        "above, for an input at VREFN, mid-scale and VREFP, and sets the bit lines after the first bit",
        "cycle to the pattern that brings X back to VCM. The drift of X from the end of the first bit",
        "cycle to the last decision is scaled to the whole hold of X.",
        "",
        "The settle bench (benches/sar_core/settle.sp) switches the MSB to VREFN and later the sub",
        "array's MSB (D5) to VREFP, and compares X half a bit cycle after each edge with X two bit cycles",
        "after it.",
        "",
        "The sample bench (benches/sar_core/sample.sp) samples inputs spread from VREFN to VREFP with the",
        "sampling pattern on the bit lines and fits a straight line to the pedestal, X less the input,",
        "shortly after the input gate opens. It reads X again a bit cycle after the isolation gate",
        "closes, which gives the decision residual.",
        "",
        "The noise bench (``dolcap bench noise`` on benches/sar_core/noise.sp) runs .noise on the",
        "extracted sar_dac alone, with poly resistors in place of the sampling switches because the",
        "kit's fully-on nfet_g5v0d10v5 gives negative thermal noise in .noise. It compares the integrated",
        "noise at X with the tool's kT/C from the capacitance matrix at that corner.",
        "",
        f"Results from {run}:",
        "",
        table(["row", "figure", "limit", "worst", "corner", "status"], signoff_rows),
        "Predicted against simulated",
        "~~~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        "Each predicted figure is followed by the bench that simulates it. The predicted droop is the one",
        "without gmin, worst over the three inputs. The predicted bit-line error is the larger of the MSB",
        "and D5 steps. The predicted pedestal residual comes from the sizing's own search, each candidate",
        "input gate on a lumped X. The kT/C figure is the tool's, from the capacitance matrix that the",
        ".noise run reports. The kT/C and .noise columns are in uV, the others in LSB. Predictions from",
        f"{sizing_run}, simulations from {run}.",
        "",
        table(["corner", "droop", "hold bench", "bit line", "settle bench", "pedestal", "sample bench", "kT/C",
               ".noise", "apart (%)"], compare_rows),
        above,
        "",
        f"Both the hold and the settle bench read X as its distance from VCM in mV, to the {digits} digits",
        "that meas prints. One step of the last digit is "
        f"{max(hold_step.values()):.1e} LSB of droop and {max(settle_step.values()):.1e} LSB of bit-line",
        "error at the coarsest corner, so the settle bench shows only that the error is below its resolution.",
        *([coarse_text] if coarse_text else []),
        "",
        f"The kT/C figure of {ktc:.2f} uV in {sizing_run} is for the extracted sar_core with the switches' "
        f"junctions at {temp_c:g} C.",
        "The noise bench runs sar_dac alone, and its kT/C column is the tool's figure for the same circuit.",
        "",
        "Settling",
        "~~~~~~~~",
        "",
        "The drivers see the bit line's own capacitance, the input gate the whole of X. The error after a",
        f"step falls below {rules['settle_lsb']:g} LSB after the needed number of time constants, "
        f"ln(step / {rules['settle_lsb']:g} LSB). The bit",
        "lines have half a bit cycle and the input gate the sample phase. The input gate's on-resistance",
        f"is the worst over the input range, at the voltage given. Figures from {sizing_run}.",
        "",
        table(["corner", "driver (kohm)", "bit line tau (ns)", "half a bit cycle (tau)", "needed (tau)",
               "input gate (kohm)", "at (V)", "X tau (ns)", "sample phase (tau)", "needed (tau)"], settle_rows),
        f"No bench checks the input gate's settling, because the sample phase holds at least {input_margin:.0f} "
        "time",
        "constants at every corner. In the settle bench X stays above VSS through the MSB step, at",
        f"{value(printed[lowest]['settle'], 'x_lowest_mv'):.1f} mV or more ({lowest}), so the drain "
        "junctions on X stay off.",
        "",
        "Sampling pedestal",
        "~~~~~~~~~~~~~~~~~",
        "",
        "The charge that the input gate leaves on X as it opens varies with the input, because the n and",
        "the p channel carry different charge at each input. The sizing tries input-gate lengths that",
        "hold the droop and keeps the pair with the least residual over the corners. The worst residual of",
        f"each pair, in LSB, on a lumped X, from {sizing_run}:",
        "",
        table(["input n L (um)"] + [f"p L = {length:g} um" for length in p_lengths], candidate_rows),
        "The sample bench also gives the pedestal at mid-scale, the gain from VIN to X (slope) and the",
        f"same fit a bit cycle after the isolation gate closes, from {run}:",
        "",
        table(["corner", "pedestal at mid-scale (mV)", "slope", "decision residual (LSB)", "decision slope"],
              sample_rows),
        decision_text,
        "",
    ]


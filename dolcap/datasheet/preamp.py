import hashlib
import json
import math
import pathlib
import re
from fractions import Fraction

from dolcap import benchmark, gmid, optimise, preamp, preampbench, sar, switchtables
from dolcap.datasheet.common import (NUMBER, DatasheetError, digest, entries, figure_path, listing, named_signoff,
                                     named_sizing, numbers, paragraph, percent, read_limits, read_log, read_parasitics,
                                     read_report, read_sizing, read_values, report_figure, report_input, spec_bound,
                                     spec_items, table, value, worst_logged)

# figures the preamp deck prints, and those its post step prints
PREAMP_DECK = ("current_ua", "gain", "bandwidth_hz", "noise_uv")
PREAMP_POST = ("gain_ratio", "bandwidth_hz_ratio", "noise_uv_ratio", "current_ratio", "worst_ratio")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text, where):
    found = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise DatasheetError(f"{where}: '{text}' is not a SPICE number")
    return float(found.group(1)) * SPICE_SCALE.get(found.group(2), 1.0)


def read_preamp_deck(path):
    """The figures of the preamp deck that the datasheet states: its parameters, the MIM model, the rest
    resistor, the frequency of the gain and the lower end of the noise."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    patterns = {
        "mim": (r"^\s*xazp\s+\S+\s+\S+\s+(\S+)", "AZ capacitor xazp"),
        "rest": (r"^\s*rrestp\s+\S+\s+\S+\s+(\S+)", "rest resistor rrestp"),
        "gain_at": (r"^\s*meas\s+ac\s+gain\s+find\s+\S+\s+at\s*=\s*(\S+)", "'meas ac gain ... at='"),
        "noise_from": (r"^\s*noise\s+.*?\b(?:dec|oct|lin)\s+\d+\s+(\S+)", "noise analysis"),
    }
    found = {}
    for name, (pattern, what) in patterns.items():
        match = re.search(pattern, text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise DatasheetError(f"{path}: no {what}")
        found[name] = match.group(1) if name == "mim" else spice_number(match.group(1), path)
    params = {}
    for line in re.findall(r"^\s*\.param\s+(.*)$", text, re.MULTILINE | re.IGNORECASE):
        params.update({key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)})
    for name in ("iref", "waz", "wtail", "ltail"):
        if name not in params:
            raise DatasheetError(f"{path}: no .param {name}")
        found[name] = spice_number(params[name], path)
    return found


def read_benchmark(path):
    """The tables against ngspice in the loop, or None where the benchmark has not been run."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg})") from None
    tables, ngspice, _ = entries(result, ("tables", "ngspice", "speedup"), path)
    for label, side in (("tables", tables), ("ngspice", ngspice)):
        entries(side, ("seconds", "evaluations", "area_um2", "feasible"), f"{path}: {label}")
    return result


def preamp_role(part):
    _, _, group, drain, gate, source, *_ = part
    if {drain, gate, source} == {"VSS"}:
        return "dummy"
    if group == "tail":
        return "tail"
    if gate in ("INP", "INN"):
        return "input pair"
    return "diode load" if gate == drain else "cross-coupled load"


def signed(number):
    return f"{number:+.1f}" if round(number, 1) else "0.0"


def preamp_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", parasitics_path=sar.PARASITICS,
                   config="signoff/sar_core.toml", benches="benches/sar_core", tables=None, figure=gmid.FIGURE,
                   benchmark_path=benchmark.OUT, tolerances_path=preampbench.TOLERANCES, widths_file=gmid.WIDTHS_FILE):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    figures = read_parasitics(parasitics_path)
    limits = read_limits(config)
    tables = tables or {kind: gmid.table_path(kind, gmid.W_REF) for kind in gmid.KINDS}
    try:
        corners = switchtables.corners(switchtables.LIMITS)
        allowed = preampbench.tolerances(tolerances_path)
        curves = {kind: gmid.read(kind, tables[kind]) for kind in gmid.KINDS}
        chosen = gmid.widths(widths_file)
        spans = {kind: gmid.bins(kind) for kind in gmid.KINDS}
    except (switchtables.TableError, preampbench.PostError) as error:
        raise DatasheetError(str(error)) from None
    names = [corner["name"] for corner in corners]

    # sizing
    where = f"{sizing_path}: preamp"
    section = sizing["preamp"]
    sizes, cross, diodes, tail_current, reference, az, area, tail_gm_id, network, designed, predicted = entries(
        section, ("sizes", "cross_ratio", "diode_units", "tail_current_a", "bias_reference_a", "az", "area_um2",
                  "tail_gm_id", "network", "designed", "predicted"), where)
    numbers(section, ("tail_current_a", "bias_reference_a", "area_um2"), where)
    numbers(az, ("c_ff", "w_um", "l_um"), f"{where}.az")
    numbers(tail_gm_id, ("target", "tt"), f"{where}.tail_gm_id")
    design, bench = entries(network, ("design", "bench"), f"{where}.network")
    for label, mapping in (("design", design), ("bench", bench)):
        numbers(mapping, ("wire_ff", "az_bottom"), f"{where}.network.{label}")
    results = {}
    for label, mapping in (("designed", designed), ("predicted", predicted)):
        listed, _ = entries(mapping, ("corners", "worst"), f"{where}.{label}")
        by_corner = {entry.get("corner"): entry for entry in listed if isinstance(entry, dict)}
        for name in names:
            if name not in by_corner:
                raise DatasheetError(f"{where}.{label}: no corner {name}")
            numbers(by_corner[name], ("gain", "bandwidth_hz", "noise_v", "stage_noise_v", "current_a", "gm_id_input",
                                      "gm_id_load", "load_ff", "output_v"), f"{where}.{label}.{name}")
        results[label] = by_corner
    timing = sizing["switches"].get("timing", {})
    duty = numbers(sizing.get("comparator", {}).get("budgets"), ("duty",), f"{sizing_path}: comparator.budgets")[0]
    row_limit = spec_bound(limits, config, "preamp_prediction", "max")

    # extracted output wiring, which both networks must carry
    extra = figures.get("preamp")
    wiring = entries(extra, ("netlist", "sha256", "outp_ff", "outn_ff", "between_ff", "out_ff"),
                     f"{parasitics_path}: preamp")
    for label, mapping in (("design", design), ("bench", bench)):
        if not math.isclose(mapping["wire_ff"], extra["out_ff"], rel_tol=1e-4):
            raise DatasheetError(f"{where}.network.{label}: wire_ff {mapping['wire_ff']} is not the extracted "
                                 f"{extra['out_ff']} fF of {parasitics_path} (run dolcap size sar)")

    # devices
    try:
        parts = preamp.devices(sizes)
    except ValueError as error:
        raise DatasheetError(f"{sizing_path}: {error}") from None
    roles = {}
    for part in parts:
        roles.setdefault(preamp_role(part), []).append(part)
    for output in ("OUTP", "OUTN"):
        own = [part for part in roles.get("diode load", []) if part[3] == output]
        crossing = [part for part in roles.get("cross-coupled load", []) if part[3] == output]
        if len(own) != diodes or not math.isclose(len(crossing) / len(own), cross, rel_tol=1e-4):
            raise DatasheetError(f"{where}: {diodes} diode units and a cross ratio of {cross}, dolcap.preamp loads "
                                 f"{output} with {len(own)} diode and {len(crossing)} cross-coupled units")
    size_rows = [[parts_of[0][2], role, ", ".join(part[0] for part in parts_of), parts_of[0][1],
                  f"{parts_of[0][7]:g}", f"{parts_of[0][8]:g}", len(parts_of)] for role, parts_of in roles.items()]

    # signoff run
    for name in ("sar_preamp.area_um2", "sar_preamp.wiring_fF", "spec.preamp_prediction"):
        report_figure(report, report_path, name)
    deck_path = pathlib.Path(benches) / "preamp.sp"
    script = report_input(report, report_path, "build/designs/sar_core/sar_preamp.tcl")
    ran_deck = report_input(report, report_path, f"{benches}/preamp.sp")
    deck = read_preamp_deck(deck_path)
    if ran_deck != hashlib.sha256(deck_path.read_bytes()).hexdigest():
        raise DatasheetError(f"{deck_path}: sha256 {digest(deck_path)}, the run read {ran_deck[:12]} "
                             "(run signoff again)")
    for name, expected in (("iref", reference), ("waz", az["w_um"]), ("wtail", sizes["tail"]["w"]),
                           ("ltail", sizes["tail"]["l"])):
        if not math.isclose(deck[name], expected, rel_tol=1e-4):
            raise DatasheetError(f"{deck_path}: {name} is {deck[name]:g}, {sizing_path} has {expected:g}")
    if not math.isclose(2 * reference, tail_current, rel_tol=1e-4):
        raise DatasheetError(f"{where}: bias_reference_a {reference} is not half of tail_current_a {tail_current}")
    items = spec_items(report)
    if "preamp_prediction" not in items:
        raise DatasheetError(f"{report_path}: no spec row preamp_prediction")

    # bench logs, the post step's ratios held to the prediction and to the run's table of values
    values = read_values(pathlib.Path(runs) / "values.csv")
    simulated, ratios = {}, {}
    for name in names:
        folder = pathlib.Path(runs) / "preamp" / name
        printed = read_log(folder / "run.log", PREAMP_DECK)
        simulated[name] = {key: value(printed, key) for key in PREAMP_DECK}
        posted = read_log(folder / "post.log", PREAMP_POST)
        ratios[name] = {key: value(posted, key) for key in PREAMP_POST}
        try:
            expected = preampbench.ratios(simulated[name], results["predicted"][name], allowed)
        except preampbench.PostError as error:
            raise DatasheetError(f"{folder / 'run.log'}: {error}") from None
        for key in PREAMP_POST:
            if not math.isclose(expected[key], ratios[name][key], rel_tol=1e-5, abs_tol=1e-6):
                raise DatasheetError(f"{folder / 'post.log'}: {key} = {ratios[name][key]}, the prediction in "
                                     f"{sizing_path} gives {expected[key]:.6g} (sized again since the run?)")
    logged = {name: (pathlib.Path(runs) / "preamp" / name / "post.log", ratios[name]["worst_ratio"])
              for name in names}
    worst = worst_logged("preamp_prediction", "worst_ratio", logged, values, pathlib.Path(runs) / "values.csv",
                         report, report_path, abs_tol=1e-12)
    reported = report["figures"]["spec.preamp_prediction"]

    # gm/ID tables and their plot
    figure = pathlib.Path(figure)
    if not figure.is_file():
        raise DatasheetError(f"{figure}: file not found (run {gmid.COMMAND})")
    lengths = sorted({row["l_um"] for row in curves["nfet"]} & {row["l_um"] for row in curves["pfet"]})
    for kind in gmid.KINDS:
        missing = [name for name in names if name not in {row["corner"] for row in curves[kind]}]
        if missing:
            raise DatasheetError(f"{tables[kind]}: no rows at {listing(missing)}")
    benchmark_result = read_benchmark(benchmark_path)

    # runs named beside the figures
    sizing_run = named_sizing(sizing_path)
    layout_run = named_signoff(report, f"the layout script with sha256 {script[:12]} (sar_preamp)")
    bench_run = f"{layout_run} and the deck {deck_path} with sha256 {ran_deck[:12]}"
    models = listing([preamp.MODELS[kind].replace("sky130_fd_pr__", "") for kind in gmid.KINDS])
    table_run = (f"``{gmid.COMMAND}`` at the widths of {widths_file} (sha256 {digest(widths_file)}), the W = "
                 f"{gmid.W_REF:g} um tables with sha256 " + listing([digest(tables[kind]) for kind in gmid.KINDS]))
    built = [pathlib.Path(gmid.table_path(kind, width)) for kind in gmid.KINDS for width in chosen[kind]]
    missing = [path for path in built if not path.is_file()]
    if missing:
        raise DatasheetError(f"{missing[0]}: file not found (run make tables)")
    size_mb = sum(path.stat().st_size for path in built) / 1e6
    width_rows = [[kind, f"{low:g} to {high:g}", ", ".join(f"{width:g}" for width in chosen[kind]
                                                          if gmid.bin_of(width, spans[kind]) == (low, high))]
                  for kind in gmid.KINDS for low, high in spans[kind]]
    wiring_run = f"``dolcap parasitics sar``, which read {wiring[0]} with sha256 {wiring[1]}"

    # ports, each of the cell's exactly once
    port_rows = [
        ["INP", "input", "met2, bottom edge", "positive input, gate of M1A and M1B"],
        ["INN", "input", "met2, bottom edge", "negative input, gate of M2A and M2B"],
        ["OUTP", "output", "met2, top edge", "positive output, rises with INP"],
        ["OUTN", "output", "met2, top edge", "negative output"],
        ["BIAS", "input", "met2, bottom edge", "gate of the tail, pulled to VSS to power the stage down"],
        ["VDD", "supply", "met1, n-tap ring", "supply, load sources and pfet bodies"],
        ["VSS", "supply", "met1, p-tap ring", "ground, tail sources, dummies and nfet bodies"],
    ]
    if sorted(row[0] for row in port_rows) != sorted(preamp.PORTS):
        raise DatasheetError(f"the port table lists {' '.join(row[0] for row in port_rows)}, "
                             f"{preamp.CELL} has {' '.join(preamp.PORTS)}")

    # duty of the tails
    phases = timing["phases_us"]
    on_us = (phases["az2"][1] - phases["az1"][0]) + (phases["conversion"][1] - phases["conversion"][0])

    # area of one stage
    drawn_values = {"w_in": sizes["input"]["w"], "w_load": sizes["load"]["w"], "c_az": 0.0}
    lengths_drawn = {"input": sizes["input"]["l"], "load": sizes["load"]["l"]}
    gates = optimise.area(lengths_drawn, drawn_values, sizes["tail"]["w"], 1.0)
    mim_ca = sizing["kit"]["mim_ca"]["value"]
    area_rows = [
        ["gates and AZ capacitors at the drawn sizes", f"{area:.2f}", "um2"],
        ["gates alone, at the drawn sizes", f"{gates:.2f}", "um2"],
        [f"two AZ capacitors at {mim_ca:g} fF/um2", f"{area - gates:.2f}", "um2"],
        [f"C_AZ drawn, {az['w_um']:g} um by {az['l_um']:g} um", f"{az['c_ff']:.2f}", "fF"],
        ["drawn sar_preamp, transistors only", f"{report['figures']['sar_preamp.area_um2']:.1f}", "um2"],
        ["drawn sar_preamp against the gate area", f"{report['figures']['sar_preamp.area_um2'] / gates:.1f}", "x"],
    ]
    if benchmark_result is None:
        benchmark_text = [paragraph(
            f"The search has not been timed against ngspice in the loop. ``{benchmark.COMMAND}`` has not been "
            f"run, as there is no {benchmark_path}, so the time that the tables save is not known.")]
    else:
        fast, slow = benchmark_result["tables"], benchmark_result["ngspice"]
        used = benchmark_result.get("network")
        wiring_note = (f"Both searches take the design network, {used['wire_ff']:.2f} fF of output wiring and an AZ "
                       f"bottom plate of {used['az_bottom']:g} of C_AZ." if used else
                       f"Both searches take the tool's estimate of {optimise.WIRE_FF:g} fF of output wiring, not "
                       "the extracted one, so their areas are not the sizing's.")
        runs_text = (f", in {slow['ngspice_runs']} ngspice runs, one a corner and five at a time"
                     if "ngspice_runs" in slow else "")
        cores = (f" on a machine with {benchmark_result['machine_cores']} cores"
                 if "machine_cores" in benchmark_result else "")
        cpu_text = (f" The ngspice runs took {slow['ngspice_cpu_seconds']:.0f} s of processor time in all."
                    if "ngspice_cpu_seconds" in slow else "")
        step_text = (f" Both take SLSQP's finite-difference step as {benchmark_result['step_log10']:g} in log10 of "
                     "each size, longer than scipy's own, which is below ngspice's solution noise."
                     if "step_log10" in benchmark_result else "")
        benchmark_text = [
            paragraph(
                f"``{benchmark.COMMAND}`` ran the search at the chosen lengths once on the tables and once with "
                f"an ngspice sweep of the very devices, one finger or unit at a time, at every call{runs_text}"
                f"{cores}. {wiring_note}{step_text}{cpu_text} Figures from {benchmark_path} sha256 "
                f"{digest(benchmark_path)}:"),
            table(["model", "seconds", "evaluations", "area (um2)", "feasible"], [
                ["gm/ID tables", f"{fast['seconds']:.3g}", fast["evaluations"], f"{fast['area_um2']:.2f}",
                 "yes" if fast["feasible"] else "no"],
                ["ngspice in the loop", f"{slow['seconds']:.3g}", slow["evaluations"], f"{slow['area_um2']:.2f}",
                 "yes" if slow["feasible"] else "no"],
            ]),
            paragraph(
                f"The tables are {benchmark_result['speedup']:.0f} times faster, and their area is "
                f"{(fast['area_um2'] / slow['area_um2'] - 1) * 100:+.2g} % from the one found with ngspice."
                + (" The search with ngspice in the loop ended at a point that misses a budget, so this "
                   "comparison of areas is not a like-for-like one, and the benchmark does not show the two "
                   "areas within 5 %." if not slow["feasible"] else
                   " Both end at points that hold every budget, and the areas are more than 5 % apart."
                   if abs(fast["area_um2"] / slow["area_um2"] - 1) > 0.05 else
                   " Both end at points that hold every budget, within the 5 % of area that the tables are "
                   "built for.")),
        ]

        # a benchmark of an earlier search
        alone = "values" in fast and "latch_area" not in fast["values"]
        searched = lengths_drawn
        if "lengths_um" in benchmark_result:
            searched = dict(zip(("input", "load"), numbers(benchmark_result["lengths_um"], ("input", "load"),
                                                           f"{benchmark_path}: lengths_um")))
        if alone or searched != lengths_drawn:
            benchmark_text.append(paragraph(
                "These figures are from a run of the benchmark on "
                + ("the earlier search of one preamplifier alone" if alone else "another search")
                + (f", at input and load lengths of {searched['input']:g} and {searched['load']:g} um where the "
                   f"chain's minimum chose {lengths_drawn['input']:g} and {lengths_drawn['load']:g} um"
                   if searched != lengths_drawn else "")
                + ". They show the time that the tables save, but their areas are not the comparator's."))

    # figures at the drawn sizes, design network beside bench network
    network_rows = []
    for name in names:
        mine, theirs = results["designed"][name], results["predicted"][name]
        network_rows.append([name, f"{mine['gain']:.2f}", f"{mine['gm_id_input']:.1f}", f"{mine['gm_id_load']:.1f}",
                             f"{mine['output_v']:.2f}", f"{mine['load_ff']:.1f}", f"{theirs['load_ff']:.1f}",
                             f"{mine['bandwidth_hz'] / 1e3:.0f}", f"{theirs['bandwidth_hz'] / 1e3:.0f}",
                             f"{mine['noise_v'] * 1e6:.1f}", f"{theirs['noise_v'] * 1e6:.1f}"])
    mine = results["designed"]
    for name in names:
        for key in ("gain", "gm_id_input", "gm_id_load", "output_v"):
            if not math.isclose(mine[name][key], results["predicted"][name][key], rel_tol=1e-6):
                raise DatasheetError(f"{where}: {key} at {name} differs between designed and predicted, and "
                                     "only the network may differ between them")
    low_gain = min(names, key=lambda name: mine[name]["gain"])
    low_band = min(names, key=lambda name: mine[name]["bandwidth_hz"])
    high_noise = max(names, key=lambda name: mine[name]["noise_v"])

    # predicted beside simulated
    compare_rows = []
    apart = {key: [] for key in ("gain", "bandwidth", "noise", "current")}
    for name in names:
        guess, sim, ratio = results["predicted"][name], simulated[name], ratios[name]
        pairs = (("gain", guess["gain"], sim["gain"], "{:.2f}"),
                 ("bandwidth", guess["bandwidth_hz"] / 1e3, sim["bandwidth_hz"] / 1e3, "{:.0f}"),
                 ("noise", guess["stage_noise_v"] * 1e6, sim["noise_uv"], "{:.1f}"),
                 ("current", guess["current_a"] * 1e9, sim["current_ua"] * 1e3, "{:.1f}"))
        row = [name]
        for (key, expected, got, style), ratio_key in zip(pairs, PREAMP_POST):
            apart[key].append((got / expected - 1) * 100)
            row += [style.format(expected), style.format(got), f"{ratio[ratio_key]:.3f}"]
        compare_rows.append(row + [f"{ratio['worst_ratio']:.3f}"])
    signoff_row = [["preamp_prediction", "preamp.worst_ratio", f"{row_limit:g}",
                    f"{reported:.3f}", worst, items["preamp_prediction"].get("status", "")]]

    load_units = len(roles["diode load"]) + len(roles["cross-coupled load"])
    quad = ", ".join(part[0] for part in roles["input pair"])
    spread = (", ".join(f"{signed(min(found))} to {signed(max(found))} % in {key}" for key, found in apart.items())
              .rsplit(", ", 1))
    wiring_total = report["figures"]["sar_preamp.wiring_fF"]
    area_rows.append(["wiring of the drawn sar_preamp, every net", f"{wiring_total:.1f}", "fF"])
    return [
        "Preamplifier",
        "------------",
        "",
        paragraph(
            "sar_preamp is one gain stage of the comparator, which places two of them in cascade ahead of the "
            "latch. The input pair is two nfets, each split into two devices of the input size, laid out as a "
            f"common-centroid quad ({quad}) between two dummies with every terminal on VSS. Each output is loaded "
            f"by {diodes} diode-connected pfet units and {len(roles['cross-coupled load']) // 2} cross-coupled units "
            f"of the same size, so the cross-coupled units cancel {Fraction(cross).limit_denominator(12)} of the "
            "diodes' conductance by construction and raise the gain over diode loads alone. The tail is two nfets "
            "on BIAS, which the comparator pulls to VSS to power the stage down. Every device is a thick-oxide "
            f"device ({models}) with its body on VSS or VDD."),
        paragraph(
            "The comparator cancels the preamplifiers' offsets by output offset storage. Each stage drives the "
            "next through two AZ capacitors, kit MIM capacitors with their bottom plates on the driving stage's "
            "outputs. While auto-zeroing (az1 and az2, see Timing) the AZ switches hold the inputs of the "
            "following stage at VCM, and each capacitor stores the amplified offset of the stage that drives it. "
            "The offset left at the comparator's input is given under Budgets in sar_comparator. The "
            f"preamplifiers are powered only during auto-zero and conversion, {on_us:g} us of every "
            f"{timing['period_us']:g} us conversion (duty {duty:g}), and BIAS is held at VSS for the rest. The AZ "
            "capacitors are not part of sar_preamp."),
        paragraph(
            "The nfets form one row, the tails outermost and the quad with its dummies between them, inside a "
            "p-tap ring, with the gate tracks below the row and the source and drain tracks above it. VSS "
            "tracks separate the input tracks from BIAS and the output tracks from the tail. The pfets form a "
            "row above the nfets inside an n-tap ring, "
            f"the {load_units // 2} units of each output on its own side of the cell's axis, the diode units "
            "outermost and the cross-coupled units next to the axis, and the two halves are mirror images."),
        table(["port", "direction", "layer", "function"], port_rows),
        "Device sizes",
        "~~~~~~~~~~~~",
        "",
        paragraph(
            f"Every device has a single finger. Sizes from {sizing_run}. They are the sizes of the one area "
            "minimum of the whole comparator, both stages with their AZ capacitors and the latch, which "
            "sar_comparator gives under Area minimum with the budgets that bind it. This section gives one "
            "stage's own figures at those sizes."),
        table(["group", "role", "instances", "type", "W (um)", "L (um)", "count"], size_rows),
        paragraph(
            f"The tail carries {tail_current * 1e9:.1f} nA. It is biased from a reference nfet of one tail "
            f"device's size that carries half of it, {reference * 1e9:.1f} nA. The tail is "
            f"{optimise.TAIL['l']:g} um long and as wide as gm/ID = {tail_gm_id['target']:g} /V needs at tt, "
            f"read at its own width, and the drawn tail reads {tail_gm_id['tt']:.2f} /V. Each AZ capacitor is a "
            f"{az['w_um']:g} um by {az['l_um']:g} um MIM of {az['c_ff']:.2f} fF."),
        paragraph(
            "The area below counts the gate area of every device and of one stage's two AZ capacitors at the "
            "MIM's area capacitance. It does not count the layout's overhead of diffusion, contacts, wells, "
            "guard rings and wiring. The drawn sar_preamp holds the transistors but not the AZ capacitors, and "
            f"is set against the gate area alone. The drawn cell's figures are from {layout_run}."),
        table(["figure", "value", "unit"], area_rows),
        "gm/ID tables",
        "~~~~~~~~~~~~",
        "",
        paragraph(
            f"The device figures come from gm/ID tables of both devices at every corner, swept by {table_run}. "
            f"Each table is one finger of its own width, with VDS = VDD/2 and VSB = 0, VGS from 0 to VDD in "
            f"{gmid.STEP * 1000:g} mV steps, at L = {listing([f'{length:g}' for length in lengths])} um, and "
            "holds ID, gm, gds, the whole gate capacitance and the gate-drain capacitance per um of width."),
        paragraph(
            "The models are binned by width, and each bin's parameters follow a line of their own in 1/W, so a "
            "figure bends or steps at every edge. The bin edges are read from the wmin and wmax of the models' "
            ".model lines. ngspice was seen to compute a finger on an edge, and up to 0.5 nm above it, with the "
            f"lower bin, so a bin holds its top edge and its bottom table sits one {gmid.GRID * 1000:g} nm grid "
            "step above the edge below. Every bin has a table at both ends. ``dolcap table-widths`` then probes "
            "three fingers between each pair of neighbouring tables, at every corner and length and at ID/W "
            f"from {gmid.DENSITIES[0]:g} to {gmid.DENSITIES[-1]:g} A/um, and adds the middle in 1/W wherever a "
            f"probe misses a tolerance: {percent(gmid.TOLERANCES['gm'])} in gm, "
            f"{percent(gmid.TOLERANCES['gds'], 0)} in gds, {percent(gmid.TOLERANCES['cgg'])} in the gate "
            f"capacitance, {percent(gmid.TOLERANCES['cgd'])} in the gate-drain capacitance and "
            f"{gmid.TOLERANCES['vgs'] * 1000:g} mV in VGS. Most of the added tables lie in the bins from 0.75 "
            "to 1 um, where gds changes fastest with width just above the bin's lower edge. There the nfet's "
            "channel-length modulation parameter pclm falls through zero at L = 2 um (design review, W1)."),
        table(["device", "model bin (um)", "table widths (um)"], width_rows),
        paragraph(
            "The optimiser reads each finger or unit as drawn, one device at a time, at its own ID/W along each "
            "curve (gm and gds in log, the rest linearly), then in 1/W between the two tables of its own bin "
            "that lie either side of it. A finger outside the searched widths, a finger whose bin has no table "
            "on one side of it, a length without a table or an ID/W beyond the ends of a curve is refused, "
            "never read from a table of another bin. The test suite holds a finger in the middle of every pair "
            "of tables, one grid step either side of every edge, and the edge itself, to an ngspice sweep of "
            "its own at tt, L = 2 and 8 um, within the same tolerances."),
        paragraph(
            f"The {sum(len(chosen[kind]) for kind in gmid.KINDS)} tables take {size_mb:.0f} MB, so they are not "
            f"committed. ``make tables`` sweeps them into {gmid.FOLDER} from {widths_file}, which is committed, "
            "before the sizing and the tests read them, and the sweep's CPU time is in doc/budget.rst. A 20 mV VGS step, "
            "which the interpolation along the curves would bear (design review, W1), would still leave "
            f"about {size_mb / 2:.0f} MB to commit. The plot shows the W = {gmid.W_REF:g} um tables, "
            f"gm/ID against ID/W and the intrinsic gain gm/gds against gm/ID at {listing(list(gmid.PLOTTED))}."),
        f".. figure:: {figure_path(figure)}",
        "",
        paragraph(f"gm/ID of {models}, from {table_run}.", indent="   "),
        *benchmark_text,
        "Design and bench networks",
        "~~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        paragraph(
            f"Each stage drives the output wiring of the extracted cell, {extra['out_ff']:.2f} fF a side, "
            f"from {wiring_run}. That is the mean of {extra['outp_ff']:.2f} fF on OUTP and "
            f"{extra['outn_ff']:.2f} fF on OUTN, each with the {extra['between_ff']:.2f} fF between them, and "
            "that coupling once more, because the outputs move in opposite senses. Each stage also drives the "
            "gate of the next stage through C_AZ, and its own devices. The design network adds the AZ "
            f"capacitor's bottom plate at {percent(design['az_bottom'], 0)} of C_AZ. The bench's kit MIM has "
            "no bottom-plate parasitic, so the prediction that the bench is held to is made for that network."),
        paragraph(
            "Each design figure below is followed by the bench network's. Gain, gm/ID and the output level do "
            "not depend on the network. The noise is that of both stages and the AZ kT/C, referred to the first "
            f"input. Figures from {sizing_run}."),
        table(["corner", "gain", "gm/ID in", "gm/ID load", "output (V)", "load (fF)", "bench", "bandwidth (kHz)",
               "bench", "noise (uV)", "bench"], network_rows),
        paragraph(
            f"In the design network the least gain is {mine[low_gain]['gain']:.2f} at {low_gain}, the least "
            f"bandwidth {mine[low_band]['bandwidth_hz'] / 1e3:.0f} kHz at {low_band} and the most noise "
            f"{mine[high_noise]['noise_v'] * 1e6:.1f} uV at {high_noise}. The comparator's budgets hold the whole "
            "chain rather than one stage, and sar_comparator sets the chain's figures beside them."),
        "Preamplifier bench",
        "~~~~~~~~~~~~~~~~~~",
        "",
        paragraph(
            f"The preamp bench ({deck_path}) runs two extracted sar_preamp in cascade at every corner. The "
            f"first stage's outputs drive the second's inputs through two AZ capacitors ({deck['mim']}, "
            f"{deck['waz']:g} um square), and the second stage's inputs rest at VCM through "
            f"{deck['rest'] / 1e12:g} Tohm, as its open AZ switches leave them. A reference nfet of one tail "
            f"device's size carries {deck['iref'] * 1e9:.1f} nA and sets BIAS for both stages. Each stage has "
            "its own supply, and the first stage's supply current is the current figure. The gain is the "
            f"differential AC gain at {deck['gain_at'] / 1e3:g} kHz, above the corner of the rest resistors and "
            "below the stage's pole, and the bandwidth is where the gain has fallen by 3 dB. The noise is the "
            f"first stage's output noise integrated from {deck['noise_from'] / 1e3:g} kHz, the conversion "
            "rate, below which the auto-zero removes it, divided by the gain. It is one stage's noise, loaded "
            "by the next, and is held to the prediction for one stage."),
        paragraph(
            "The post step (``dolcap post preamp``) writes abs(predicted - simulated) / (tolerance x "
            "abs(simulated)) for each figure. The tolerances are the locked "
            f"{percent(allowed['preamp_gain'], 0)} on the gain, {percent(allowed['preamp_bandwidth_hz'], 0)} on "
            f"the bandwidth and {percent(allowed['comparator_noise_uv'], 0)} on the noise, from "
            f"{tolerances_path}, and the project's own {percent(preampbench.CURRENT_TOLERANCE, 0)} on the "
            "current. The row preamp_prediction takes the worst of these over every corner. Results from "
            f"{bench_run}:"),
        table(["row", "figure", "limit", "worst", "corner", "status"], signoff_row),
        "Bench against prediction",
        "~~~~~~~~~~~~~~~~~~~~~~~~",
        "",
        paragraph(
            "Each predicted figure, for the bench's network, is followed by the bench's figure and the ratio "
            "that the post step wrote. Bandwidth is in kHz, the noise of one stage in uV and the current in nA. "
            f"Predictions from {sizing_run}, simulations from {bench_run}."),
        table(["corner", "gain", "bench", "ratio", "bandwidth", "bench", "ratio", "noise", "bench", "ratio",
               "current", "bench", "ratio", "worst"], compare_rows),
        paragraph(f"The bench differs from the prediction by {' and '.join(spread)}."),
    ]


import csv
import hashlib
import json
import math
import pathlib
import re
import tomllib

from dolcap import capdac, kit, linearity, noisebench, sar, switches, switchtables
from dolcap.extracted import Extraction, unit_figures
from dolcap.unitcell import UnitCell

COMMAND = "dolcap datasheet sar"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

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


class DatasheetError(Exception):
    pass


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


def digest(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()[:12]


def figure_path(path):
    return pathlib.Path(path).relative_to("doc").as_posix() if str(path).startswith("doc/") else str(path)


def read_report(path):
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found (run signoff first)") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg})") from None
    for key in ("verdict", "version", "figures", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    for check in ("drc", "lvs", "pex"):
        if report["checks"].get(check, {}).get("status") != "pass":
            raise DatasheetError(f"{path}: {check} did not pass")
    for figure in ("sar_dac.area_um2", "sar_dac.wiring_fF"):
        if not isinstance(report["figures"].get(figure), (int, float)):
            raise DatasheetError(f"{path}: no figure {figure}")
    return report


def carry(predicted):
    name = predicted["worst_main_carry"]
    return f"{predicted['carry_dnl_lsb'][name]:+.3f} ({name})"


def read_sizing(path):
    try:
        return sar.read_sizing(path)
    except sar.SizingError as error:
        raise DatasheetError(str(error)) from None


def read_parasitics(path):
    try:
        figures = sar.read_parasitics(path)
    except sar.SizingError as error:
        raise DatasheetError(str(error)) from None
    extra = figures.get("switches")
    if not isinstance(extra, dict) or not all(isinstance(extra.get(name), (int, float)) for name in switches.OFF_NAMES):
        raise DatasheetError(f"{path}: no 'switches' section with {' and '.join(switches.OFF_NAMES)} "
                             "(run dolcap parasitics sar)")
    return figures


def entries(mapping, keys, where):
    """mapping[key] for each of keys, or a DatasheetError naming where it should be."""
    found = []
    for key in keys:
        if not isinstance(mapping, dict) or key not in mapping:
            raise DatasheetError(f"{where}: no '{key}'")
        found.append(mapping[key])
    return found


def read_log(path, names):
    """Every printed 'name = number' line of a bench log, as the printed text, for each of names."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found (run signoff first)") from None
    printed = {}
    for name, value in re.findall(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE):
        printed.setdefault(name.lower(), []).append(value)
    for name in names:
        if name not in printed:
            raise DatasheetError(f"{path}: no '{name} = number' line")
    return {name: printed[name] for name in names}


def read_benches(runs, corners):
    """{corner: {bench: {name: [printed values]}}} from the logs of a signoff run."""
    runs = pathlib.Path(runs)
    return {corner["name"]: {bench: read_log(runs / bench / corner["name"] / log, names)
                             for bench, (log, names) in BENCH_FIGURES.items()} for corner in corners}


def value(printed, name):
    return float(printed[name][-1])


def last_digit(text):
    """One step of the last printed digit of a number."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return 10.0 ** (int(exponent or 0) - decimals)


def read_values(path):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found (run signoff first)") from None
    values = {}
    for number, entry in enumerate(csv.DictReader(lines), start=2):
        try:
            values[(entry["row"], entry["where"])] = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: row {number}: no row, where and value") from None
    return values


def read_limits(config):
    """Every [[spec]] row of a signoff configuration and of the limits it includes, by name."""
    rows = {}
    paths = [pathlib.Path(config)]
    while paths:
        path = paths.pop()
        try:
            with open(path, "rb") as handle:
                body = tomllib.load(handle)
        except FileNotFoundError:
            raise DatasheetError(f"{path}: file not found") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: not TOML ({error})") from None
        if "include" in body:
            paths.append(pathlib.Path(body["include"]))
        for row in body.get("spec", []):
            rows.setdefault(row.get("name"), row)
    return rows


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


def listing(items):
    return " and ".join([", ".join(items[:-1]), items[-1]] if len(items) > 1 else items)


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
    after, alone = entries(drawn, ("trimmed", "trimmed_sar_dac_alone"), f"{sizing_path}: predicted_extracted")
    for corner in corners:
        name = corner["name"]
        for mapping, label in ((settle, "settle"), (pedestal, "pedestal_residual_lsb"), (scales, "mim_scale")):
            if name not in mapping:
                raise DatasheetError(f"{where}: no {label} at {name}")
    for figure in ("sar_switches.area_um2", "sar_switches.wiring_fF"):
        if not isinstance(report["figures"].get(figure), (int, float)):
            raise DatasheetError(f"{report_path}: no figure {figure}")
    scripts = {}
    for cell in (sar.CELL, switches.CELL):
        name = f"build/designs/sar_core/{cell}.tcl"
        scripts[cell] = report.get("inputs", {}).get(name)
        if not scripts[cell]:
            raise DatasheetError(f"{report_path}: the run did not read {name}")

    # bench logs, each held to the run's own table of values
    printed = read_benches(runs, corners)
    values = read_values(pathlib.Path(runs) / "values.csv")
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
    signoff_rows = []
    for row, bench, name in SWITCH_ROWS:
        if row not in limits or "max" not in limits[row]:
            raise DatasheetError(f"{config}: no [[spec]] row {row} with a max")
        if row not in items:
            raise DatasheetError(f"{report_path}: no spec row {row}")
        per_corner = {}
        for corner in corners:
            log = pathlib.Path(runs) / bench / corner["name"] / BENCH_FIGURES[bench][0]
            figure = value(printed[corner["name"]][bench], name)
            recorded = values.get((row, corner["name"]))
            if recorded is None:
                raise DatasheetError(f"{pathlib.Path(runs) / 'values.csv'}: no {row} at {corner['name']}")
            if not math.isclose(figure, recorded, rel_tol=1e-9, abs_tol=1e-15):
                raise DatasheetError(f"{log}: {name} = {figure}, values.csv has {recorded}")
            per_corner[corner["name"]] = figure
        worst = max(per_corner, key=per_corner.get)
        reported = report["figures"].get(f"spec.{row}")
        if not isinstance(reported, (int, float)) or not math.isclose(reported, per_corner[worst], rel_tol=1e-9,
                                                                      abs_tol=1e-15):
            raise DatasheetError(f"{report_path}: figure spec.{row} is {reported}, the logs' worst {per_corner[worst]}")
        signoff_rows.append([row, f"{bench}.{name}", f"{limits[row]['max']:g} {limits[row].get('unit', '')}".strip(),
                             f"{per_corner[worst]:#.3g}", worst, items[row].get("status", "")])

    run = (f"signoff {report['version']}, ``signoff run signoff/sar_core.toml``, verdict {report['verdict']}, "
           f"on the layout scripts with sha256 {scripts[sar.CELL][:12]} (sar_dac) and "
           f"{scripts[switches.CELL][:12]} (sar_switches)")
    sizing_run = f"``dolcap size sar``, sizing.json sha256 {digest(sizing_path)}"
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

    # off capacitance and the main carry
    cp_x, cp_y = figures["cp_x_ff"], figures["cp_y_ff"]
    off_x, off_y = extra["off_x_ff"], extra["off_y_ff"]
    carry_rows = [
        ["Cp_X, X to VSS", f"{cp_x:.3f}", f"{cp_x + off_x:.3f}", "fF"],
        ["Cp_Y, Y to VSS", f"{cp_y:.3f}", f"{cp_y + off_y:.3f}", "fF"],
        ["sub-DAC weight", f"{alone['sub_dac_weight']:.6f}", f"{after['sub_dac_weight']:.6f}", ""],
        ["DNL at the main carry, nominal", f"{alone['main_carry_dnl_lsb']:+.3f}",
         f"{after['main_carry_dnl_lsb']:+.3f}", "LSB"],
        ["largest nominal main-bit carry", carry(alone), carry(after), "LSB"],
        ["DNL yield", alone["dnl_yield"], after["dnl_yield"], ""],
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
        f"from {offcap_run}.",
        f"The cell covers {report['figures']['sar_switches.area_um2']:.1f} um2 and carries "
        f"{report['figures']['sar_switches.wiring_fF']:.1f} fF of wiring, from {run}.",
        "",
        "The bridge is trimmed with the switches attached (see Bridge trim). The prediction for sar_dac",
        f"alone and with sar_switches, from {sizing_run}:",
        "",
        table(["figure", "sar_dac alone", "with sar_switches", "unit"], carry_rows),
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
        f"The kT/C figure of {ktc:.2f} uV in {sizing_run} is for sar_dac with sar_switches at {temp_c:g} C.",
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


def sar_core(sizing_path, extracted_path, report_path, runs="build/signoff/sar_core/spec/dnl",
             figures_folder="doc/figures", untrimmed="designs/sar_core/dnl_untrimmed.json", facts=None,
             parasitics_path=sar.PARASITICS, spec_runs="build/signoff/sar_core/spec", leakage_path=switchtables.LEAKAGE,
             config="signoff/sar_core.toml", benches="benches/sar_core"):
    facts = facts or kit.load()
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    figures = unit_figures(Extraction(extracted_path, capdac.combined_law(facts)))
    unit, predicted, caveat = sizing["unit"], sizing["predicted"], sizing["ngspice_law_caveat"]
    spec = sizing["specification"]
    area = report["figures"]["sar_dac.area_um2"]
    wiring = report["figures"]["sar_dac.wiring_fF"]
    script = report.get("inputs", {}).get("build/designs/sar_core/sar_dac.tcl")
    if not script:
        raise DatasheetError(f"{report_path}: the run did not read build/designs/sar_core/sar_dac.tcl")
    if "predicted_extracted" not in sizing:
        raise DatasheetError(f"{sizing_path}: no 'predicted_extracted' section (run dolcap parasitics sar, then size)")
    yield_figure = report["figures"].get("spec.dnl_yield")
    if not isinstance(yield_figure, (int, float)):
        raise DatasheetError(f"{report_path}: no figure spec.dnl_yield")
    try:
        samples = linearity.read_samples(runs)
    except linearity.LinearityError as error:
        raise DatasheetError(str(error)) from None
    measured = linearity.summary(samples)
    curves, histogram = linearity.plot(samples, figures_folder)
    run = (f"signoff {report['version']}, ``signoff run signoff/sar_core.toml``, verdict {report['verdict']}, "
           f"on the layout script with sha256 {script[:12]}")
    extraction = f"``signoff extract signoff/sar_core.toml sar_dac``, netlist sha256 {digest(extracted_path)}"
    sizing_run = f"``dolcap size sar``, sizing.json sha256 {digest(sizing_path)}"

    drawn = sizing["predicted_extracted"]
    before, after = drawn["untrimmed"], drawn["trimmed"]
    if abs(measured["dnl_yield"] - yield_figure) > 1e-9:
        raise DatasheetError(f"{runs}: the sample logs give a DNL yield of {measured['dnl_yield']}, "
                             f"{report_path} {yield_figure}")
    try:
        earlier = json.loads(pathlib.Path(untrimmed).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{untrimmed}: file not found (the untrimmed run, kept by dolcap dnl-record)") from None
    if "trimmed_sar_dac_alone" not in drawn:
        raise DatasheetError(f"{sizing_path}: no 'trimmed_sar_dac_alone' in predicted_extracted (run dolcap size sar)")
    alone = drawn["trimmed_sar_dac_alone"]

    # the weight bench runs sar_dac alone, and sizing.json keeps the untrimmed prediction only with the
    # switches, so it is computed here with the sizing's model, which must first give the kept trimmed one
    bare = read_parasitics(parasitics_path)
    law = capdac.combined_law(facts)
    dac = capdac.make_dac(law, UnitCell.from_rules(unit["w_um"], facts.rules), facts.m4_m3_overlap.value)
    check = sar.predict_extracted(dac, bare, spec, alone["c_xy_ff"])
    if abs(check["main_carry_dnl_lsb"] - alone["main_carry_dnl_lsb"]) > 1e-3 or abs(
            check["dnl_yield"] - alone["dnl_yield"]) > 1e-6:
        raise DatasheetError(f"{parasitics_path}: gives a main carry of {check['main_carry_dnl_lsb']:+.4f} LSB and a "
                             f"DNL yield of {check['dnl_yield']} for sar_dac alone, {sizing_path} keeps "
                             f"{alone['main_carry_dnl_lsb']:+.4f} and {alone['dnl_yield']} (run dolcap size sar)")
    before_alone = sar.predict_extracted(dac, bare, spec, before["c_xy_ff"])
    extra = bare["switches"]
    per_ff = 63 / figures["unit_main_ff"] / (64 + 1 / figures["unit_main_ff"])
    sigma_error = (measured["main_carry_sigma_lsb"] / alone["dnl_sigma_main_carry_lsb"] - 1) * 100
    weight_error = (measured["sub_dac_weight"] / alone["sub_dac_weight"] - 1) * 100
    verdict = "meets" if yield_figure >= 0.9 else "misses"
    bridge = sizing["bridge"]
    earlier_run = (f"``{earlier['run']['command']}`` on commit {earlier['run']['commit']}, signoff "
                   f"{earlier['run']['signoff']}, outside CI, kept in designs/sar_core/dnl_untrimmed.json")

    cu = figures["unit_main_ff"]
    error = (unit["cu_pred_ff"] - cu) / cu * 100
    p = figures["cp_y_ff"] / cu
    sigmas = predicted["dnl_sigma_lsb"]

    text = [
        "..",
        f"   generated by {COMMAND} from designs/sar_core/sizing.json, designs/sar_core/parasitics.json,",
        "   tables/switch_leakage.csv, build/extracted/sar_dac.spice and the signoff run in",
        "   build/signoff/sar_core; do not edit",
        "",
        "sar_core",
        "========",
        "",
        "sar_core is the analog core of a single-ended 12-bit SAR ADC for 3.3 V and 2 kS/s. Its cells",
        "sar_dac, the capacitor DAC, and sar_switches, the bit-line drivers and the sampling switches, are",
        "drawn and signed off in DRC, LVS and extraction. The comparator and the assembled core are not",
        "drawn yet.",
        "",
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
            ["Cp_X, X to VSS", round(figures["cp_x_ff"], 3), "fF"],
            ["Cp_Y, Y to VSS", round(figures["cp_y_ff"], 3), "fF"],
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
        "capacitance to Y. It is 1/64 when C_XY = (C_Y + Cp_Y) / 63. ``dolcap size sar`` reads C_Y, Cp_Y",
        "and C_XY from designs/sar_core/parasitics.json, adds the off capacitance of sar_switches to Cp_Y",
        "(see Off capacitance) and widens the bridge, at the unit's length, by",
        f"the capacitance still missing at {bridge['slope_ff_um']:.3f} fF/um (the kit's MIM and Magic's overlap of the",
        "wider plate), rounded to the 0.005 um grid. The drawn width stands while the trim lies within",
        "one grid step of it. ``make size`` sizes, draws, extracts and reads the parasitics again until",
        "the width settles, in at most three passes.",
        "",
        f"The trimmed bridge is {bridge['w_um']} um by {bridge['l_um']} um, {bridge['trim_steps']} grid steps wider "
        f"than the unit, for a",
        f"target C_XY of {bridge['target_c_xy_ff']:.3f} fF with sar_switches attached. sar_dac alone is therefore "
        f"trimmed for {extra['off_y_ff']:.3f} fF",
        f"more on Y than it has, which moves its main carry by "
        f"{alone['main_carry_dnl_lsb'] - after['main_carry_dnl_lsb']:+.3f} LSB. The wiring of sar_core will add",
        f"to Cp_Y as well, about {per_ff:.3f} LSB a fF at every main carry, and will enter the trim when sar_core",
        "is drawn.",
        "",
        "Linearity",
        "---------",
        "",
        "The weight bench drives each bit line of the extracted sar_dac in turn, with X and Y floating,",
        "and reads the step at X in an AC analysis at 1 MHz. All twelve weights come from one ngspice run,",
        "so one mismatch draw of the kit's MIM model serves every bit. The 4096-code transfer is built from",
        "the weights with the output code taken as the complement of the bottom-plate pattern, and DNL and",
        "INL are given in end-point LSB. A sample counts toward the DNL yield when its largest abs(DNL) is",
        "under 1 LSB. The bench is ``dolcap bench dnl`` on the deck benches/sar_core/weights.sp.",
        "",
        "The prediction applies the kit's unit mismatch to the array as extracted: every bit's capacitance",
        "with its wiring, C_XY as the bridge, and Cp_X and Cp_Y. The weight bench runs sar_dac alone, so",
        "the predictions in this table leave out the switches. For the untrimmed column C_XY is taken",
        "back by the trim's capacitance. The trimmed prediction is written by",
        f"{sizing_run} from designs/sar_core/parasitics.json, which",
        f"``dolcap parasitics sar`` read from the netlist with sha256 {drawn['extraction']['sha256']}.",
        "sizing.json keeps the untrimmed prediction only with the switches attached, so",
        f"``{COMMAND}`` computes it for sar_dac alone with the sizing's model, after checking",
        "that the model gives the trimmed prediction that sizing.json keeps.",
        f"The trimmed measurement is from {run}, {measured['samples']} mismatch samples at",
        "tt with the seeds signoff assigns. The untrimmed measurement is from",
        f"{earlier_run}.",
        "",
        table(["figure", "untrimmed, predicted", "untrimmed, measured", "trimmed, predicted", "trimmed, measured",
               "unit"], [
            ["bridge width", earlier["bridge_um"]["w"], earlier["bridge_um"]["w"], bridge["w_um"], bridge["w_um"], "um"],
            ["C_XY", f"{before_alone['c_xy_ff']:.3f}", "", f"{alone['c_xy_ff']:.3f}", "", "fF"],
            ["DNL at the main carry, nominal", f"{before_alone['main_carry_dnl_lsb']:+.3f}", "",
             f"{alone['main_carry_dnl_lsb']:+.3f}", "", "LSB"],
            ["largest nominal main-bit carry", carry(before_alone), "", carry(alone), "", "LSB"],
            ["DNL at the main carry, mean", "", f"{earlier['main_carry_mean_lsb']:+.3f}", "",
             f"{measured['main_carry_mean_lsb']:+.3f}", "LSB"],
            ["sigma of DNL at the main carry", f"{before_alone['dnl_sigma_main_carry_lsb']:.3f}",
             f"{earlier['main_carry_sigma_lsb']:.3f}", f"{alone['dnl_sigma_main_carry_lsb']:.3f}",
             f"{measured['main_carry_sigma_lsb']:.3f}", "LSB"],
            ["sub-DAC weight", f"{before_alone['sub_dac_weight']:.6f}", f"{earlier['sub_dac_weight']:.6f}",
             f"{alone['sub_dac_weight']:.6f}", f"{measured['sub_dac_weight']:.6f}", ""],
            ["DNL yield (limit 0.9)", before_alone["dnl_yield"], earlier["dnl_yield"], alone["dnl_yield"],
             round(yield_figure, 4), ""],
            ["largest abs(INL), mean (stretch 1.0)", "", f"{earlier['inl_mean_lsb']:.3f}", "",
             f"{measured['inl_mean_lsb']:.3f}", "LSB"],
        ]),
        f"The DNL yield of the trimmed design {verdict} the limit of 0.9. An ideal sub-DAC weighs",
        f"1/64 = {1 / 64:.6f} of a main unit. The measured sigma at the main carry is {sigma_error:+.1f} % from",
        f"the prediction, against the 30 % of dnl_sigma_lsb in the tolerances, and the measured sub-DAC",
        f"weight is {weight_error:+.3f} % from it, against the 2 % of sub_dac_weight.",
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
        *switch_section(sizing_path, report_path, spec_runs, parasitics_path, leakage_path, config, benches),
    ]
    return "\n".join(text)

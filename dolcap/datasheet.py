import csv
import hashlib
import json
import math
import pathlib
import re
import textwrap
import tomllib
from fractions import Fraction

from dolcap import (benchmark, capdac, comparator, gmid, kit, linearity, noisebench, optimise, preamp,
                    preampbench, sar, switches, switchtables)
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


# figures the preamp deck prints, and those its post step prints
PREAMP_DECK = ("current_ua", "gain", "bandwidth_hz", "noise_uv")
PREAMP_POST = ("gain_ratio", "bandwidth_hz_ratio", "noise_uv_ratio", "current_ratio", "worst_ratio")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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


def percent(fraction, digits=1):
    return f"{fraction * 100:.{digits}f} %"


def signed(number):
    return f"{number:+.1f}" if round(number, 1) else "0.0"


def margin_text(name, margin):
    return f"{margin:.3f} V" if name.endswith("headroom") else percent(margin)


def paragraph(text, indent=""):
    """text filled to 100 columns, a number kept on the line of its unit and an inline literal whole."""
    kept = re.sub(r"``.+?``", lambda found: found.group(0).replace(" ", "\0"), text)
    kept = re.sub(r"(\d) (?=(?:%|[munpfkT]?(?:V|A|W|F|Hz|ohm|s)|um2?|LSB|dB|dBFS|bit)\b)", "\\1\0", kept)
    filled = textwrap.fill(kept, width=100, initial_indent=indent, subsequent_indent=indent, break_long_words=False,
                           break_on_hyphens=False)
    return filled.replace("\0", " ") + "\n"


def preamp_section(sizing_path, report_path, runs="build/signoff/sar_core/spec", parasitics_path=sar.PARASITICS,
                   config="signoff/sar_core.toml", benches="benches/sar_core", tables=None, figure=gmid.FIGURE,
                   benchmark_path=benchmark.OUT, tolerances_path=preampbench.TOLERANCES):
    sizing = read_sizing(sizing_path)
    report = read_report(report_path)
    figures = read_parasitics(parasitics_path)
    limits = read_limits(config)
    tables = tables or gmid.TABLES
    try:
        corners = switchtables.corners(switchtables.LIMITS)
        allowed = preampbench.tolerances(tolerances_path)
        curves = {kind: gmid.read(kind, tables[kind]) for kind in gmid.KINDS}
    except (switchtables.TableError, preampbench.PostError) as error:
        raise DatasheetError(str(error)) from None
    names = [corner["name"] for corner in corners]

    # sizing
    where = f"{sizing_path}: preamp"
    section = sizing["preamp"]
    budgets, sizes, cross, diodes, tail_current, reference, az, area, optimiser, network, designed, predicted = \
        entries(section, ("budgets", "sizes", "cross_ratio", "diode_units", "tail_current_a", "bias_reference_a",
                          "az", "area_um2", "optimiser", "network", "designed", "predicted"), where)
    entries(budgets, ("gain_min", "bandwidth_min_hz", "noise_max_v", "current_max_a", "switch_offset_max_v", "duty",
                      "low_vdd", "why", "latch", "shares"), f"{where}.budgets")
    why = dict(zip(("gain_min", "bandwidth_min_hz", "noise_max_v", "current_max_a"), entries(
        budgets["why"], ("gain_min", "bandwidth_min_hz", "noise_max_v", "current_max_a"), f"{where}.budgets.why")))
    sigma_mv, kick_mv = entries(budgets["latch"], ("offset_sigma_mv", "kick_mv"), f"{where}.budgets.latch")
    shares = dict(zip(comparator.SHARES, entries(budgets["shares"], comparator.SHARES, f"{where}.budgets.shares")))
    entries(az, ("c_ff", "w_um", "l_um", "minimum_ff"), f"{where}.az")
    entries(optimiser, ("method", "pairs", "evaluations", "area_um2", "values", "binding"), f"{where}.optimiser")
    entries(optimiser["values"], optimise.NAMES, f"{where}.optimiser.values")
    design, bench = entries(network, ("design", "bench"), f"{where}.network")
    for label, mapping in (("design", design), ("bench", bench)):
        entries(mapping, ("wire_ff", "az_bottom"), f"{where}.network.{label}")
    results = {}
    for label, mapping in (("designed", designed), ("predicted", predicted)):
        listed, _, _ = entries(mapping, ("corners", "binding", "worst"), f"{where}.{label}")
        by_corner = {entry.get("corner"): entry for entry in listed if isinstance(entry, dict)}
        for name in names:
            if name not in by_corner:
                raise DatasheetError(f"{where}.{label}: no corner {name}")
            entries(by_corner[name], ("gain", "bandwidth_hz", "noise_v", "stage_noise_v", "current_a", "gm_id_input",
                                      "gm_id_load", "load_ff", "output_v", "margins"), f"{where}.{label}.{name}")
        results[label] = by_corner
    timing = sizing["switches"].get("timing", {})
    dac_power = sizing.get("predicted", {}).get("dac_power_nw")
    ktc = sizing["switches"].get("predicted", {}).get("ktc_uv")
    try:
        again = comparator.budgets(corners, timing, dac_power, ktc)
    except (KeyError, TypeError, comparator.BudgetError) as error:
        raise DatasheetError(f"{sizing_path}: the preamplifier's budgets cannot be set again ({error})") from None
    for key in ("gain_min", "bandwidth_min_hz", "noise_max_v", "current_max_a", "switch_offset_max_v", "duty"):
        if not math.isclose(again[key], budgets[key], rel_tol=1e-4):
            raise DatasheetError(f"{where}.budgets: {key} is {budgets[key]}, dolcap.comparator gives {again[key]:.6g} "
                                 "(run dolcap size sar)")

    # the specification rows the budgets take their shares of
    rows = {}
    for row, bound, constant in (("offset", "max", comparator.OFFSET_LSB), ("kickback_latch", "max",
                                 comparator.KICKBACK_LSB), ("power", "max", comparator.POWER_UW),
                                 ("enob", "min", comparator.ENOB_MIN), ("preamp_prediction", "max", None)):
        if bound not in limits.get(row, {}):
            raise DatasheetError(f"{config}: no [[spec]] row {row} with a {bound}")
        rows[row] = limits[row][bound]
        if constant is not None and not math.isclose(rows[row], constant):
            raise DatasheetError(f"{config}: the {row} row's {bound} is {rows[row]}, the budgets take {constant}")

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
        if not isinstance(report["figures"].get(name), (int, float)):
            raise DatasheetError(f"{report_path}: no figure {name}")
    deck_path = pathlib.Path(benches) / "preamp.sp"
    script = report.get("inputs", {}).get("build/designs/sar_core/sar_preamp.tcl")
    ran_deck = report.get("inputs", {}).get(f"{benches}/preamp.sp")
    if not script:
        raise DatasheetError(f"{report_path}: the run did not read build/designs/sar_core/sar_preamp.tcl")
    if not ran_deck:
        raise DatasheetError(f"{report_path}: the run did not read {deck_path}")
    deck = read_preamp_deck(deck_path)
    if not ran_deck.startswith(digest(deck_path)):
        raise DatasheetError(f"{deck_path}: sha256 {digest(deck_path)}, the run read {ran_deck[:12]} "
                             "(run signoff again)")
    for name, expected in (("iref", reference), ("waz", az["w_um"]), ("wtail", sizes["tail"]["w"]),
                           ("ltail", sizes["tail"]["l"])):
        if not math.isclose(deck[name], expected, rel_tol=1e-4):
            raise DatasheetError(f"{deck_path}: {name} is {deck[name]:g}, {sizing_path} has {expected:g}")
    if not math.isclose(2 * reference, tail_current, rel_tol=1e-4):
        raise DatasheetError(f"{where}: bias_reference_a {reference} is not half of tail_current_a {tail_current}")
    items = {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}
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
        recorded = values.get(("preamp_prediction", name))
        if recorded is None:
            raise DatasheetError(f"{pathlib.Path(runs) / 'values.csv'}: no preamp_prediction at {name}")
        if not math.isclose(recorded, ratios[name]["worst_ratio"], rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(f"{folder / 'post.log'}: worst_ratio = {ratios[name]['worst_ratio']}, values.csv "
                                 f"has {recorded}")
    worst = max(names, key=lambda name: ratios[name]["worst_ratio"])
    reported = report["figures"]["spec.preamp_prediction"]
    if not math.isclose(reported, ratios[worst]["worst_ratio"], rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"{report_path}: figure spec.preamp_prediction is {reported}, the logs' worst "
                             f"{ratios[worst]['worst_ratio']}")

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
    sizing_run = f"``dolcap size sar``, sizing.json sha256 {digest(sizing_path)}"
    layout_run = (f"signoff {report['version']}, ``signoff run signoff/sar_core.toml``, verdict "
                  f"{report['verdict']}, on the layout script with sha256 {script[:12]} (sar_preamp)")
    bench_run = f"{layout_run} and the deck {deck_path} with sha256 {ran_deck[:12]}"
    models = listing([preamp.MODELS[kind].replace("sky130_fd_pr__", "") for kind in gmid.KINDS])
    paths = [tables[kind] if math.isclose(width, gmid.W_REF) else gmid.table_path(kind, width)
             for kind in gmid.KINDS for width in gmid.WIDTHS]
    table_run = f"``{gmid.COMMAND}``, " + listing([f"{path} sha256 {digest(path)}" for path in paths])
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

    # budgets
    low = budgets["low_vdd"]
    lsb_mv = comparator.lsb(low) * 1e3
    offset_need = comparator.SIGMAS * sigma_mv / (shares["offset_latch"] * rows["offset"] * lsb_mv)
    kick_need = kick_mv / (shares["kickback_latch"] * rows["kickback_latch"] * lsb_mv)
    typical = [corner["vdd"] for corner in corners if corner["name"] == "tt"][0]
    phases = timing["phases_us"]
    on_us = (phases["az2"][1] - phases["az1"][0]) + (phases["conversion"][1] - phases["conversion"][0])
    switch = comparator.AZ_SWITCH
    by_offset = why["gain_min"] == "offset"
    budget_rows = [
        ["gain of each stage", f"at least {budgets['gain_min']:.2f}", "",
         (f"latch offset, {comparator.SIGMAS:g} x {sigma_mv:g} mV over A1 A2, within {shares['offset_latch']:g} "
          f"of the offset row" if by_offset else
          f"latch kick, {kick_mv:g} mV over A1 A2, within {shares['kickback_latch']:g} of the kickback_latch row")],
        ["bandwidth of each stage", f"at least {budgets['bandwidth_min_hz'] / 1e3:.0f}", "kHz",
         f"{why['bandwidth_min_hz']}, {shares['decision']:g} of a bit cycle"],
        ["noise, both stages and AZ", f"at most {budgets['noise_max_v'] * 1e6:.0f}", "uV rms",
         f"{why['noise_max_v']} at {comparator.SAMPLE_DBFS:g} dBFS, after quantisation and kT/C"],
        ["tail current of each stage", f"at most {budgets['current_max_a'] * 1e9:.0f}", "nA",
         f"{why['current_max_a']}, two stages at {typical:g} V"],
        ["offset left by the AZ switches", f"at most {budgets['switch_offset_max_v'] * 1e6:.1f}", "uV",
         f"{shares['offset_switches']:g} of the offset row, switch charge mismatch over C_AZ and A1"],
    ]

    # area minimum
    drawn_values = {"w_in": sizes["input"]["w"], "w_load": sizes["load"]["w"], "c_az": 0.0}
    lengths_drawn = {"input": sizes["input"]["l"], "load": sizes["load"]["l"]}
    gates = optimise.area(lengths_drawn, drawn_values, sizes["tail"]["w"], 1.0)
    mim_ca = sizing["kit"]["mim_ca"]["value"]
    at_bound = optimiser["values"]["w_load"] <= optimise.W_MIN * (1 + 1e-6)
    least = {}
    for name in names:
        for key, margin in results["designed"][name]["margins"].items():
            if key not in least or margin < least[key][1]:
                least[key] = (name, margin)
    binding_rows = []
    for entry in optimiser["binding"]:
        name, corner, margin = entries(entry, ("constraint", "corner", "margin"), f"{where}.optimiser.binding")
        if name not in least:
            raise DatasheetError(f"{where}.designed: no margin {name}")
        binding_rows.append([name, margin_text(name, margin), corner, margin_text(name, least[name][1]),
                             least[name][0]])
    area_rows = [
        ["gates and AZ capacitors at the minimum", f"{optimiser['area_um2']:.2f}", "um2"],
        ["gates and AZ capacitors at the drawn sizes", f"{area:.2f}", "um2"],
        ["gates alone, at the drawn sizes", f"{gates:.2f}", "um2"],
        [f"two AZ capacitors at {mim_ca:g} fF/um2", f"{area - gates:.2f}", "um2"],
        ["C_AZ at the minimum", f"{az['minimum_ff']:.2f}", "fF"],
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
                f"{(fast['area_um2'] / slow['area_um2'] - 1) * 100:+.2f} % from the one found with ngspice."
                + (" The search with ngspice in the loop ended at a point that misses a budget, so this "
                   "comparison of areas is not a like-for-like one, and the benchmark does not show the two "
                   "areas within 5 %." if not slow["feasible"] else
                   " Both end at points that hold every budget, and the areas are more than 5 % apart."
                   if abs(fast["area_um2"] / slow["area_um2"] - 1) > 0.05 else
                   " Both end at points that hold every budget, within the 5 % of area that the tables are "
                   "built for.")),
        ]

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
    signoff_row = [["preamp_prediction", "preamp.worst_ratio", f"{rows['preamp_prediction']:g}",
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
            "The input offset that is left is"),
        "   V_os = V_os,latch / (A1 A2) + dQ / (C_AZ A1)",
        "",
        paragraph(
            "where V_os,latch is the latch's offset, A1 and A2 are the gains of the two stages, and dQ is the "
            "charge mismatch of the AZ switches as they open. The preamplifiers are powered only during "
            f"auto-zero and conversion, {on_us:g} us of every {timing['period_us']:g} us conversion (duty "
            f"{budgets['duty']:g}), and BIAS is held at VSS for the rest. The AZ capacitors are not part of "
            "sar_preamp."),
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
        paragraph(f"Every device has a single finger. Sizes from {sizing_run}."),
        table(["group", "role", "instances", "type", "W (um)", "L (um)", "count"], size_rows),
        paragraph(
            f"The tail carries {tail_current * 1e9:.1f} nA. It is biased from a reference nfet of one tail "
            f"device's size that carries half of it, {reference * 1e9:.1f} nA. Each AZ capacitor is a "
            f"{az['w_um']:g} um by {az['l_um']:g} um MIM of {az['c_ff']:.2f} fF."),
        "Budgets",
        "~~~~~~~",
        "",
        paragraph(
            "Each budget is a share of a row of the specification, set at the corner where it is tightest, "
            f"with 1 LSB taken at the lowest supply, {low:g} V ({lsb_mv * 1e3:.0f} uV). The offset row allows "
            f"{rows['offset']:g} LSB, the kickback_latch row {rows['kickback_latch']:g} LSB and the power row "
            f"{rows['power']:g} uW at tt. The latch is assumed to have an offset of {sigma_mv:g} mV (one sigma, "
            f"taken at {comparator.SIGMAS:g} sigma) and a kick of {kick_mv:g} mV at its input, figures that "
            f"sar_latch must meet when it is sized. Budgets from {sizing_run}."),
        table(["budget", "limit", "unit", "set by"], budget_rows),
        paragraph(
            "Each stage's gain is the square root of the larger product A1 A2 that the latch needs, "
            f"{offset_need:.1f} for its offset against {kick_need:.1f} for its kick. A stage must leave its "
            f"largest swing of {comparator.DECISION_SWING_V:g} V and come within half of a 0.5 LSB input times "
            f"its gain in {shares['decision']:g} of the {timing['bit_cycle_us']:g} us bit cycle. The noise "
            f"budget takes ENOB {rows['enob']:g} of the enob row with {comparator.ENOB_MARGIN:g} bit to spare, "
            f"less the quantisation noise and the {ktc:.2f} uV kT/C of X. The current is "
            f"{shares['power']:g} of the power row less the DAC's {dac_power:.1f} nW, over two stages. The AZ "
            f"switch is {switch['w']:g} um by {switch['l']:g} um with a charge mismatch of "
            f"{percent(switch['mismatch'], 0)} of its channel charge."),
        "gm/ID tables",
        "~~~~~~~~~~~~",
        "",
        paragraph(
            f"The device figures come from gm/ID tables of both devices at every corner, swept by {table_run}. "
            f"Each curve is one finger of W = {listing([f'{width:g}' for width in gmid.WIDTHS])} um, each width in "
            f"a table of its own, with VDS = VDD/2 and VSB = 0, VGS from 0 to VDD "
            f"in {gmid.STEP * 1000:g} mV steps, at L = {listing([f'{length:g}' for length in lengths])} um. The "
            "tables hold ID, gm, gds, the whole gate capacitance and the gate-drain capacitance per um of width. "
            "Because the models are binned by width, the optimiser reads each finger or unit as drawn, one "
            "device at a time, at its own ID/W in the two tables whose widths lie either side of it and "
            "interpolates in log W. The plot shows the W = "
            f"{gmid.W_REF:g} um tables, gm/ID against ID/W and the intrinsic gain gm/gds against gm/ID at "
            f"{listing(list(gmid.PLOTTED))}."),
        f".. figure:: {figure_path(figure)}",
        "",
        paragraph(f"gm/ID of {models}, from {table_run}.", indent="   "),
        "Area minimum",
        "~~~~~~~~~~~~",
        "",
        paragraph(
            "The sizes are the least area of gates and AZ capacitors that holds every budget at every corner. "
            f"The minimiser is {optimiser['method']}. For each of the {optimiser['pairs']} pairs of input and "
            "load lengths from the gm/ID tables it varies the input width, the load width, the tail current and "
            "C_AZ, with the device figures interpolated along each curve by ID/W. The tail and the pair must "
            f"also stay saturated, with at least {optimise.TAIL_HEADROOM_V:g} V across the tail and "
            f"{optimise.DRAIN_MARGIN_V:g} V of drain margin. The tail is {optimise.TAIL['l']:g} um long and as "
            f"wide as gm/ID = {optimise.TAIL['gm_id']:g} /V needs at tt. Every constraint keeps "
            f"{percent(optimise.MARGIN, 0)} of margin at the minimum, so that the widths rounded up to the "
            f"{optimise.GRID * 1000:g} nm grid, and the AZ capacitor taken as the smallest square MIM on the "
            "grid, still meet the budgets. The search made "
            f"{optimiser['evaluations']} constraint evaluations in all."
            + (f" The load width sits at its lower bound of {optimise.W_MIN:g} um." if at_bound else "")),
        paragraph(
            f"The constraints within {percent(optimise.BINDING, 0)} of their budget, at the minimum and at the "
            f"drawn sizes in the design network, from {sizing_run}:"),
        table(["constraint", "margin at the minimum", "corner", "margin as drawn", "corner"], binding_rows),
        paragraph(
            "The minimum counts the gate area of every device and the area of the two AZ capacitors at the "
            "MIM's area capacitance. It does not count the layout's overhead of diffusion, contacts, wells, "
            "guard rings and wiring. The drawn sar_preamp holds the transistors but not the AZ capacitors, and "
            f"is set against the gate area alone. The drawn cell's figures are from {layout_run}."),
        table(["figure", "value", "unit"], area_rows),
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
            f"In the design network the least gain is {mine[low_gain]['gain']:.2f} at {low_gain} against "
            f"{budgets['gain_min']:.2f}, the least bandwidth {mine[low_band]['bandwidth_hz'] / 1e3:.0f} kHz at "
            f"{low_band} against {budgets['bandwidth_min_hz'] / 1e3:.0f} kHz, and the most noise "
            f"{mine[high_noise]['noise_v'] * 1e6:.1f} uV at {high_noise} against "
            f"{budgets['noise_max_v'] * 1e6:.0f} uV."),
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


def sar_core(sizing_path, extracted_path, report_path, runs="build/signoff/sar_core/spec/dnl",
             figures_folder="doc/figures", untrimmed="designs/sar_core/dnl_untrimmed.json", facts=None,
             parasitics_path=sar.PARASITICS, spec_runs="build/signoff/sar_core/spec", leakage_path=switchtables.LEAKAGE,
             config="signoff/sar_core.toml", benches="benches/sar_core", gmid_tables=None, gmid_figure=gmid.FIGURE,
             benchmark_path=benchmark.OUT, tolerances_path=preampbench.TOLERANCES):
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
        "   tables/switch_leakage.csv, tables/gmid_nfet.csv, tables/gmid_pfet.csv, doc/figures/gmid.png,",
        "   designs/sar_core/preamp_benchmark.json where it exists, build/extracted/sar_dac.spice, the decks",
        "   in benches/sar_core, signoff/tolerances.toml and the signoff run in build/signoff/sar_core;",
        "   do not edit",
        "",
        "sar_core",
        "========",
        "",
        "sar_core is the analog core of a single-ended 12-bit SAR ADC for 3.3 V and 2 kS/s. Three of its",
        "cells are drawn and signed off in DRC, LVS and extraction: sar_dac, the capacitor DAC,",
        "sar_switches, the bit-line drivers and the sampling switches, and sar_preamp, the gain stage that",
        "the comparator uses twice. The latch, the comparator and the assembled core are not drawn yet.",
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
        *preamp_section(sizing_path, report_path, spec_runs, parasitics_path, config, benches, gmid_tables,
                        gmid_figure, benchmark_path, tolerances_path),
    ]
    return "\n".join(text)

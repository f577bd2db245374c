import csv
import hashlib
import json
import math
import pathlib
import re
import textwrap
import tomllib

from dolcap import sizingfile, switches

COMMAND = "dolcap datasheet sar"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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
        report_figure(report, path, figure)
    return report


def carry(predicted):
    name = predicted["worst_main_carry"]
    return f"{predicted['carry_dnl_lsb'][name]:+.3f} ({name})"


def read_sizing(path):
    try:
        return sizingfile.read_sizing(path)
    except sizingfile.SizingError as error:
        raise DatasheetError(str(error)) from None


def read_parasitics(path):
    try:
        figures = sizingfile.read_parasitics(path)
    except sizingfile.SizingError as error:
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


def numbers(mapping, keys, where):
    """mapping[key] for each of keys as a finite number, or a DatasheetError naming where and the key."""
    found = entries(mapping, keys, where)
    for key, figure in zip(keys, found):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise DatasheetError(f"{where}: '{key}' is {figure!r}, not a number")
    return found


def percent(fraction, digits=1):
    return f"{fraction * 100:.{digits}f} %"


def margin_text(name, margin):
    return f"{margin:.3f} V" if name.endswith("headroom") else percent(margin)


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


def value(printed, name):
    return float(printed[name][-1])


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


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_limits(config):
    """Every [[spec]] row of a signoff configuration and of the limits it includes, by name."""
    rows = {}
    paths = [pathlib.Path(config)]
    while paths:
        path = paths.pop()
        body = read_toml(path)
        if "include" in body:
            paths.append(pathlib.Path(body["include"]))
        for row in body.get("spec", []):
            rows.setdefault(row.get("name"), row)
    return rows


def spec_bound(limits, config, row, bound):
    """The min or max of a [[spec]] row from read_limits, which must be a number."""
    figure = limits.get(row, {}).get(bound)
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise DatasheetError(f"{config}: no [[spec]] row {row} with a {bound}")
    return figure


def read_tolerances(path, keys, section="sar_core"):
    """The tolerances of keys in one section of a tolerances file, as fractions of the simulated figure."""
    body = read_toml(path)
    tolerances = body.get(section) if isinstance(body.get(section), dict) else {}
    found = {}
    for key in keys:
        figure = tolerances.get(key)
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not 0 < figure < math.inf:
            raise DatasheetError(f"{path}: no [{section}] {key} as a positive number")
        found[key] = figure
    return found


def listing(items):
    return " and ".join([", ".join(items[:-1]), items[-1]] if len(items) > 1 else items)


def paragraph(text, indent=""):
    """text filled to 100 columns, a number kept on the line of its unit and an inline literal whole."""
    kept = re.sub(r"``.+?``", lambda found: found.group(0).replace(" ", "\0"), text)
    kept = re.sub(r"(\d) (?=%|(?:[munpfkT]?(?:V|A|W|F|Hz|ohm|s)|[nu]m2?|LSB|dB|dBFS|bit)\b)", "\\1\0", kept)
    filled = textwrap.fill(kept, width=100, initial_indent=indent, subsequent_indent=indent, break_long_words=False,
                           break_on_hyphens=False)
    return filled.replace("\0", " ") + "\n"


def named_sizing(path):
    return f"``dolcap size sar``, sizing.json sha256 {digest(path)}"


def named_signoff(report, layout):
    """The signoff run, named with the layout it read; layout says which, as 'the layout script with ...'."""
    return (f"signoff {report['version']}, ``signoff run signoff/sar_core.toml``, verdict {report['verdict']}, "
            f"on {layout}")


def report_figure(report, path, name):
    figure = report["figures"].get(name)
    if not isinstance(figure, (int, float)):
        raise DatasheetError(f"{path}: no figure {name}")
    return figure


def report_input(report, path, name):
    """The sha256 that the report keeps of an input the run read."""
    sha = report.get("inputs", {}).get(name)
    if not sha:
        raise DatasheetError(f"{path}: the run did not read {name}")
    return sha


def spec_items(report):
    return {item.get("name"): item for item in report["checks"].get("spec", {}).get("items", [])}


def worst_logged(row, name, logged, values, values_path, report, report_path, abs_tol):
    """The corner whose log gives the largest figure of a signoff row, after holding each corner's figure to
    the run's values.csv and the largest to the report's figure spec.<row>; logged is {corner: (log, figure)}."""
    for corner, (log, figure) in logged.items():
        recorded = values.get((row, corner))
        if recorded is None:
            raise DatasheetError(f"{values_path}: no {row} at {corner}")
        if not math.isclose(figure, recorded, rel_tol=1e-9, abs_tol=abs_tol):
            raise DatasheetError(f"{log}: {name} = {figure}, values.csv has {recorded}")
    worst = max(logged, key=lambda corner: logged[corner][1])
    reported = report["figures"].get(f"spec.{row}")
    if not isinstance(reported, (int, float)) or not math.isclose(reported, logged[worst][1], rel_tol=1e-9,
                                                                  abs_tol=abs_tol):
        raise DatasheetError(f"{report_path}: figure spec.{row} is {reported}, the logs' worst {logged[worst][1]}")
    return worst

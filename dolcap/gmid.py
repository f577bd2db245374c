import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess

from dolcap import switches
from dolcap.switchtables import LIMITS, TableError, corners, read_table, write_table

KINDS = ("nfet", "pfet")
FOLDER = "build/tables"
WIDTHS_FILE = "tables/widths.json"
FIGURE = "doc/figures/gmid.png"
COMMAND = "dolcap tables"
WIDTHS_COMMAND = "dolcap table-widths"
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
W_REF = 1.0
# narrowest and widest finger that the sizing reads
SEARCHED = (0.42, 5.0)
GRID = 0.005
STEP = 0.01
# ngspice was seen to drop every point of a DC sweep but the last when a deck saved about 1500 device
# vectors, so a deck holds at most this many fingers (320 vectors)
CHUNK = 40
# the interpolation's stated tolerances (a fraction, VGS in V) and the densities (A/um) it is held at
TOLERANCES = {"gm": 0.015, "gds": 0.07, "cgg": 0.015, "cgd": 0.005, "vgs": 0.008}
DENSITIES = (1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6)
SHORTEST = 0.02
FIELDS = ("corner", "l_um", "vgs_v", "vds_v", "vsb_v", "id_a_um", "gm_s_um", "gds_s_um", "cgg_f_um", "cgd_f_um")
# source-to-body voltages of the sweeps: a preamplifier's input pair sits on its tail at VCM less its VGS, between
# 0.6 and 1.1 V over the corners, while every pfet and the tails have their source on the body
BODY = {"nfet": (0.0, 0.4, 0.8, 1.2), "pfet": (0.0,)}
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo")
PLOTTED = ("tt", "ss_cold", "ff_hot")


def library(pdk_root=None, pdk=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("$PDK_ROOT: not set")
    kit = pdk or os.environ.get("PDK") or "sky130A"
    path = pathlib.Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"{path}: not found, no kit '{kit}' under {root}")
    return path


def vector(kind, index, quantity):
    return f"@m.x{kind[0]}{index}.m{switches.MODELS[kind]}[{quantity}]"


def steps(corner):
    return math.ceil(corner["vdd"] / STEP - 1e-9)


def table_path(kind, width, folder=FOLDER):
    return f"{folder}/gmid_{kind}_w{f'{width:g}'.replace('.', 'p')}.csv"


def model_bins(kind, library_path=None):
    """Width edges (um) of the device's .model bins, read from the files that the library's tt section
    includes: the model named in the device's subcircuit, and the wmin and wmax of each of its bins."""
    path = pathlib.Path(library_path or library())
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    start = next((index for index, text in enumerate(lines) if re.fullmatch(r"\.lib\s+tt\s*", text.strip())), None)
    if start is None:
        raise TableError(f"{path}: no '.lib tt' section")
    includes = []
    for text in lines[start + 1:]:
        if re.match(r"\.endl\b", text.strip()):
            break
        found = re.match(r"\.include\s+[\"']?([^\"'\s]+)", text.strip())
        if found:
            includes.append(path.parent / found.group(1))

    subckt = switches.MODELS[kind]
    for include in includes:
        text = include.read_text(errors="replace") if include.is_file() else ""
        body = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s.*?^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if body:
            break
    else:
        raise TableError(f"{path}: no '.subckt {subckt}' in the files of its tt section")
    card = re.search(rf"^M{re.escape(subckt)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body.group(0), re.MULTILINE | re.IGNORECASE)
    if not card:
        raise TableError(f"{include}: {subckt} has no transistor line")
    model = card.group(1)

    edges = set()
    for block in re.finditer(rf"^\.model\s+{re.escape(model)}\.\d+\s+\w+(.*?)(?=^\.model\b|^\.ends\b)", body.group(0),
                             re.MULTILINE | re.DOTALL | re.IGNORECASE):
        values = dict(re.findall(r"\b(wmin|wmax)\s*=\s*(\S+)", block.group(1), re.IGNORECASE))
        try:
            edges |= {round(float(values[key]) * 1e6, 6) for key in ("wmin", "wmax")}
        except (KeyError, ValueError):
            raise TableError(f"{include}: a bin of {model} has no numeric wmin and wmax") from None
    if not edges:
        raise TableError(f"{include}: no '.model {model}.N' bins in {subckt}")
    return sorted(edges)


def bins(kind, library_path=None, searched=SEARCHED, edges=None):
    """The model bins that the searched widths cross, as (narrowest, widest) pairs in um."""
    edges = edges if edges is not None else model_bins(kind, library_path)
    low, high = searched
    if not edges[0] <= low < high <= edges[-1]:
        raise TableError(f"{kind}: the searched {low:g} to {high:g} um leave the models' {edges[0]:g} to {edges[-1]:g} um")
    inner = [edge for edge in edges if low < edge < high]
    points = [low, *inner, high]
    return list(zip(points, points[1:]))


def in_bin(width, span, first):
    """ngspice was seen to compute a finger on a bin edge, and up to 0.5 nm above it, with the lower bin's
    parameters, so a bin holds its top edge and, but for the first, not its bottom."""
    low, high = span
    above = width >= low * (1 - 1e-9) if first else width > low * (1 + 1e-9)
    return above and width <= high * (1 + 1e-9)


def bin_of(width, spans):
    for index, span in enumerate(spans):
        if in_bin(width, span, index == 0):
            return span
    return None


def ends(spans):
    """The two tables of every bin: its bottom (one grid step above the edge but in the first bin) and top."""
    return [(low if index == 0 else round(low + GRID, 6), high) for index, (low, high) in enumerate(spans)]


def sweep_deck(corner, library_path, devices, title):
    """A DC sweep of VGS from 0 to VDD at VDS = VDD/2 of every (kind, w, l) or (kind, w, l, vsb) in devices, one
    finger each, instance k of them named x<n or p><k>; the deck and the vectors that it writes."""
    vdd = corner["vdd"]
    count = steps(corner)
    lines = [f"* {title}", f".lib {library_path} {corner['process']}", f".temp {corner['temp']:g}",
             "vgate gn 0 0", f"vdrainn dn 0 {vdd / 2:g}"]

    # the pfet keeps its source and body at ground, so its gate and drain are driven below it
    lines += ["egate gp 0 gn 0 -1", f"vdrainp dp 0 {-vdd / 2:g}"]

    # an nfet's body is taken below its grounded source
    bodies = sorted({entry[3] for entry in devices if len(entry) > 3 and entry[3]})
    lines += [f"vbody{index} bn{index} 0 {-vsb:g}" for index, vsb in enumerate(bodies)]

    # twelve digits, so that a search's small step in a width reaches ngspice (design review P5)
    names = []
    for index, (kind, w, l, *rest) in enumerate(devices, start=1):
        vsb = rest[0] if rest else 0.0
        body = f"bn{bodies.index(vsb)}" if vsb else "0"
        lines.append(f"x{kind[0]}{index} d{kind[0]} g{kind[0]} 0 {body} {switches.MODELS[kind]} L={l:g} W={w:.12g} nf=1")
        names += [vector(kind, index, quantity) for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(names), f"dc vgate 0 {vdd:.6g} {vdd / count:.9g}",
              "wrdata sweep.txt " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def parse(log, data, names, corner, source):
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise TableError(f"{source}: ngspice: {line.strip()}")
    if data is None:
        raise TableError(f"{source}: ngspice wrote no sweep.txt")
    lines = data.splitlines()
    header = lines[0].lower().split() if lines else []
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise TableError(f"{source}: no value for {missing[0]}")

    count = steps(corner)
    if len(lines) - 1 != count + 1:
        raise TableError(f"{source}: {len(lines) - 1} sweep points, not {count + 1}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise TableError(f"{source}: sweep.txt line {number}: {line.strip()[:80]}")
        for name, value in zip(header, values):
            columns[name].append(value)
    for step, value in enumerate(columns[header[0]]):
        if abs(value - corner["vdd"] * step / count) > 1e-6:
            raise TableError(f"{source}: sweep point {step} at {value:g} V, not {corner['vdd'] * step / count:g} V")
    return columns


def rows_of(columns, corner, devices):
    """Per-um figures of every finger, keyed by (kind, width), with the gate and drain capacitances as totals."""
    vdd, count = corner["vdd"], steps(corner)
    tables = {}
    for index, (kind, width, l, *rest) in enumerate(devices, start=1):
        vsb = rest[0] if rest else 0.0
        series = {quantity: columns[vector(kind, index, quantity).lower()] for quantity in QUANTITIES}
        if not abs(series["id"][-1]) > 100 * abs(series["id"][0]):
            raise TableError(f"{kind} W = {width:g} um L = {l:g} um at {corner['name']}: the current does not rise "
                             f"through the sweep ({abs(series['id'][0]):.3g} to {abs(series['id'][-1]):.3g} A)")
        rows = tables.setdefault((kind, width), [])
        for step in range(count + 1):
            point = {quantity: series[quantity][step] for quantity in QUANTITIES}

            # the model's cgg and cgd leave out the overlaps, and its cgd is the transcapacitance dQg/dVd
            gate = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
            drain = point["cgdo"] - point["cgd"]
            rows.append({
                "corner": corner["name"], "l_um": float(l), "vgs_v": round(vdd * step / count, 6),
                "vds_v": vdd / 2, "vsb_v": vsb, "id_a_um": abs(point["id"]) / width, "gm_s_um": abs(point["gm"]) / width,
                "gds_s_um": abs(point["gds"]) / width, "cgg_f_um": gate / width, "cgd_f_um": drain / width})
    return tables


def run_deck(run, corner, library_path, devices):
    run.mkdir(parents=True, exist_ok=True)
    (run / "sweep.txt").unlink(missing_ok=True)
    text, names = sweep_deck(corner, library_path, devices,
                             f"gm/ID sweep of the 3.3 V nfet and pfet at {corner['name']}")
    (run / "gmid.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=run, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise TableError("ngspice: not found") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{run / 'gmid.sp'}: ngspice did not finish in 600 s") from None
    log = result.stdout + result.stderr
    (run / "gmid.log").write_text(log)
    if result.returncode:
        raise TableError(f"{run / 'gmid.log'}: ngspice exit {result.returncode}")
    data = (run / "sweep.txt").read_text() if (run / "sweep.txt").exists() else None
    return rows_of(parse(log, data, names, corner, run / "gmid.log"), corner, devices)


def sweep(folder="build/gmid", widths=None, lengths=LENGTHS, only=None, pdk_root=None, pdk=None, limits=LIMITS,
          workers=None, bodies=None):
    """Tables of every finger in widths ({kind: [um]}, default one finger of each kind at W_REF), keyed by
    (kind, width), each at every length, corner and source-to-body voltage of bodies (default BODY); CHUNK
    fingers a deck, one run folder a deck."""
    library_path = library(pdk_root, pdk)
    chosen = corners(limits)
    if only is not None:
        known = {corner["name"] for corner in chosen}
        unknown = [name for name in only if name not in known]
        if unknown:
            raise TableError(f"{limits}: no corner '{unknown[0]}'")
        chosen = [corner for corner in chosen if corner["name"] in only]
    widths = widths or {kind: [W_REF] for kind in KINDS}
    bodies = bodies or BODY
    devices = [(kind, float(width), float(l), float(vsb)) for kind in KINDS for width in widths.get(kind, ())
               for l in lengths for vsb in bodies.get(kind, (0.0,))]
    jobs = [(corner, index, devices[index:index + CHUNK]) for corner in chosen for index in range(0, len(devices), CHUNK)]

    def job(entry):
        corner, index, part = entry
        return corner, run_deck(pathlib.Path(folder) / corner["name"] / f"deck{index // CHUNK}", corner,
                                library_path, part)

    tables = {}
    with concurrent.futures.ThreadPoolExecutor(workers or os.cpu_count() or 1) as pool:
        for corner, part in pool.map(job, jobs):
            for key, rows in part.items():
                tables.setdefault(key, []).extend(rows)
    return tables


def note(kind, width, span):
    model = switches.MODELS[kind]
    signs = " Every figure is a magnitude, and vgs_v and vds_v are abs(VGS) and abs(VDS)." if kind == "pfet" else ""
    return (f"{model} (libs.tech/combined, each corner of {LIMITS} at its process and temperature), one finger of "
            f"W = {width:g} um and nf = 1, VSB = {', '.join(f'{vsb:g}' for vsb in BODY[kind])} V, VDS = VDD/2, VGS from 0 to VDD in {STEP * 1000:g} mV steps. "
            f"Figures are per um of width at W = {width:g} um only, which the models compute with their bin from "
            f"{span[0]:g} to {span[1]:g} um. "
            f"id is the channel current, cgg the whole gate capacitance (intrinsic cgg plus the cgso, cgdo and "
            f"cgbo overlaps) and cgd the gate-drain capacitance (cgdo minus the model's transcapacitance dQg/dVd). "
            f"Source and drain areas are left at zero, and junction capacitance and leakage are not included."
            + signs)


def read(kind, path=None):
    if kind not in KINDS:
        raise TableError(f"device '{kind}': no gm/ID table, only {', '.join(KINDS)}")
    path = pathlib.Path(path or table_path(kind, W_REF))
    rows = read_table(path, FIELDS, exact=True)
    if not rows:
        raise TableError(f"{path}: no rows")
    for number, row in enumerate(rows, start=3):
        if row["l_um"] <= 0 or row["vgs_v"] < 0 or row["vds_v"] <= 0 or row["id_a_um"] < 0:
            raise TableError(f"{path}: line {number}: bias or current out of range in {row}")
    curves = {}
    for row in rows:
        curves.setdefault((row["corner"], row["l_um"], row["vsb_v"]), []).append(row["vgs_v"])
    for (corner, l, _), voltages in curves.items():
        if len(voltages) < 3 or any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
            raise TableError(f"{path}: {corner}, L = {l:g} um: VGS does not rise through the curve")
    return rows


def curve(rows, corner, l):
    here = [row for row in rows if row["corner"] == corner and not row.get("vsb_v")]
    if not here:
        names = sorted({row["corner"] for row in rows})
        raise TableError(f"corner '{corner}': not in the gm/ID table ({', '.join(names)})")
    lengths = sorted({row["l_um"] for row in here})
    picked = [row for row in here if abs(row["l_um"] - l) < 1e-6]
    if not picked:
        raise TableError(f"L = {l:g} um: not in the gm/ID table at {corner} "
                         f"({', '.join(f'{length:g}' for length in lengths)} um)")
    return sorted(picked, key=lambda row: row["vgs_v"])


def branch(points):
    """Points from the last peak of gm/ID up to VDD, over which gm/ID falls as VGS rises."""
    ratios = [row["gm_s_um"] / row["id_a_um"] if row["id_a_um"] > 0 else -math.inf for row in points]
    start = len(points) - 1
    while start > 0 and ratios[start - 1] > ratios[start]:
        start -= 1
    return points[start:], ratios[start:]


def plot(tables, path=FIGURE):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    styles = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
    colours = dict(zip(LENGTHS, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))
    figure, axes = pyplot.subplots(2, 2, figsize=(10, 7.5))
    for row_axes, kind in zip(axes, KINDS):
        left, right = row_axes
        for corner in PLOTTED:
            for l in LENGTHS:
                points = curve(tables[kind], corner, l)
                shown = [row for row in points if row["id_a_um"] > 1e-13]
                label = f"L = {l:g} um" if corner == "tt" else None
                left.plot([row["id_a_um"] for row in shown], [row["gm_s_um"] / row["id_a_um"] for row in shown],
                          styles[corner], color=colours[l], linewidth=0.9, label=label)
                falling, ratios = branch(points)
                right.plot(ratios, [row["gm_s_um"] / row["gds_s_um"] for row in falling],
                           styles[corner], color=colours[l], linewidth=0.9)
        left.set_xscale("log")
        left.set_xlabel("ID/W (A/um)")
        left.set_ylabel("gm/ID (1/V)")
        left.set_title(f"{switches.MODELS[kind]}")
        left.grid(True, which="both", linewidth=0.3)
        right.set_yscale("log")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("gm/gds")
        right.set_title(f"{kind} intrinsic gain")
        right.grid(True, which="both", linewidth=0.3)
    for corner in PLOTTED:
        axes[0][1].plot([], [], styles[corner], color="black", linewidth=0.9, label=corner)
    axes[0][0].legend(fontsize=8)
    axes[0][1].legend(fontsize=8)
    figure.suptitle(f"W = {W_REF:g} um, VDS = VDD/2, VSB = 0", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)
    return path


def write(folder=FOLDER, widths_file=WIDTHS_FILE, runs="build/gmid", pdk_root=None, pdk=None, limits=LIMITS,
          workers=None):
    """Every table that widths_file names, swept at every corner into folder."""
    chosen = widths(widths_file, library(pdk_root, pdk))
    tables = sweep(runs, widths=chosen, pdk_root=pdk_root, pdk=pdk, limits=limits, workers=workers)
    written = []
    for kind in KINDS:
        spans = bins(kind, library(pdk_root, pdk))
        for width in chosen[kind]:
            path = table_path(kind, width, folder)
            write_table(path, FIELDS, tables[(kind, width)], note(kind, width, bin_of(width, spans)), command=COMMAND)
            written.append(path)
    return written


def read_all(folder=FOLDER, widths_file=WIDTHS_FILE):
    """Every table that widths_file names, keyed by device type and width."""
    chosen = widths(widths_file)
    tables = {}
    for kind in KINDS:
        for width in chosen[kind]:
            path = table_path(kind, width, folder)
            if not pathlib.Path(path).is_file():
                raise TableError(f"{path}: file not found (run make tables)")
            tables[(kind, width)] = read(kind, path)
    return tables


def widths(path=WIDTHS_FILE, library_path=None):
    """Table widths of each device from widths_file, whose bins must still be the models' own."""
    path = pathlib.Path(path)
    try:
        body = json.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: file not found (run {WIDTHS_COMMAND})") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error.msg})") from None
    chosen = {}
    for kind in KINDS:
        entry = body.get(kind)
        if not isinstance(entry, dict) or not isinstance(entry.get("widths"), list) or "bins" not in entry:
            raise TableError(f"{path}: no {kind} widths and bins")
        spans = bins(kind, library_path)
        if [list(span) for span in spans] != entry["bins"]:
            raise TableError(f"{path}: {kind} bins {entry['bins']} are not the models' {[list(span) for span in spans]} "
                             f"(run {WIDTHS_COMMAND})")
        values = entry["widths"]
        if not all(isinstance(value, (int, float)) for value in values) or values != sorted(set(values)):
            raise TableError(f"{path}: {kind} widths are not rising numbers")
        missing = [end for pair in ends(spans) for end in pair if end not in values]
        if missing:
            raise TableError(f"{path}: {kind} has no table at {missing[0]:g} um, an end of a model bin")
        strays = [value for value in values if bin_of(value, spans) is None]
        if strays:
            raise TableError(f"{path}: {kind} width {strays[0]:g} um is outside the searched {SEARCHED[0]:g} to "
                             f"{SEARCHED[1]:g} um")
        chosen[kind] = [float(value) for value in values]
    return chosen

import math
import os
import pathlib
import re
import subprocess


from dolcap import switches
from dolcap.switchtables import LIMITS, TableError, corners, read_table, write_table

KINDS = ("nfet", "pfet")
TABLES = {"nfet": "tables/gmid_nfet.csv", "pfet": "tables/gmid_pfet.csv"}
FIGURE = "doc/figures/gmid.png"
COMMAND = "dolcap tables"
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
W_REF = 1.0
# further widths, each in a table of its own, so that a drawn finger is read between two sweeps
WIDTHS = (0.42, 1.0, 2.5, 5.0)
STEP = 0.01
FIELDS = ("corner", "l_um", "vgs_v", "vds_v", "id_a_um", "gm_s_um", "gds_s_um", "cgg_f_um", "cgd_f_um")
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


def table_path(kind, width):
    if abs(width - W_REF) < 1e-9:
        return TABLES[kind]
    return f"tables/gmid_{kind}_w{f'{width:g}'.replace('.', 'p')}.csv"


def swept(lengths, width=W_REF):
    """The devices of one table deck, in instance order: an nfet and a pfet at each length."""
    return [(kind, width, l) for l in lengths for kind in KINDS]


def sweep_deck(corner, library_path, devices, title):
    """A DC sweep of VGS from 0 to VDD at VDS = VDD/2 of every (kind, w, l) in devices, one finger
    each, instance k of them named x<n or p><k>; the deck and the vectors that it writes."""
    vdd = corner["vdd"]
    count = steps(corner)
    lines = [f"* {title}", f".lib {library_path} {corner['process']}", f".temp {corner['temp']:g}",
             "vgate gn 0 0", f"vdrainn dn 0 {vdd / 2:g}"]

    # the pfet keeps its source and body at ground, so its gate and drain are driven below it
    lines += ["egate gp 0 gn 0 -1", f"vdrainp dp 0 {-vdd / 2:g}"]

    # twelve digits, so that a search's small step in a width reaches ngspice (design review P5)
    names = []
    for index, (kind, w, l) in enumerate(devices, start=1):
        lines.append(f"x{kind[0]}{index} d{kind[0]} g{kind[0]} 0 0 {switches.MODELS[kind]} L={l:g} W={w:.12g} nf=1")
        names += [vector(kind, index, quantity) for quantity in QUANTITIES]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(names), f"dc vgate 0 {vdd:.6g} {vdd / count:.9g}",
              "wrdata sweep.txt " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def deck(corner, lengths, library_path, width=W_REF):
    return sweep_deck(corner, library_path, swept(lengths, width),
                      f"gm/ID sweep of the 3.3 V nfet and pfet at {corner['name']}")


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


def rows_of(columns, corner, lengths, width=W_REF):
    """Per-um figures of every instance, with the gate and drain capacitances as their totals."""
    vdd, count = corner["vdd"], steps(corner)
    tables = {kind: [] for kind in KINDS}
    for index, (kind, _, l) in enumerate(swept(lengths, width), start=1):
        series = {quantity: columns[vector(kind, index, quantity).lower()] for quantity in QUANTITIES}
        for step in range(count + 1):
            point = {quantity: series[quantity][step] for quantity in QUANTITIES}

            # the model's cgg and cgd leave out the overlaps, and its cgd is the transcapacitance dQg/dVd
            gate = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
            drain = point["cgdo"] - point["cgd"]
            tables[kind].append({
                "corner": corner["name"], "l_um": float(l), "vgs_v": round(vdd * step / count, 6),
                "vds_v": vdd / 2, "id_a_um": abs(point["id"]) / width, "gm_s_um": abs(point["gm"]) / width,
                "gds_s_um": abs(point["gds"]) / width, "cgg_f_um": gate / width, "cgd_f_um": drain / width})
    return tables


def sweep(folder="build/gmid", lengths=LENGTHS, only=None, pdk_root=None, pdk=None, limits=LIMITS, width=W_REF):
    library_path = library(pdk_root, pdk)
    chosen = corners(limits)
    if only is not None:
        known = {corner["name"] for corner in chosen}
        unknown = [name for name in only if name not in known]
        if unknown:
            raise TableError(f"{limits}: no corner '{unknown[0]}'")
        chosen = [corner for corner in chosen if corner["name"] in only]

    tables = {kind: [] for kind in KINDS}
    for corner in chosen:
        run = pathlib.Path(folder) / f"w{width:g}" / corner["name"]
        run.mkdir(parents=True, exist_ok=True)
        (run / "sweep.txt").unlink(missing_ok=True)
        text, names = deck(corner, lengths, library_path, width)
        (run / "gmid.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=run, capture_output=True, text=True, timeout=600)
        log = result.stdout + result.stderr
        (run / "gmid.log").write_text(log)
        if result.returncode:
            raise TableError(f"{run / 'gmid.log'}: ngspice exit {result.returncode}")
        data = (run / "sweep.txt").read_text() if (run / "sweep.txt").exists() else None
        columns = parse(log, data, names, corner, run / "gmid.log")
        for kind, rows in rows_of(columns, corner, lengths, width).items():
            tables[kind] += rows
    return tables


def note(kind, width=W_REF):
    model = switches.MODELS[kind]
    signs = " Every figure is a magnitude, and vgs_v and vds_v are abs(VGS) and abs(VDS)." if kind == "pfet" else ""
    return (f"{model} (libs.tech/combined, each corner of {LIMITS} at its process and temperature), one finger of "
            f"W = {width:g} um and nf = 1, VSB = 0, VDS = VDD/2, VGS from 0 to VDD in {STEP * 1000:g} mV steps. "
            f"Figures are per um of width at W = {width:g} um only, because the models are binned by width. "
            f"id is the channel current, cgg the whole gate capacitance (intrinsic cgg plus the cgso, cgdo and "
            f"cgbo overlaps) and cgd the gate-drain capacitance (cgdo minus the model's transcapacitance dQg/dVd). "
            f"Source and drain areas are left at zero, and junction capacitance and leakage are not included."
            + signs)


def read(kind, path=None):
    if kind not in TABLES:
        raise TableError(f"device '{kind}': no gm/ID table, only {', '.join(KINDS)}")
    path = pathlib.Path(path or TABLES[kind])
    rows = read_table(path, FIELDS, exact=True)
    if not rows:
        raise TableError(f"{path}: no rows")
    for number, row in enumerate(rows, start=3):
        if row["l_um"] <= 0 or row["vgs_v"] < 0 or row["vds_v"] <= 0 or row["id_a_um"] < 0:
            raise TableError(f"{path}: line {number}: bias or current out of range in {row}")
    curves = {}
    for row in rows:
        curves.setdefault((row["corner"], row["l_um"]), []).append(row["vgs_v"])
    for (corner, l), voltages in curves.items():
        if len(voltages) < 3 or any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
            raise TableError(f"{path}: {corner}, L = {l:g} um: VGS does not rise through the curve")
    return rows


def curve(rows, corner, l):
    here = [row for row in rows if row["corner"] == corner]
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


def write(folder="build/gmid", paths=None, figure=FIGURE, pdk_root=None, pdk=None, limits=LIMITS, widths=WIDTHS):
    written = []
    for width in widths:
        paths_here = paths if paths and abs(width - W_REF) < 1e-9 else {kind: table_path(kind, width) for kind in KINDS}
        tables = sweep(folder, pdk_root=pdk_root, pdk=pdk, limits=limits, width=width)
        for kind in KINDS:
            write_table(paths_here[kind], FIELDS, tables[kind], note(kind, width), command=COMMAND)
            written.append(paths_here[kind])
    reference = paths or TABLES
    plot({kind: read(kind, reference[kind]) for kind in KINDS}, figure)
    return written + [figure]


def read_all(widths=WIDTHS):
    """Every table, keyed by device type and width."""
    return {(kind, width): read(kind, table_path(kind, width)) for kind in KINDS for width in widths}

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

import numpy as np

from dolcap import gmid, switches
from dolcap.switchtables import TableError, corners, read_table, write_table

TABLE = "tables/flicker.csv"
COMMAND = "dolcap flicker-table"
FIELDS = ("corner", "type", "w_um", "l_um", "density_a_um", "vgs_v", "coefficient_v2_um2", "exponent",
          "floor_v2", "psd_1k_v2", "fit_1k_v2")
# the 1/f law goes through the densities at LOW_HZ and HIGH_HZ less the white floor, which is the density at
# FLOOR_HZ less the law's own part there; CHECK_HZ is left out of the fit to hold it against
LOW_HZ, HIGH_HZ, CHECK_HZ, FLOOR_HZ = 10.0, 100.0, 1000.0, 1e6
FREQUENCIES = (10.0, 100.0, 1000.0, 1e4, 1e5, 1e6)
ITERATIONS = 30
DENSITIES = gmid.DENSITIES
LENGTHS = gmid.LENGTHS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def widths(kind):
    """Both ends of every model bin inside the searched widths, the lower end of a bin but the first one grid step
    above the edge that belongs to the bin below."""
    spans = gmid.bins(kind)
    out = []
    for index, (bottom, top) in enumerate(spans):
        out += [bottom if index == 0 else round(bottom + gmid.GRID, 6), top]
    return out


def deck(kind, corner, w, l, library_path):
    """One finger at VDS = VDD/2 with its source and body at ground: at each density the gate is set by a DC sweep,
    then .noise gives the gate-referred density from the drain current through a noiseless transresistance."""
    sign = 1 if kind == "nfet" else -1
    vdd = corner["vdd"]
    lines = [f"* gate-referred flicker noise of one {kind} finger W = {w:g} L = {l:g} at {corner['name']}",
             f".lib {library_path} {corner['process']}", f".temp {corner['temp']:g}",
             "vg g 0 dc 0 ac 1", f"vd d 0 {sign * vdd / 2:g}", "vm d dm 0",
             f"x1 dm g 0 0 {switches.MODELS[kind]} L={l:g} W={w:.12g} nf=1", "hout out 0 vm 1",
             ".control", "set num_threads=1", f"dc vg 0 {sign * vdd:g} {sign * 0.002:g}", f"let id = {sign} * i(vm)"]
    for index, density in enumerate(DENSITIES):
        lines += ["setplot dc1", f"meas dc vgs{index} when id={density * w:.6g}", f"echo point {index} $&vgs{index}",
                  f"alter vg dc = vgs{index}", f"noise v(out) vg dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}",
                  f"setplot noise{2 * index + 1}", "print inoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(log, source):
    """Gate-referred densities (V2/Hz) at FREQUENCIES, and VGS, of every density in order."""
    if re.search(r"^\s*error", log, re.I | re.M):
        raise TableError(f"{source}: ngspice reported an error")
    points = []
    for block in re.split(r"^point ", log, flags=re.M)[1:]:
        head = re.match(rf"(\d+) ({NUMBER})", block)
        values = re.findall(rf"^\d+\s+({NUMBER})\s+({NUMBER})\s*$", block, re.M)
        if not head or len(values) < len(FREQUENCIES):
            raise TableError(f"{source}: point {block.split()[0]} has no noise spectrum")
        spectrum = {round(float(frequency)): float(density) ** 2 for frequency, density in values}
        points.append({"vgs_v": float(head.group(2)), **{hertz: spectrum.get(round(hertz)) for hertz in FREQUENCIES}})
    if len(points) != len(DENSITIES) or any(None in point.values() for point in points):
        raise TableError(f"{source}: {len(points)} of {len(DENSITIES)} bias points read")
    return points


def fit(point, w, l):
    """The 1/f^exponent law and the white floor, the law's coefficient scaled to one um2 of gate."""
    floor = 0.0
    for _ in range(ITERATIONS):
        low, high = point[LOW_HZ] - floor, point[HIGH_HZ] - floor
        if low <= 0 or high <= 0 or low <= high:
            raise TableError(f"W = {w:g} L = {l:g}: no 1/f slope between {LOW_HZ:g} and {HIGH_HZ:g} Hz")
        exponent = math.log10(low / high) / math.log10(HIGH_HZ / LOW_HZ)
        coefficient = low * LOW_HZ ** exponent
        floor = max(point[FLOOR_HZ] - coefficient / FLOOR_HZ ** exponent, 0.0)
    return {"coefficient_v2_um2": coefficient * w * l, "exponent": exponent, "floor_v2": floor,
            "fit_1k_v2": coefficient / CHECK_HZ ** exponent + floor}


def run(job):
    kind, corner, w, l, library_path, folder = job
    run_folder = pathlib.Path(folder) / f"{kind}_{corner['name']}_w{w:g}_l{l:g}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "flicker.sp").write_text(deck(kind, corner, w, l, library_path))
    result = subprocess.run(["ngspice", "-b", "flicker.sp"], cwd=run_folder, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (run_folder / "flicker.log").write_text(log)
    if result.returncode:
        raise TableError(f"{run_folder / 'flicker.log'}: ngspice exit {result.returncode}")
    rows = []
    for density, point in zip(DENSITIES, parse(log, run_folder / "flicker.log")):
        rows.append({"corner": corner["name"], "type": kind, "w_um": w, "l_um": l, "density_a_um": density,
                     "vgs_v": point["vgs_v"], **fit(point, w, l), "psd_1k_v2": point[CHECK_HZ]})
    return rows


def sweep(folder="build/flicker", workers=None):
    library_path = gmid.library()
    jobs = [(kind, corner, w, l, library_path, folder) for kind in gmid.KINDS for corner in corners()
            for w in widths(kind) for l in LENGTHS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
        return [row for rows in pool.map(run, jobs) for row in rows]


def write(path=TABLE, folder="build/flicker", workers=None):
    rows = sweep(folder, workers)
    note = (f"Gate-referred 1/f noise of one finger at VDS = VDD/2: the "
            f"density is coefficient / (W L f^exponent) + floor, fitted at {LOW_HZ:g}, {HIGH_HZ:g} and "
            f"{FLOOR_HZ:g} Hz; psd_1k_v2 is ngspice's density at {CHECK_HZ:g} Hz beside the fit's")
    write_table(path, FIELDS, rows, note, COMMAND)
    return rows


def read_rows(path=TABLE):
    return read_table(path, FIELDS, exact=True)


def read(path=TABLE):
    rows = read_rows(path)
    table = {}
    for row in rows:
        key = (row["type"], row["corner"], float(row["l_um"]), float(row["w_um"]))
        table.setdefault(key, []).append(row)
    for key, entries in table.items():
        entries.sort(key=lambda row: float(row["density_a_um"]))
        table[key] = {"log_density": np.log([float(row["density_a_um"]) for row in entries]),
                      "log_coefficient": np.log([float(row["coefficient_v2_um2"]) for row in entries]),
                      "exponent": np.array([float(row["exponent"]) for row in entries])}
    if not table:
        raise TableError(f"{path}: no rows")
    return table


def coefficient(table, spans, corner, kind, w, l, current):
    """Gate-referred 1/f law of one finger at its current: (coefficient in V2 Hz^(exponent - 1), exponent), read
    between the two ends of the finger's own model bin in 1/W and between swept densities in log density."""
    found = gmid.bin_of(w, spans[kind]) if spans.get(kind) else None
    if found is None:
        raise TableError(f"{kind} W = {w:g} um: outside the searched widths of the flicker table")
    first = found == spans[kind][0]
    low = found[0] if first else round(found[0] + gmid.GRID, 6)
    ends = []
    for width in (low, found[1]):
        key = (kind, corner["name"], float(l), float(width))
        if key not in table:
            raise TableError(f"flicker table: no {kind} W = {width:g} L = {l:g} um at {corner['name']}")
        ends.append((width, table[key]))
    level = math.log(current / w)
    read = []
    for width, curve in ends:
        if not curve["log_density"][0] <= level <= curve["log_density"][-1]:
            raise TableError(f"{kind} W = {w:g} L = {l:g} um at {corner['name']}: ID/W {current / w:.3g} A/um is "
                             f"outside the flicker table's {math.exp(curve['log_density'][0]):.3g} to "
                             f"{math.exp(curve['log_density'][-1]):.3g} A/um")
        read.append((float(np.interp(level, curve["log_density"], curve["log_coefficient"])),
                     float(np.interp(level, curve["log_density"], curve["exponent"]))))
    (w0, (c0, e0)), (w1, (c1, e1)) = zip((width for width, _ in ends), read)
    share = 0.0 if w1 == w0 else (1 / w - 1 / w0) / (1 / w1 - 1 / w0)
    return math.exp(c0 + share * (c1 - c0)) / (w * l), e0 + share * (e1 - e0)


def power(terms, poles_hz, low_hz, points=1200):
    """Integral (V2) from low_hz up of the sum of coefficient / f^exponent through real poles, on a log grid to
    ten thousand times the fastest pole."""
    frequency = np.logspace(math.log10(low_hz), math.log10(1e4 * max(poles_hz)), points)
    response = np.prod([1 / (1 + (frequency / pole) ** 2) for pole in poles_hz], axis=0)
    density = sum(value / frequency ** exponent for value, exponent in terms)
    return float(np.trapezoid(density * response * frequency, np.log(frequency)))

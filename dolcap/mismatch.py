import concurrent.futures
import functools
import json
import math
import os
import pathlib
import re
import subprocess

import numpy as np

from dolcap import gmid, switches

COMMAND = "dolcap mismatch"
TABLE = "tables/mismatch.json"
FOLDER = "build/mismatch"
VERSION = 1
KINDS = ("nfet", "pfet")
SECTION = "tt_mm"
TEMP = 27.0
VDD = 3.3
VDS = 1.65
STEP = 0.01
PAIRS = 200
# ngspice was seen to return flat data, without an error, from a deck that saved about 1500 device
# vectors, so a deck saves at most this many
VECTORS = 400
FIRST_SEED = 1201
FITTED = ((0.42, 0.5), (1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (1.0, 8.0))
LEFT_OUT = {"nfet": (2.655, 2.0), "pfet": (1.5, 1.0)}
# how far, in sampling errors of the measured sigma, the law may miss a size
ALLOWED = 3.0
HALF_WINDOW = 5
# a spread of thresholds below this means that no mismatch was drawn
FLAT_V = 1e-5
# the kit draws no mobility mismatch (its lines are commented out in models_fet.spice), so dbeta/beta
# follows dVt at a slope that differs from bin to bin and is held to no law of its own; the part not tied
# to dVt was at most 0.034 % on this kit, the extraction's own scatter
OWN_BETA = 1e-3
DIGITS = 5
FIGURES = ("vt", "beta")
SCALE = {"vt": 1e3, "beta": 1e2}
LABELS = {"vt": "dvt_mv", "beta": "dbeta_pct"}


class MismatchError(ValueError):
    pass


def runs(fitted=FITTED, left_out=LEFT_OUT):
    """Every Monte Carlo run: (kind, w, l, seed, fitted), one seed a run."""
    chosen = [(kind, w, l, True) for kind in KINDS for w, l in fitted]
    chosen += [(kind, *left_out[kind], False) for kind in KINDS]
    return [(kind, float(w), float(l), FIRST_SEED + index, in_fit)
            for index, (kind, w, l, in_fit) in enumerate(chosen)]


def run_folder(kind, w, l, folder=FOLDER):
    return pathlib.Path(folder) / f"{kind}_w{w:g}_l{l:g}".replace(".", "p")


def steps():
    return round(VDD / STEP)


def deck(kind, w, l, seed, library_path, pairs=PAIRS):
    """2 x pairs fingers of one size, swept in |VGS| from 0 to VDD at |VDS| = VDS, instance k named
    x<n or p><k>; pair i is instances 2i - 1 and 2i. The deck and the vectors that it writes."""
    count = 2 * pairs
    if count > VECTORS:
        raise MismatchError(f"{size_name(kind, w, l)}: {count} devices, more than the {VECTORS} vectors a deck")
    lines = [f"* mismatch of {switches.MODELS[kind]} W = {w:g} um L = {l:g} um, {pairs} pairs",
             f".lib {library_path} {SECTION}", f".temp {TEMP:g}", f".option seed={seed}", "vgate gate 0 0"]

    # the pfet's source and body sit on VDD, so its gate and drain are driven down from there
    if kind == "nfet":
        lines += [f"vdrain d 0 {VDS:g}"]
        gate, rail = "gate", "0"
    else:
        lines += [f"vdd vdd 0 {VDD:g}", "egate g vdd gate 0 -1", f"vdrain d 0 {VDD - VDS:g}"]
        gate, rail = "g", "vdd"

    names = []
    for index in range(1, count + 1):
        lines.append(f"x{kind[0]}{index} d {gate} {rail} {rail} {switches.MODELS[kind]} L={l:g} W={w:g} nf=1")
        names.append(gmid.vector(kind, index, "id"))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(names), f"dc vgate 0 {VDD:g} {STEP:g}",
              "wrdata sweep.txt " + " ".join(names), "quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def read_sweep(run, names):
    """The swept |VGS| and the devices' |ID| from a run folder's log and sweep.txt."""
    run = pathlib.Path(run)
    try:
        log = (run / "mismatch.log").read_text()
    except FileNotFoundError:
        raise MismatchError(f"{run / 'mismatch.log'}: file not found") from None
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise MismatchError(f"{run / 'mismatch.log'}: ngspice: {line.strip()[:120]}")
    source = run / "sweep.txt"
    try:
        lines = source.read_text().splitlines()
    except FileNotFoundError:
        raise MismatchError(f"{source}: file not found") from None

    header = lines[0].lower().split() if lines else []
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MismatchError(f"{source}: no vector {missing[0]}")
    expected = steps() + 1
    if len(lines) - 1 != expected:
        raise MismatchError(f"{source}: {len(lines) - 1} sweep points, not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise MismatchError(f"{source}: line {number}: {line.strip()[:80]}")
        rows.append(values)
    table = np.array(rows)
    volts = table[:, 0]
    wanted = np.linspace(0, VDD, expected)
    if np.max(np.abs(volts - wanted)) > 1e-6:
        step = int(np.argmax(np.abs(volts - wanted)))
        raise MismatchError(f"{source}: sweep point {step} at {volts[step]:g} V, not {wanted[step]:g} V")
    columns = [header.index(name.lower()) for name in names]
    return volts, np.abs(table[:, columns])


def extract(volts, current):
    """Vt (V) and beta (A/V2) of one device from the tangent of sqrt(ID) at its steepest point.

    The tangent moves with the curve, so a pure threshold shift leaves beta as it was. A secant through two
    fixed gate voltages does not, because sqrt(ID) bends with mobility reduction in these models: on 200
    nfet pairs of 1 x 1 um it read a pair sigma of 11.5 mV as 12.9 mV and lent beta a 0.44 % mismatch.
    """
    root = np.sqrt(current)
    slope = (root[2:] - root[:-2]) / (volts[2:] - volts[:-2])
    steepest = int(np.argmax(slope)) + 1
    if not HALF_WINDOW <= steepest < len(volts) - HALF_WINDOW:
        raise MismatchError(f"the steepest point of sqrt(ID) lies at {volts[steepest]:g} V, at the end of the sweep")
    window = slice(steepest - HALF_WINDOW, steepest + HALF_WINDOW + 1)
    offset = volts[window] - volts[steepest]
    cubic = np.polyfit(offset, root[window], 3)
    if cubic[0] >= 0:
        raise MismatchError(f"sqrt(ID) does not bend over near {volts[steepest]:g} V")
    inflection = -cubic[1] / (3 * cubic[0])
    if abs(inflection) > HALF_WINDOW * STEP:
        raise MismatchError(f"the inflection of sqrt(ID) falls outside its window near {volts[steepest]:g} V")
    gain = np.polyval(np.polyder(cubic), inflection)
    return volts[steepest] + inflection - np.polyval(cubic, inflection) / gain, 2 * gain ** 2


def measure(run, kind, w, l, pairs=PAIRS):
    """Vt and beta of every device of a run, as arrays in instance order."""
    size = size_name(kind, w, l)
    names = [gmid.vector(kind, index, "id") for index in range(1, 2 * pairs + 1)]
    volts, currents = read_sweep(run, names)
    rises = currents[-1] > 100 * np.maximum(currents[0], 1e-30)
    if not rises.all():
        index = int(np.argmin(rises))
        raise MismatchError(f"{run}: {size}: flat data, device {index + 1} goes from {currents[0, index]:.3g} to "
                            f"{currents[-1, index]:.3g} A")
    try:
        figures = np.array([extract(volts, currents[:, index]) for index in range(currents.shape[1])])
    except MismatchError as error:
        raise MismatchError(f"{run}: {size}: {error}") from None
    thresholds, factors = figures[:, 0], figures[:, 1]
    if np.ptp(thresholds) < FLAT_V:
        raise MismatchError(f"{run}: {size}: flat data, every threshold within {np.ptp(thresholds) * 1e6:.3g} uV, "
                            f"no mismatch drawn")
    return {"vt": thresholds, "beta": factors}


def pair_figures(figures):
    """Over the pairs (2i - 1, 2i): sigma(dVt) in V, sigma(dbeta/beta) as a fraction, the slope of
    dbeta/beta on dVt (1/V) and the sigma of what of dbeta/beta that slope leaves."""
    vt, beta = figures["vt"], figures["beta"]
    if len(vt) < 6 or len(vt) % 2:
        raise MismatchError(f"{len(vt)} devices: not three or more whole pairs")
    first, second = slice(0, None, 2), slice(1, None, 2)
    difference = vt[first] - vt[second]
    ratio = (beta[first] - beta[second]) / ((beta[first] + beta[second]) / 2)
    slope = float(np.sum(difference * ratio) / np.sum(difference ** 2))
    return {"vt": float(np.std(difference, ddof=1)), "beta": float(np.std(ratio, ddof=1)), "beta_per_vt": slope,
            "beta_own": float(np.std(ratio - slope * difference, ddof=2))}


def sampling_error(sigma, pairs):
    return sigma / math.sqrt(2 * (pairs - 1))


def fit(points):
    """A of sigma = A / sqrt(W L) from (w, l, sigma, pairs) points, by weighted least squares in sigma^2
    against 1 / (W L), with no offset term.

    The weights are the inverse of the law's own variance of sigma^2, 2 A^4 x^2 / (N - 1) at x = 1 / (W L);
    A drops out of them, and the fit comes to the (N - 1)-weighted mean of sigma^2 W L. Returns A, its
    sampling error and each point's miss in sampling errors of its measured sigma.
    """
    if len(points) < 2:
        raise MismatchError(f"{len(points)} fit sizes: a fit needs two or more")
    x = np.array([1 / (w * l) for w, l, _, _ in points])
    y = np.array([sigma ** 2 for _, _, sigma, _ in points])
    counts = np.array([pairs - 1 for _, _, _, pairs in points], dtype=float)
    if not (np.all(np.isfinite(y)) and np.all(y > 0) and np.all(counts > 0)):
        raise MismatchError("a fit point has no positive sigma or fewer than two pairs")
    weights = counts / x ** 2
    square = float(np.sum(weights * x * y) / np.sum(weights * x ** 2))
    a = math.sqrt(square)
    error = a / math.sqrt(2 * np.sum(counts))
    misses = [(sigma - a / math.sqrt(w * l)) / sampling_error(sigma, pairs) for w, l, sigma, pairs in points]
    return {"a": a, "error": error, "misses": misses}


def compare(label, measured, predicted, pairs, allowed=ALLOWED):
    """The law's prediction against a size's own Monte Carlo; the ratio predicted / measured."""
    error = sampling_error(measured, pairs)
    if not abs(predicted - measured) <= allowed * error:
        raise MismatchError(f"{label}: the law predicts {predicted:.4g}, the Monte Carlo gives {measured:.4g}, "
                            f"more than the allowed {allowed:g} x {error:.3g} apart")
    return predicted / measured


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


def size_name(kind, w, l):
    return f"{kind} W = {w:g} um L = {l:g} um"


def summary(kind, results, pairs=PAIRS, allowed=ALLOWED, own_beta=OWN_BETA):
    """The table entry of one kind from its runs, each a dict of w, l, seed, fitted and the pair figures,
    in mV and %."""
    for result in results:
        if not result["sigmas"]["beta_own"] <= own_beta:
            raise MismatchError(f"{size_name(kind, result['w'], result['l'])}: dbeta/beta has "
                                f"{result['sigmas']['beta_own'] * 1e2:.3g} % of its own beside dVt's share, more "
                                f"than {own_beta * 1e2:g} %, so the current factor needs a law of its own")
    fitted = [result for result in results if result["fitted"]]
    left_out = [result for result in results if not result["fitted"]]
    if len(left_out) != 1:
        raise MismatchError(f"{kind}: {len(left_out)} sizes left out of the fit, not one")
    laws = {figure: fit([(result["w"], result["l"], result["sigmas"][figure], pairs) for result in fitted])
            for figure in FIGURES}
    for result, miss in zip(fitted, laws["vt"]["misses"]):
        if abs(miss) > allowed:
            raise MismatchError(f"{size_name(kind, result['w'], result['l'])}: sigma(dVt) "
                                f"{result['sigmas']['vt'] * 1e3:.4g} mV lies {miss:+.2f} sampling errors off the "
                                f"fitted law, more than {allowed:g}")

    entry = {"model": switches.MODELS[kind]}
    for figure, (name, unit) in {"vt": ("a_vt", "mv_um"), "beta": ("a_beta", "pct_um")}.items():
        law = laws[figure]
        entry[f"{name}_pair_{unit}"] = rounded(law["a"] * SCALE[figure])
        entry[f"{name}_pair_error_{unit}"] = rounded(law["error"] * SCALE[figure])
        entry[f"{name}_single_{unit}"] = rounded(law["a"] * SCALE[figure] / math.sqrt(2))
    entry["a_beta_held"] = False

    entry["fit"] = []
    for index, result in enumerate(fitted):
        row = {"w_um": result["w"], "l_um": result["l"], "seed": result["seed"]}
        for figure in FIGURES:
            sigma = result["sigmas"][figure]
            row[f"sigma_{LABELS[figure]}"] = rounded(sigma * SCALE[figure])
            row[f"error_{LABELS[figure]}"] = rounded(sampling_error(sigma, pairs) * SCALE[figure])
            row[f"miss_{figure}_errors"] = round(laws[figure]["misses"][index], 3)
        row.update(coupling(result["sigmas"]))
        entry["fit"].append(row)

    result = left_out[0]
    w, l = result["w"], result["l"]
    entry["left_out"] = {"w_um": w, "l_um": l, "seed": result["seed"]}
    for figure in FIGURES:
        measured = result["sigmas"][figure]
        predicted = laws[figure]["a"] / math.sqrt(w * l)
        if figure == "vt":
            ratio = compare(f"{size_name(kind, w, l)}, left out, sigma(dVt) in mV", measured * 1e3, predicted * 1e3,
                            pairs, allowed)
        else:
            ratio = predicted / measured
        entry["left_out"].update({
            f"measured_{LABELS[figure]}": rounded(measured * SCALE[figure]),
            f"error_{LABELS[figure]}": rounded(sampling_error(measured, pairs) * SCALE[figure]),
            f"predicted_{LABELS[figure]}": rounded(predicted * SCALE[figure]),
            f"predicted_over_measured_{figure}": rounded(ratio),
            f"miss_{figure}_errors": round((measured - predicted) / sampling_error(measured, pairs), 3)})
    entry["left_out"].update(coupling(result["sigmas"]))
    return entry


def coupling(sigmas):
    return {"dbeta_per_dvt_pct_mv": rounded(sigmas["beta_per_vt"] * 0.1),
            "own_dbeta_pct": rounded(sigmas["beta_own"] * 1e2)}


def run_deck(run, kind, w, l, seed, library_path, pairs=PAIRS):
    run = pathlib.Path(run)
    run.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.txt", "mismatch.log"):
        (run / stale).unlink(missing_ok=True)
    text, _ = deck(kind, w, l, seed, library_path, pairs)
    (run / "mismatch.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "mismatch.sp"], cwd=run, capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError:
        raise MismatchError("ngspice: not found") from None
    except subprocess.TimeoutExpired:
        raise MismatchError(f"{run / 'mismatch.sp'}: ngspice did not finish in 600 s") from None
    (run / "mismatch.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MismatchError(f"{run / 'mismatch.log'}: ngspice exit {result.returncode}")
    return measure(run, kind, w, l, pairs)


def run(path=TABLE, folder=FOLDER, workers=None, pairs=PAIRS):
    """Every run of runs() in parallel, fitted per kind and written to path."""
    library_path = gmid.library()
    chosen = runs()

    def job(entry):
        kind, w, l, seed, _ = entry
        return pair_figures(run_deck(run_folder(kind, w, l, folder), kind, w, l, seed, library_path, pairs))

    with concurrent.futures.ThreadPoolExecutor(workers or os.cpu_count() or 1) as pool:
        sigmas = list(pool.map(job, chosen))

    body = {
        "generator": COMMAND,
        "version": VERSION,
        "note": "generated; do not edit. Pelgrom law sigma = A / sqrt(W L) of the threshold and the current factor, "
                "fitted with no offset term by weighted least squares in sigma^2 against 1 / (W L) to a Monte Carlo "
                "of matched pairs at each fit size. The pair figures are of the difference of a pair's two devices; "
                "a single device's is the pair's / sqrt(2). Vt and beta come from the tangent of sqrt(ID) against "
                "VGS at its steepest point in saturation. A_vt is held at every fit size and at the size left out "
                "of the fit to the allowed sampling errors. The models draw no current-factor mismatch of its own: "
                "dbeta/beta follows dVt at a slope that changes with the size (dbeta_per_dvt_pct_mv), so A_beta is "
                "not held to the law (a_beta_held) and its misses are kept for the record; what is held is that the "
                "part of dbeta/beta not tied to dVt (own_dbeta_pct) stays below own_dbeta_limit_pct.",
        "library": "libs.tech/combined/sky130.lib.spice",
        "section": SECTION,
        "corner": {"process": "tt", "temp_c": TEMP, "vdd_v": VDD},
        "pairs_per_size": pairs,
        "seeds": {run_folder(kind, w, l, ".").name: seed for kind, w, l, seed, _ in chosen},
        "bias": {"vds_v": VDS, "vgs_from_v": 0.0, "vgs_to_v": VDD, "vgs_step_v": STEP,
                 "body": "nfet at 0 V, pfet at VDD, source on the same rail; magnitudes for the pfet"},
        "allowed_sampling_errors": ALLOWED,
        "own_dbeta_limit_pct": OWN_BETA * 1e2,
    }
    for kind in KINDS:
        results = [{"w": w, "l": l, "seed": seed, "fitted": fitted, "sigmas": figures}
                   for (entry_kind, w, l, seed, fitted), figures in zip(chosen, sigmas) if entry_kind == kind]
        body[kind] = summary(kind, results, pairs)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(body, indent=1) + "\n")
    return path, body


@functools.lru_cache(maxsize=8)
def load(path, stamp):
    path = pathlib.Path(path)
    try:
        body = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: not readable ({error})") from None
    if not isinstance(body, dict) or body.get("generator") != COMMAND:
        raise MismatchError(f"{path}: not a table of {COMMAND}")
    return body


def law(kind, path=TABLE):
    """A single device's A_vt (mV um) and A_beta (% um) from the table."""
    path = pathlib.Path(path)
    try:
        status = path.stat()
    except FileNotFoundError:
        raise MismatchError(f"{path}: file not found (run {COMMAND})") from None
    body = load(str(path.resolve()), (status.st_mtime_ns, status.st_size))
    entry = body.get(kind)
    if kind not in KINDS or not isinstance(entry, dict):
        raise MismatchError(f"{path}: no mismatch of device '{kind}' (the table's devices are {', '.join(KINDS)})")
    figures = {}
    for key, name in (("a_vt_mv_um", "a_vt_single_mv_um"), ("a_beta_pct_um", "a_beta_single_pct_um")):
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MismatchError(f"{path}: {kind} {name} is {value!r}, not a number of zero or more")
        figures[key] = float(value)
    if figures["a_vt_mv_um"] == 0:
        raise MismatchError(f"{path}: {kind} a_vt_single_mv_um is zero")
    return figures


def sigma_vt(kind, w, l, path=TABLE):
    """sigma(Vt) in V of one device of W x L um."""
    try:
        area = float(w) * float(l)
    except (TypeError, ValueError):
        area = math.nan
    if not (math.isfinite(area) and float(w) > 0 and float(l) > 0):
        raise MismatchError(f"{kind} W = {w!r} um L = {l!r} um: not a positive size")
    return law(kind, path)["a_vt_mv_um"] * 1e-3 / math.sqrt(area)

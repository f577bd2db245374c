import json
import math
import pathlib

from dolcap import gmid, optimise
from dolcap.switchtables import LIMITS, TableError, corners

VERSION = 1
# probes between two tables, as fractions of the way in 1/W
PROBES = (0.25, 0.5, 0.75)


def on_grid(width):
    return round(round(width / gmid.GRID) * gmid.GRID, 6)


def between(low, high, share):
    return on_grid(1 / (1 / low + share * (1 / high - 1 / low)))


def probes(low, high):
    return sorted({between(low, high, share) for share in PROBES} - {low, high})


def nearest(rows, corner, l, density):
    """The simulated point of a curve whose ID/W lies nearest to density, in log."""
    curve = [row for row in rows if row["corner"] == corner and row["l_um"] == l and row["id_a_um"] > 0]
    if not curve:
        raise TableError(f"corner {corner}, L = {l:g} um: no points to compare")
    return min(curve, key=lambda row: abs(math.log(row["id_a_um"] / density)))


def worst_error(kind, low, high, probe_rows, tables, spans, names, lengths, densities, tolerances):
    """The largest error of the tables at low and high against each probe's own sweep, as a share of its
    tolerance, with the figure, corner, length, density and probe width where it lies."""
    model = optimise.TableModel({(kind, low): tables[low], (kind, high): tables[high]}, {kind: spans})
    worst = None
    for width, rows in probe_rows.items():
        for corner in names:
            for l in lengths:
                for density in densities:
                    row = nearest(rows, corner, l, density)
                    try:
                        read = model.device({"name": corner}, kind, width, l, row["id_a_um"] * width)
                    except optimise.OptimiseError as error:
                        raise TableError(f"{kind} W = {width:g} um: {error}") from None
                    errors = {
                        "gm": abs(read["gm"] / width / row["gm_s_um"] - 1),
                        "gds": abs(read["gds"] / width / row["gds_s_um"] - 1),
                        "cgg": abs(read["cgg"] / width / row["cgg_f_um"] - 1),
                        "cgd": abs(read["cgd"] / width / row["cgd_f_um"] - 1),
                        "vgs": abs(read["vgs"] - row["vgs_v"]),
                    }
                    for figure, error in errors.items():
                        ratio = error / tolerances[figure]
                        if worst is None or ratio > worst["ratio"]:
                            worst = {"ratio": ratio, "figure": figure, "corner": corner, "l_um": l,
                                     "density_a_um": density, "at_um": width}
    return worst


def refine(kind, spans, sweeper, names, lengths=gmid.LENGTHS, densities=gmid.DENSITIES, tolerances=gmid.TOLERANCES,
           shortest=gmid.SHORTEST):
    """Table widths of one device: both ends of every bin, and the middle in 1/W of every pair of tables
    between which a probe misses a tolerance, until every probe holds.

    sweeper(widths) returns {width: rows} for a list of widths. Returns the widths and, for each pair of
    neighbouring tables, its worst probe.
    """
    pending = [pair for pair in gmid.ends(spans)]
    tables, intervals = {}, []
    while pending:
        wanted = sorted({width for low, high in pending for width in (low, high, *probes(low, high))} - set(tables))
        if wanted:
            tables.update(sweeper(wanted))
        split = []
        for low, high in pending:
            inside = probes(low, high)
            if not inside:
                intervals.append({"from_um": low, "to_um": high, "worst": None})
                continue
            worst = worst_error(kind, low, high, {width: tables[width] for width in inside}, tables, spans, names,
                                lengths, densities, tolerances)
            if worst["ratio"] <= 1:
                intervals.append({"from_um": low, "to_um": high, "worst": worst})
            elif high - low <= shortest + 1e-9:
                raise TableError(f"{kind}: between the tables at {low:g} and {high:g} um a probe at "
                                 f"{worst['at_um']:g} um misses {worst['figure']} by {worst['ratio']:.2f} times its "
                                 f"tolerance ({worst['corner']}, L = {worst['l_um']:g} um, "
                                 f"{worst['density_a_um']:.3g} A/um)")
            else:
                middle = between(low, high, 0.5)
                split += [(low, middle), (middle, high)]
        pending = split
    intervals.sort(key=lambda entry: entry["from_um"])
    chosen = sorted({width for entry in intervals for width in (entry["from_um"], entry["to_um"])})
    return chosen, intervals


def run(path=gmid.WIDTHS_FILE, folder="build/table_widths", limits=LIMITS, workers=None):
    library = gmid.library()
    names = [corner["name"] for corner in corners(limits)]
    body = {
        "generator": gmid.WIDTHS_COMMAND,
        "version": VERSION,
        "note": "generated; do not edit. Widths of the gm/ID tables that `dolcap tables` sweeps: both ends of every "
                "model bin between the searched widths and, where a probe between two tables missed a tolerance, "
                "the middle in 1/W. Each interval keeps its worst probe as a share of the tolerance.",
        "searched_um": list(gmid.SEARCHED),
        "tolerances": gmid.TOLERANCES,
        "densities_a_um": list(gmid.DENSITIES),
        "lengths_um": list(gmid.LENGTHS),
        "corners": names,
    }
    for kind in gmid.KINDS:
        spans = gmid.bins(kind, library)

        def sweeper(widths, kind=kind):
            swept = gmid.sweep(pathlib.Path(folder) / kind, widths={kind: widths}, limits=limits, workers=workers,
                               bodies={kind: (0.0,)})
            return {width: swept[(kind, width)] for width in widths}

        chosen, intervals = refine(kind, spans, sweeper, names)
        body[kind] = {"bins": [list(span) for span in spans], "widths": chosen, "intervals": intervals}
    pathlib.Path(path).write_text(json.dumps(body, indent=1) + "\n")
    return path, body

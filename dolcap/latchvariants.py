import concurrent.futures
import json
import pathlib
import re
import subprocess

from dolcap import comparatorcell, gmid, latch, latchbench, latchsizing, sizingfile

COMMAND = "dolcap kick-variants"
DECK = "benches/sar_core/kickback.sp"
PREAMP = "netlists/sar_preamp.spice"
OUT = "designs/sar_core/latch_kick.json"
FIGURE = "doc/figures/latch_kick.png"
FOLDER = "build/latch/variants"
CORNER = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0}
# the three latches of the reference design's Fig. 8: as drawn, without the holders, and without all four
VARIANTS = {
    "sar_latch": ((), ()),
    "without M10 and M11": (("M10", "M11"), ()),
    "conventional": (("M10", "M11"), ("M3", "M4")),
}
# regeneration, and the whole cycle through the reset at 3 us
NEAR_NS = (-5.0, 40.0)
WHOLE_US = (-0.2, 3.7)


def variant_subcircuit(sizes, dropped, shorted):
    """The schematic latch with devices left out, and the isolation devices replaced by a short."""
    lines = []
    for line in latch.spice(sizes).splitlines():
        name = line.split()[0][1:] if line.startswith("X") else None
        if name in dropped:
            continue
        if name in shorted:
            drain, _, source = line.split()[1:4]
            lines.append(f"R{name} {drain} {source} 1")
            continue
        lines.append(line)
    return "\n".join(lines)


def deck(sizing, dropped, shorted, library_path, corner=CORNER, bench=DECK, preamp=PREAMP):
    lines = pathlib.Path(bench).read_text().split("\n")
    head = [lines[0], f".lib {library_path} {corner['process']}", f".param vdd={corner['vdd']:g}",
            f".temp {corner['temp']:g}", variant_subcircuit(sizing["latch"]["sizes"], dropped, shorted),
            pathlib.Path(preamp).read_text(),
            comparatorcell.spice(sizing["comparator"]["sizes"], sizing["preamp"]["az"])]
    return "\n".join(head + lines[1:])


def run_one(name, text, folder):
    run = pathlib.Path(folder) / re.sub(r"\W+", "_", name)
    run.mkdir(parents=True, exist_ok=True)
    (run / "kickback.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "kickback.sp"], cwd=run, capture_output=True, text=True, timeout=900)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode:
        raise latchbench.PostError(f"{run / 'run.log'}: ngspice exit {result.returncode}")
    times, columns = latchbench.read_trace(run / "kick.txt")
    figures = latchbench.figures(times, columns, latchbench.printed(log, run / "run.log"))
    return figures, times, columns


def plot(traces, path=FIGURE):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.2, 3.4), dpi=100, sharey=True)
    styles = ("-", "--", ":")
    for axis, (low, high), scale, unit in ((axes[0], NEAR_NS, 1e9, "ns"), (axes[1], WHOLE_US, 1e6, "us")):
        for style, (name, (times, values, fire)) in zip(styles, traces.items()):
            base = min(zip(times, values), key=lambda point: abs(point[0] - fire + 10e-9))[1]
            kept = [(time - fire, value - base) for time, value in zip(times, values)
                    if low <= (time - fire) * scale <= high]
            axis.plot([time * scale for time, _ in kept], [value * 1e3 for _, value in kept], style, label=name)
        axis.set_xlabel(f"time after LATCH rises ({unit})")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("latch input disturbance (mV)")
    axes[1].legend(frameon=False, fontsize=8)
    figure.tight_layout()
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def offset_of(sizes, dropped, library_path, edge_ns, folder):
    """The sizing's offset of a latch with devices left out, or the reason it has none."""
    parts = [part for part in latch.devices(sizes) if part[0] not in dropped]
    try:
        shifts, _ = latchsizing.sensitivities(sizes, CORNER, library_path, edge_ns, folder, parts)
    except latchsizing.LatchError as error:
        return {"offset_mv": None, "reason": str(error).split(": ", 1)[-1]}
    return {"offset_mv": round(latchsizing.offset(sizes, shifts, devices=parts)[0] * 1e3, 6)}


def run(sizing_path="designs/sar_core/sizing.json", out=OUT, figure=FIGURE, folder=FOLDER):
    sizing = sizingfile.read_sizing(sizing_path)
    sizes, edge = sizing["latch"]["sizes"], sizing["switches"]["timing"]["edge_ns"]
    library_path = gmid.library()
    held = ("sar_latch", "without M10 and M11")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(VARIANTS) + len(held)) as pool:
        jobs = {name: pool.submit(run_one, name, deck(sizing, dropped, shorted, library_path), folder)
                for name, (dropped, shorted) in VARIANTS.items()}
        offsets = {name: pool.submit(offset_of, sizes, VARIANTS[name][0], library_path, edge,
                                     pathlib.Path(folder) / ("offset_" + re.sub(r"\W+", "_", name))) for name in held}
        results = {name: job.result() for name, job in jobs.items()}
        offsets = {name: job.result() for name, job in offsets.items()}
    record = {
        "generator": COMMAND,
        "note": ("the kick bench's deck at tt on the schematic netlists of sar_comparator, sar_preamp and "
                 "sar_latch, without layout parasitics, for the three latches; the positive decision's trace is "
                 "plotted"),
        "deck": DECK,
        "corner": CORNER["name"],
        "variants": {name: {key: round(value, 6) for key, value in figures.items()}
                     for name, (figures, _, _) in results.items()},
        "offset": offsets,
    }
    sizingfile.write_sizing(record, out)
    traces = {}
    for name, (_, times, columns) in results.items():
        fire = next(time for time, level in zip(times, columns[4]) if level > CORNER["vdd"] / 2)
        traces[name] = (times, columns[0], fire)
    plot(traces, figure)
    return out, figure, record

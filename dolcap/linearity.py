import hashlib
import pathlib
import re

import numpy as np

from dolcap import capdac, weightbench
from dolcap.sizingfile import read_json

FIGURES = ("within_1lsb", "max_abs_dnl_lsb", "max_abs_inl_lsb", "main_carry_lsb", "sub_dac_weight")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class LinearityError(Exception):
    pass


def read_samples(folder):
    """Figures and weights printed by the weight bench in each sample folder of a signoff run."""
    folder = pathlib.Path(folder)
    runs = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise LinearityError(f"{folder}: no tt_sample_* runs of the weight bench")
    names = FIGURES + tuple(f"weight_{bit}" for bit in weightbench.BITS)
    table = {name: [] for name in names}
    for run in runs:
        log = run / "command.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise LinearityError(f"{log}: file not found") from None
        printed = dict(re.findall(rf"^(\w+) = ({NUMBER})$", text, re.MULTILINE))
        for name in names:
            if name not in printed:
                raise LinearityError(f"{log}: no '{name} = number' line")
            table[name].append(float(printed[name]))
    samples = {name: np.array(values) for name, values in table.items()}
    samples["seeds"] = np.array([int(run.name.rsplit("_", 1)[1]) for run in runs])
    return samples


def weights(samples, index):
    return np.array([samples[f"weight_{bit}"][index] for bit in weightbench.BITS])


def summary(samples):
    main_carry = samples["main_carry_lsb"]
    worst = int(np.argmax(samples["max_abs_dnl_lsb"]))
    count = len(main_carry)
    return {
        "samples": count,
        "dnl_yield": float(samples["within_1lsb"].mean()),
        "main_carry_mean_lsb": float(main_carry.mean()),
        "main_carry_sigma_lsb": float(main_carry.std(ddof=1)) if count > 1 else float("nan"),
        "sub_dac_weight": float(samples["sub_dac_weight"].mean()),
        "inl_mean_lsb": float(samples["max_abs_inl_lsb"].mean()),
        "worst_sample": int(samples["seeds"][worst]),
        "worst_dnl_lsb": float(samples["max_abs_dnl_lsb"][worst]),
        "worst_index": worst,
    }


def plot(samples, folder, stem="sar_dac"):
    """DNL and INL of the worst sample, and the histogram of the largest abs(DNL) of every sample."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    facts = summary(samples)
    dnl, inl = capdac.transfer(weights(samples, facts["worst_index"]))

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    top.plot(np.arange(1, 4095), dnl, linewidth=0.6)
    top.axhline(1, color="red", linewidth=0.6)
    top.axhline(-1, color="red", linewidth=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"sar_dac, weights of sample {facts['worst_sample']} at tt")
    bottom.plot(np.arange(1, 4096), inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("output code")
    figure.tight_layout()
    curves = folder / f"{stem}_worst_dnl_inl.png"
    figure.savefig(curves, dpi=90)
    pyplot.close(figure)

    figure, axes = pyplot.subplots(figsize=(6, 3.2))
    axes.hist(samples["max_abs_dnl_lsb"], bins=np.arange(0, 2.05, 0.05))
    axes.axvline(1, color="red", linewidth=0.8)
    axes.set_xlabel("largest abs(DNL) over all codes (LSB)")
    axes.set_ylabel("samples")
    axes.set_title(f"sar_dac, {facts['samples']} mismatch samples at tt")
    figure.tight_layout()
    histogram = folder / f"{stem}_dnl_histogram.png"
    figure.savefig(histogram, dpi=90)
    pyplot.close(figure)
    return curves, histogram


def record(runs, report_path, netlist, command, commit):
    """The weight bench's figures of one signoff run, for a run that CI does not repeat."""
    report = read_json(report_path)
    figure = report.get("figures", {}).get("spec.dnl_yield")
    if not isinstance(figure, (int, float)):
        raise LinearityError(f"{report_path}: no figure spec.dnl_yield")
    facts = summary(read_samples(runs))
    if abs(facts["dnl_yield"] - figure) > 1e-9:
        raise LinearityError(f"{runs}: the sample logs give a DNL yield of {facts['dnl_yield']}, the report {figure}")
    bridge = None
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == "XCB":
            bridge = {key.lower(): float(value) for key, value in (field.split("=") for field in fields[4:])
                      if key.lower() in ("w", "l")}
    if not bridge:
        raise LinearityError(f"{netlist}: no bridge XCB")
    del facts["worst_index"]
    return {
        "generator": "dolcap dnl-record",
        "run": {"command": command, "commit": commit, "signoff": report.get("version"),
                "netlist_sha256": hashlib.sha256(pathlib.Path(netlist).read_bytes()).hexdigest()[:12]},
        "bridge_um": bridge,
        **facts,
    }

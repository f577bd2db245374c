import math
import os
import pathlib
import re
import subprocess

import numpy as np

from dolcap import capdac

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches" / "sar_core"
# the extracted sar_dac alone, and the extracted sar_core as the converter is built: the DNL row's deck
DECK = BENCHES / "weights.sp"
CORE_DECK = BENCHES / "core_weights.sp"
BITS = tuple(name.lower() for name in capdac.NAMES)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MAIN_CARRY = 2047


class BenchError(Exception):
    pass


def deck_text(header, netlist, probes=(), template=DECK):
    """The weight deck with signoff's header and netlist, and a print of each probed capacitance."""
    try:
        lines = pathlib.Path(template).read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{template}: file not found") from None
    includes = {".include header.spice": header, ".include cells.spice": netlist}
    found = set()
    text = []
    for line in lines:
        if line.strip() in includes:
            found.add(line.strip())
            line = f".include {includes[line.strip()]}"
        elif line.strip() == ".endc":
            text += [f"print {probe}" for probe in probes]
        text.append(line)
    missing = sorted(set(includes) - found)
    if missing:
        raise BenchError(f"{template}: no line '{missing[0]}'")
    return "\n".join(text) + "\n"


def parse(text, probes=(), source="ngspice output"):
    """Twelve weights D11..D0 and the probed values from ngspice's printout."""
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise BenchError(f"{source}: ngspice: {line.strip()}")
    printed = {}
    for name, value in re.findall(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$", text, re.MULTILINE):
        printed[name.lower()] = float(value)
    weight = []
    for bit in BITS:
        value = printed.get(f"weight_{bit}")
        if value is None or not math.isfinite(value):
            raise BenchError(f"{source}: no weight for {bit.upper()}")
        weight.append(value)
    values = {}
    for probe in probes:
        if probe.lower() not in printed:
            raise BenchError(f"{source}: no value for {probe}")
        values[probe] = printed[probe.lower()]
    return np.array(weight), values


def simulate(header, netlist, folder, probes=(), template=DECK):
    output, log = run_deck(folder, "weights", deck_text(header, netlist, probes, template))
    return parse(output, probes, str(log))


def run_deck(folder, name, text):
    """Runs folder/name.sp in ngspice; returns its output and the log that keeps it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice: not found on PATH") from None
    log = folder / f"{name}.out"
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{log}: ngspice exited with {run.returncode}")
    return run.stdout + run.stderr, log


def figures(weight):
    """DNL figures of the converter built on these weights, in end-point LSB of the output code."""
    weight = capdac.checked(weight)
    if not np.all(weight > 0):
        raise BenchError(f"weights {weight.tolist()}: every weight must be positive")
    dnl, inl = capdac.transfer(weight)
    worst = float(np.abs(dnl).max())
    return {
        "within_1lsb": int(worst < 1.0),
        "max_abs_dnl_lsb": worst,
        "max_abs_inl_lsb": float(np.abs(inl).max()),
        "main_carry_lsb": float(dnl[MAIN_CARRY]),
        "sub_dac_weight": float(weight[6:].sum() / weight[:6].sum()),
    }


def report(weight):
    lines = [f"{name} = {value:.9g}" for name, value in figures(weight).items()]
    lines += [f"weight_{bit} = {value:.12g}" for bit, value in zip(BITS, weight)]
    return "\n".join(lines)


def run_from_environment(environment=os.environ):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"${missing[0]}: not set (the bench runs under signoff)")
    weight, _ = simulate(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment["SIGNOFF_DIR"],
                         template=CORE_DECK)
    return report(weight)

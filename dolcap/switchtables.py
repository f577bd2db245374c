import csv
import math
import os
import pathlib
import re
import subprocess
import tomllib

from dolcap import switches

LIMITS = "signoff/sar_core.limits.toml"
LEAKAGE = "tables/switch_leakage.csv"
RESISTANCE = "tables/switch_ron.csv"
COMMAND = "dolcap switch-tables"
LENGTHS = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 6.0, 8.0)
WIDTHS = (0.42, 0.84)
PASS_STEPS = 10          # pass voltages from 0 to VDD for the on-resistance
PROBE_VOLTS = 0.01       # VDS of the on-resistance probe
LEAKAGE_FIELDS = ("corner", "type", "w_um", "l_um", "vds_v", "channel_pa", "junction_pa", "gmin_pa")
# ngspice puts its gmin across every junction; the tables give the junction with a gmin a thousand times
# smaller and, apart, the current that the default gmin adds, because the benches run with the default
LOW_GMIN = 1e-15
RESISTANCE_FIELDS = ("corner", "type", "w_um", "l_um", "pass_v", "ron_ohm")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class TableError(ValueError):
    pass


def corners(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle)["corner"]
        return [{"name": entry["name"], "process": entry["process"], "vdd": float(entry["vdd"]),
                 "temp": float(entry["temp"]), "cap": entry.get("cap", "nominal")} for entry in entries]
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: no readable [[corner]] list ({error})") from None


def diffusion(extension, w):
    """Area (um2) and perimeter (um) of one source or drain of a single finger.

    The kit's transistor subcircuits take ad and pd in um2 and um, as Magic and xschem write them;
    values in m2 and m come out a million times too small and leave only gmin across the junction.
    """
    return w * extension, 2 * (w + extension)


def deck(corner, extension, pdk_root, gmin=None):
    vdd, half = corner["vdd"], corner["vdd"] / 2
    library = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* switch leakage and on-resistance at {corner['name']}",
             f".lib {library} {corner['process']}", f".temp {corner['temp']:g}",
             *([f".option gmin={gmin:g}"] if gmin else []),
             f"vdd vdd 0 {vdd:g}", f"vhalf half 0 {half:g}", "vss vss 0 0"]
    prints = []
    index = 0
    for kind in ("nfet", "pfet"):
        rail, off = ("vss", "vss") if kind == "nfet" else ("vdd", "vdd")
        for w in WIDTHS:
            area, perimeter = diffusion(extension, w)
            geometry = f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
            for l in LENGTHS:
                index += 1

                # off: drain at half the supply, gate and source on the device's rail
                lines += [f"vd{index} d{index} half 0", f"vs{index} s{index} {rail} 0", f"vb{index} b{index} {rail} 0",
                          f"x{index} d{index} {off} s{index} b{index} {switches.MODELS[kind]} L={l:g} W={w:g} nf=1 {geometry}"]
                prints.append(("leak", kind, w, l, index))

                # on: drain and source at the pass voltage, VDS of a few mV
                gate, body = ("vdd", "vss") if kind == "nfet" else ("vss", "vdd")
                for step in range(PASS_STEPS + 1):
                    volts = vdd * step / PASS_STEPS
                    tag = f"{index}_{step}"
                    lines += [f"vp{tag} p{tag} 0 {volts + PROBE_VOLTS:g}", f"vq{tag} q{tag} 0 {volts:g}",
                              f"xon{tag} p{tag} {gate} q{tag} {body} {switches.MODELS[kind]} L={l:g} W={w:g} nf=1 {geometry}"]
                    prints.append(("on", kind, w, l, tag, volts))
    lines += [".control", "set num_threads=1", "set numdgt=8", "op"]
    for entry in prints:
        if entry[0] == "leak":
            index = entry[4]
            lines += [f"print i(vd{index}) i(vs{index}) i(vb{index})"]
        else:
            lines += [f"print i(vp{entry[4]})"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), prints


def parse(text, prints, corner, source, physical=None):
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "error:" in line.lower():
            raise TableError(f"{source}: ngspice: {line.strip()}")
    values = {name.lower(): float(value) for name, value in
              re.findall(rf"^\s*(i\([^)]+\))\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)}

    def current(name):
        if name not in values or not math.isfinite(values[name]):
            raise TableError(f"{source}: no value for {name}")
        return values[name]

    leakage, resistance = [], []
    half = corner["vdd"] / 2
    for entry in prints:
        if entry[0] == "leak":
            _, kind, w, l, index = entry
            channel = abs(current(f"i(vs{index})"))
            body = abs(current(f"i(vb{index})"))
            junction = body if physical is None else physical[index]
            leakage.append({"corner": corner["name"], "type": kind, "w_um": w, "l_um": l, "vds_v": half,
                            "channel_pa": channel * 1e12, "junction_pa": junction * 1e12,
                            "gmin_pa": (body - junction) * 1e12})
        else:
            _, kind, w, l, tag, volts = entry
            amps = abs(current(f"i(vp{tag})"))
            ron = PROBE_VOLTS / amps if amps > 0 else math.inf
            resistance.append({"corner": corner["name"], "type": kind, "w_um": w, "l_um": l, "pass_v": volts,
                               "ron_ohm": ron})
    return leakage, resistance


def extension_um():
    """Source and drain diffusion length of one finger as devices.py draws it."""
    from dolcap.write import devices, magic

    rules = devices.load_rules()
    device = devices.transistor(magic.Plan("probe", None), rules, "nfet", 0.42, 1.0)
    return round(device.channel[0], 3)


def sweep(folder="build/switch_tables", pdk_root=None, limits=LIMITS):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("$PDK_ROOT: not set")
    extension = extension_um()
    folder = pathlib.Path(folder)
    leakage, resistance = [], []
    for corner in corners(limits):
        run = folder / corner["name"]
        run.mkdir(parents=True, exist_ok=True)
        outputs = {}
        for name, gmin in (("low_gmin", LOW_GMIN), ("tables", None)):
            text, prints = deck(corner, extension, root, gmin)
            (run / f"{name}.sp").write_text(text)
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True,
                                    timeout=600)
            (run / f"{name}.log").write_text(result.stdout + result.stderr)
            if result.returncode:
                raise TableError(f"{run / name}.log: ngspice exit {result.returncode}")
            outputs[name] = result.stdout
        low, _ = parse(outputs["low_gmin"], prints, corner, run / "low_gmin.log")
        physical = {entry[4]: row["junction_pa"] * 1e-12 for entry, row in
                    zip([entry for entry in prints if entry[0] == "leak"], low)}
        more_leakage, more_resistance = parse(outputs["tables"], prints, corner, run / "tables.log", physical)
        leakage += more_leakage
        resistance += more_resistance
    return extension, leakage, resistance


def write_table(path, fields, rows, note, command=COMMAND):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit. {note}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    return path


def write(leakage_path=LEAKAGE, resistance_path=RESISTANCE, folder="build/switch_tables"):
    extension, leakage, resistance = sweep(folder)
    models = "libs.tech/combined, each corner of signoff/sar_core.limits.toml at its temperature"
    write_table(leakage_path, LEAKAGE_FIELDS, leakage,
                f"Off current of one finger ({models}), gate and source on the rail, drain at VDD/2; "
                f"channel is the source current, junction the body current at gmin = {LOW_GMIN:g} S, gmin_pa "
                f"what ngspice's default gmin adds to the body current; diffusion {extension} um long.")
    write_table(resistance_path, RESISTANCE_FIELDS, resistance,
                f"On-resistance of one finger ({models}) at {PROBE_VOLTS * 1000:g} mV across, gate fully on.")
    return leakage_path, resistance_path


def read_table(path, fields, exact=False):
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: file not found") from None
    body = [line for line in lines if not line.startswith("#")]
    if not body:
        raise TableError(f"{path}: empty table")
    reader = csv.DictReader(body)
    if tuple(reader.fieldnames or ()) != fields:
        raise TableError(f"{path}: columns {reader.fieldnames} are not {list(fields)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if exact and None in row:
            raise TableError(f"{path}: row {number}: {len(fields) + len(row[None])} fields, not {len(fields)}")
        try:
            entry = {key: (row[key] if key in ("corner", "type") else float(row[key])) for key in fields}
        except (TypeError, ValueError):
            raise TableError(f"{path}: row {number}: not a number in {row}") from None
        if "type" in entry and entry["type"] not in switches.MODELS:
            raise TableError(f"{path}: row {number}: type '{entry['type']}'")
        if any(not math.isfinite(value) and key != "ron_ohm" for key, value in entry.items() if isinstance(value, float)):
            raise TableError(f"{path}: row {number}: not a finite number in {row}")
        rows.append(entry)
    return rows


def read_leakage(path=LEAKAGE):
    return read_table(path, LEAKAGE_FIELDS)


def read_resistance(path=RESISTANCE):
    return read_table(path, RESISTANCE_FIELDS)

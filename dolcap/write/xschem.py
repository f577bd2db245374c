import math
import os
import pathlib
import re
import shutil
import subprocess

MIM_SYMBOL = "sky130_fd_pr/cap_mim_m3_1.sym"
MOS_SYMBOLS = {"nfet": "sky130_fd_pr/nfet_g5v0d10v5.sym", "pfet": "sky130_fd_pr/pfet_g5v0d10v5.sym"}
MOS_MODELS = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5"}
# pin offsets of the kit's transistor symbols: drain, gate, source, body (the pfet has its source on top)
MOS_PINS = {"nfet": ((20, -30), (-20, 0), (20, 30), (20, 0)), "pfet": ((20, 30), (-20, 0), (20, -30), (20, 0))}
MOS_COLUMNS = 8
MIM_MODEL = "cap_mim_m3_1"
VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# schematic grid
COLUMN_PITCH = 80
ROW_PITCH = 140
ARRAY_LEFT = 200
PORT_PITCH = 40

# symbol body
PIN_PITCH = 20
BODY_LEFT = -40
BODY_RIGHT = 60
PIN_LENGTH = 20


class NetlistError(Exception):
    pass


def dac_instances(bits_main=(32, 16, 8, 4, 2, 1), bits_sub=(32, 16, 8, 4, 2, 1)):
    for units in (*bits_main, *bits_sub):
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise ValueError(f"bit weight {units!r}: not a positive whole number of units")

    instances = []
    top_bit = len(bits_main) + len(bits_sub) - 1
    for offset, units in enumerate(bits_main):
        bit = top_bit - offset
        instances += [(f"C{bit}_{i}", "X", f"D{bit}") for i in range(units)]
    for offset, units in enumerate(bits_sub):
        bit = len(bits_sub) - 1 - offset
        instances += [(f"C{bit}_{i}", "Y", f"D{bit}") for i in range(units)]
    instances.append(("CB", "Y", "X"))
    return instances


def size_text(value, what):
    """Micrometres on a 1 nm step; a value off the step by more than float noise is refused."""
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what}={value!r}: not a positive size in um")
    rounded = round(value, 3)
    if abs(value - rounded) > 1e-9:
        raise ValueError(f"{what}={value!r}: finer than 1 nm")
    return f"{rounded:.3f}".rstrip("0").rstrip(".")


def check_name(text, what):
    if not isinstance(text, str) or not NAME.fullmatch(text):
        raise ValueError(f"{what} {text!r}: not a plain name")


def check_unique(names, what):
    seen = set()
    for name in names:
        key = name.upper()
        if key in seen:
            raise ValueError(f"{what} {name!r}: used twice")
        seen.add(key)


def escaped(text):
    if not isinstance(text, str) or not text.strip() or "\n" in text or "\r" in text:
        raise ValueError(f"command {text!r}: not a single line")
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def check_instances(instances):
    if not instances:
        raise ValueError("no instances")
    for entry in instances:
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise ValueError(f"instance {entry!r}: not (name, top net, bottom net)")
        name, top, bottom = entry
        check_name(name, "instance name")
        check_name(top, f"{name}: top-plate net")
        check_name(bottom, f"{name}: bottom-plate net")
        if top.upper() == bottom.upper():
            raise ValueError(f"{name}: both plates on {top}")
    check_unique([entry[0] for entry in instances], "instance name")


def rows_by_bottom_net(instances):
    rows = {}
    for entry in instances:
        rows.setdefault(entry[2], []).append(entry)
    return list(rows.values())


def schematic_text(instances, w_text, l_text, ports, note, sizes=None):
    lines = [VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{note}}} 0 -120 0 0 0.4 0.4 {{}}")

    # ports
    for i, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} 0 {i * PORT_PITCH} 0 0 {{name=p{i + 1} lab={port}}}")

    # one row per bottom-plate net
    label = 0
    for row, members in enumerate(rows_by_bottom_net(instances)):
        y = row * ROW_PITCH
        for column, (name, top, bottom) in enumerate(members):
            x = ARRAY_LEFT + column * COLUMN_PITCH
            w, l = (sizes or {}).get(name, (w_text, l_text))
            lines.append(
                f"C {{{MIM_SYMBOL}}} {x} {y} 0 0 "
                f"{{name={name} model={MIM_MODEL} W={w} L={l} MF=1 spiceprefix=X}}"
            )
            for pin_y, net in ((y - 30, top), (y + 30, bottom)):
                label += 1
                lines.append(
                    f"C {{lab_pin.sym}} {x} {pin_y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}"
                )
    return "\n".join(lines) + "\n"


def transistor_text(parts, ports, note):
    """parts: (name, type, drain, gate, source, body, w text, l text), in rows of MOS_COLUMNS."""
    lines = [VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{note}}} 0 -120 0 0 0.4 0.4 {{}}")
    for i, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} 0 {i * PORT_PITCH} 0 0 {{name=p{i + 1} lab={port}}}")

    label = 0
    for index, (name, kind, drain, gate, source, body, w, l) in enumerate(parts):
        x = ARRAY_LEFT + (index % MOS_COLUMNS) * 2 * COLUMN_PITCH
        y = (index // MOS_COLUMNS) * ROW_PITCH
        lines.append(f"C {{{MOS_SYMBOLS[kind]}}} {x} {y} 0 0 "
                     f"{{name={name} W={w} L={l} nf=1 mult=1 model={MOS_MODELS[kind]} spiceprefix=X}}")
        for (dx, dy), net in zip(MOS_PINS[kind], (drain, gate, source, body)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def symbol_text(ports, note):
    bottom = len(ports) * PIN_PITCH
    lines = [
        VERSION_LINE,
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
    ]

    # body
    lines.append(f"L 4 {BODY_LEFT} -20 {BODY_RIGHT} -20 {{}}")
    lines.append(f"L 4 {BODY_LEFT} {bottom} {BODY_RIGHT} {bottom} {{}}")
    lines.append(f"L 4 {BODY_LEFT} -20 {BODY_LEFT} {bottom} {{}}")
    lines.append(f"L 4 {BODY_RIGHT} -20 {BODY_RIGHT} {bottom} {{}}")

    # pins, in port order
    pin_x = BODY_LEFT - PIN_LENGTH
    for i, port in enumerate(ports):
        y = i * PIN_PITCH
        lines.append(f"L 4 {pin_x} {y} {BODY_LEFT} {y} {{}}")
        lines.append(f"B 5 {pin_x - 2.5} {y - 2.5} {pin_x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} {BODY_LEFT + 5} {y - 6} 0 0 0.2 0.2 {{}}")

    # labels
    lines.append(f"T {{@symname}} {BODY_LEFT} {bottom + 5} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {BODY_LEFT} -45 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{{note}}} {BODY_LEFT} {bottom + 30} 0 0 0.15 0.15 {{hide=instance}}")
    return "\n".join(lines) + "\n"


def write_dac(folder, cell, instances, w_um, l_um, ports, command, sizes=None):
    """instances: (instance name, top-plate net, bottom-plate net); sizes: (w, l) of an instance
    that is not the unit, by name. Writes folder/cell.sch and folder/cell.sym; returns the paths."""
    check_name(cell, "cell")
    check_instances(instances)
    if not ports:
        raise ValueError("no ports")
    for port in ports:
        check_name(port, "port")
    check_unique(ports, "port")
    w_text = size_text(w_um, "W")
    l_text = size_text(l_um, "L")
    names = {entry[0] for entry in instances}
    texts = {}
    for name, (w, l) in (sizes or {}).items():
        if name not in names:
            raise ValueError(f"size of {name}: no such instance")
        texts[name] = (size_text(w, f"{name} W"), size_text(l, f"{name} L"))
    note = f"generated by {escaped(command)}, do not edit"

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{cell}.sch"
    symbol = folder / f"{cell}.sym"
    schematic.write_text(schematic_text(instances, w_text, l_text, ports, note, texts), encoding="utf-8", newline="\n")
    symbol.write_text(symbol_text(ports, note), encoding="utf-8", newline="\n")
    return [schematic, symbol]


def transistor_texts(parts):
    """Each transistor with its sizes as schematic text, after checking its name, type and nets."""
    texts = []
    for name, kind, drain, gate, source, body, w, l in parts:
        check_name(name, "instance name")
        if kind not in MOS_SYMBOLS:
            raise ValueError(f"{name}: type {kind!r} is not one of {', '.join(MOS_SYMBOLS)}")
        for net in (drain, gate, source, body):
            check_name(net, f"{name}: net")
        texts.append((name, kind, drain, gate, source, body, size_text(w, f"{name} W"), size_text(l, f"{name} L")))
    return texts


def check_cell(cell, parts, ports, names, what="transistors"):
    check_name(cell, "cell")
    if not parts:
        raise ValueError(f"no {what}")
    for port in ports:
        check_name(port, "port")
    check_unique(ports, "port")
    check_unique(names, "instance name")


def write_views(folder, cell, text, ports, note):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / f"{cell}.sch"
    symbol = folder / f"{cell}.sym"
    schematic.write_text(text, encoding="utf-8", newline="\n")
    symbol.write_text(symbol_text(ports, note), encoding="utf-8", newline="\n")
    return [schematic, symbol]


def write_transistors(folder, cell, parts, ports, command):
    """parts: (instance, type, drain, gate, source, body, w um, l um). Writes folder/cell.sch and .sym."""
    check_cell(cell, parts, ports, [part[0] for part in parts])
    texts = transistor_texts(parts)
    note = f"generated by {escaped(command)}, do not edit"
    return write_views(folder, cell, transistor_text(texts, ports, note), ports, note)


def clean_netlist(text):
    """Drops the '** sch_path:' and '** sym_path:' lines, which hold absolute paths of this machine."""
    kept = [line for line in text.splitlines() if not line.startswith(("** sch_path:", "** sym_path:"))]
    return "\n".join(kept) + "\n"


def export_netlist(schematic, folder, pdk_root=None, kit=None):
    """Writes folder/<cell>.spice as an LVS subcircuit and returns its path."""
    root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    kit = kit or os.environ.get("PDK") or "sky130A"
    if not root:
        raise NetlistError("$PDK_ROOT: not set")
    rcfile = pathlib.Path(root) / kit / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"{rcfile}: no xschemrc")
    program = shutil.which("xschem")
    if program is None:
        raise NetlistError("xschem: not on PATH")

    schematic = pathlib.Path(schematic).resolve()
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{schematic.stem}.spice"
    netlist.unlink(missing_ok=True)
    pathlib.Path.home().joinpath(".xschem").mkdir(parents=True, exist_ok=True)

    # lvs_netlist picks the kit's lvs_format (no MF=) and top_is_subckt wraps the cell in .subckt; the
    # schematic's own folder goes last on the symbol path, so that a cell finds the symbols drawn beside it
    # and every kit symbol still comes from the kit
    settings = (f"set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; "
                f"append XSCHEM_LIBRARY_PATH : {{{schematic.parent}}}")
    command = [program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", settings, "-o", str(folder), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not netlist.is_file():
        raise NetlistError(f"{schematic}: xschem exit {result.returncode}: {result.stderr.strip()}")

    # xschem exits 0 even when a symbol is not found
    text = clean_netlist(netlist.read_text(encoding="utf-8"))
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise NetlistError(f"{schematic}: {missing[0].strip('* ')}")
    netlist.write_text(text, encoding="utf-8", newline="\n")
    return netlist


def hierarchy_text(parts, capacitors, placed, ports, note):
    """transistor_text with the MIM capacitors in a row below and one instance of each own symbol under them."""
    lines = transistor_text(parts, ports, note).splitlines()
    label = 4 * len(parts)
    rows = (len(parts) + MOS_COLUMNS - 1) // MOS_COLUMNS

    # capacitors, top plate first
    y = rows * ROW_PITCH
    for column, (name, top, bottom, w, l) in enumerate(capacitors):
        x = ARRAY_LEFT + column * 2 * COLUMN_PITCH
        lines.append(f"C {{{MIM_SYMBOL}}} {x} {y} 0 0 {{name={name} model={MIM_MODEL} W={w} L={l} MF=1 spiceprefix=X}}")
        for pin_y, net in ((y - 30, top), (y + 30, bottom)):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x} {pin_y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")

    # own cells, each net on the symbol's pin in port order
    y += ROW_PITCH
    pin_x = BODY_LEFT - PIN_LENGTH
    for column, (name, cell, nets) in enumerate(placed):
        x = ARRAY_LEFT + column * 5 * COLUMN_PITCH
        lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        for index, net in enumerate(nets):
            label += 1
            lines.append(f"C {{lab_pin.sym}} {x + pin_x} {y + index * PIN_PITCH} 0 0 "
                         f"{{name=l{label} sig_type=std_logic lab={net}}}")
    return "\n".join(lines) + "\n"


def write_hierarchy(folder, cell, parts, capacitors, placed, ports, command, cell_ports):
    """A cell of transistors, MIM capacitors and instances of the own symbols in the same folder.

    parts as write_transistors takes them; capacitors: (instance, top net, bottom net, w um, l um);
    placed: (instance, own cell, nets in its port order); cell_ports: each own cell's ports. Writes
    folder/cell.sch and .sym and returns their paths.
    """
    check_cell(cell, parts + capacitors + placed, ports,
               [part[0] for part in parts] + [entry[0] for entry in capacitors] + [entry[0] for entry in placed],
               "transistors, capacitors or instances")
    texts = transistor_texts(parts)
    if capacitors:
        check_instances([(name, top, bottom) for name, top, bottom, _, _ in capacitors])
    capacitor_texts = [(name, top, bottom, size_text(w, f"{name} W"), size_text(l, f"{name} L"))
                       for name, top, bottom, w, l in capacitors]
    for name, subcell, nets in placed:
        check_name(name, "instance name")
        if subcell not in cell_ports:
            raise ValueError(f"{name}: cell {subcell!r} has no ports given")
        if len(nets) != len(cell_ports[subcell]):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(cell_ports[subcell])} ports of {subcell}")
        for net in nets:
            check_name(net, f"{name}: net")
    note = f"generated by {escaped(command)}, do not edit"
    return write_views(folder, cell, hierarchy_text(texts, capacitor_texts, placed, ports, note), ports, note)

CELL = "sar_preamp"
PORTS = ["INP", "INN", "OUTP", "OUTN", "BIAS", "VDD", "VSS"]
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
GROUPS = ("input", "load", "cross", "tail")

# starting sizes before the optimiser has run; each input device is two fingers of this size
START = {"input": {"w": 1.0, "l": 1.0}, "load": {"w": 0.84, "l": 8.0}, "cross": {"w": 0.42, "l": 8.0},
         "tail": {"w": 0.42, "l": 4.0}}


def devices(sizes):
    """(instance, type, group, drain, gate, source, body, w, l) of every transistor.

    The input pair is a common-centroid quad (M1A, M2A, M2B, M1B in a row) between two dummies of
    the input size with every terminal on VSS. The diode loads M3 and M4 with the cross-coupled M6
    and M7 set the gain. The tail is two devices on BIAS, which the comparator pulls to VSS to
    power the stage down.
    """
    missing = [group for group in GROUPS if group not in sizes]
    if missing:
        raise ValueError(f"preamp sizes: no size for {', '.join(missing)}")
    parts = [
        ("MDL", "nfet", "input", "VSS", "VSS", "VSS", "VSS"),
        ("M1A", "nfet", "input", "OUTN", "INP", "TAIL", "VSS"),
        ("M2A", "nfet", "input", "OUTP", "INN", "TAIL", "VSS"),
        ("M2B", "nfet", "input", "OUTP", "INN", "TAIL", "VSS"),
        ("M1B", "nfet", "input", "OUTN", "INP", "TAIL", "VSS"),
        ("MDR", "nfet", "input", "VSS", "VSS", "VSS", "VSS"),
        ("M3", "pfet", "load", "OUTN", "OUTN", "VDD", "VDD"),
        ("M4", "pfet", "load", "OUTP", "OUTP", "VDD", "VDD"),
        ("M6", "pfet", "cross", "OUTN", "OUTP", "VDD", "VDD"),
        ("M7", "pfet", "cross", "OUTP", "OUTN", "VDD", "VDD"),
        ("M5A", "nfet", "tail", "TAIL", "BIAS", "VSS", "VSS"),
        ("M5B", "nfet", "tail", "TAIL", "BIAS", "VSS", "VSS"),
    ]
    return [(name, kind, group, drain, gate, source, body, *sized(sizes, group))
            for name, kind, group, drain, gate, source, body in parts]


def sized(sizes, group):
    entry = sizes[group]
    try:
        w, l = float(entry["w"]), float(entry["l"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"preamp sizes: {group} = {entry!r} is not {{'w': um, 'l': um}}") from None
    if not (w > 0 and l > 0):
        raise ValueError(f"preamp sizes: {group} w = {w}, l = {l}: not positive")
    return w, l


def spice(sizes, cell=CELL):
    """LVS subcircuit of the cell, in the form that xschem's lvs_netlist writes."""
    lines = [f".subckt {cell} {' '.join(PORTS)}", "*.PININFO " + " ".join(f"{port}:B" for port in PORTS)]
    for name, kind, _, drain, gate, source, body, w, l in devices(sizes):
        lines.append(f"X{name} {drain} {gate} {source} {body} {MODELS[kind]} L={l:g} W={w:g} nf=1")
    return "\n".join(lines + [".ends", ""])

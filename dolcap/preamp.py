from dolcap import cells, extracted

CELL = "sar_preamp"
PORTS = ["INP", "INN", "OUTP", "OUTN", "BIAS", "VDD", "VSS"]
MODELS = cells.MODELS
GROUPS = ("input", "load", "tail")

# starting sizes before the optimiser has run; each input device is two fingers of this size, and
# every load device is one unit of the load size
START = {"input": {"w": 1.0, "l": 1.0}, "load": {"w": 0.42, "l": 8.0}, "tail": {"w": 0.42, "l": 4.0}}


def devices(sizes):
    """(instance, type, group, drain, gate, source, body, w, l) of every transistor.

    The input pair is a common-centroid quad (M1A, M2A, M2B, M1B in a row) between two dummies of
    the input size with every terminal on VSS. Each output has a diode load of three units (M3A to
    M3C, M4A to M4C) and two cross-coupled units (M6A and M6B, M7A and M7B) of the same size, so the
    positive feedback is two thirds of the diode's by construction. The tail is two devices on
    BIAS, which the comparator pulls to VSS to power the stage down.
    """
    parts = [
        ("MDL", "nfet", "input", "VSS", "VSS", "VSS", "VSS"),
        ("M1A", "nfet", "input", "OUTN", "INP", "TAIL", "VSS"),
        ("M2A", "nfet", "input", "OUTP", "INN", "TAIL", "VSS"),
        ("M2B", "nfet", "input", "OUTP", "INN", "TAIL", "VSS"),
        ("M1B", "nfet", "input", "OUTN", "INP", "TAIL", "VSS"),
        ("MDR", "nfet", "input", "VSS", "VSS", "VSS", "VSS"),
        ("M3A", "pfet", "load", "OUTN", "OUTN", "VDD", "VDD"),
        ("M3B", "pfet", "load", "OUTN", "OUTN", "VDD", "VDD"),
        ("M3C", "pfet", "load", "OUTN", "OUTN", "VDD", "VDD"),
        ("M6A", "pfet", "load", "OUTN", "OUTP", "VDD", "VDD"),
        ("M6B", "pfet", "load", "OUTN", "OUTP", "VDD", "VDD"),
        ("M7A", "pfet", "load", "OUTP", "OUTN", "VDD", "VDD"),
        ("M7B", "pfet", "load", "OUTP", "OUTN", "VDD", "VDD"),
        ("M4A", "pfet", "load", "OUTP", "OUTP", "VDD", "VDD"),
        ("M4B", "pfet", "load", "OUTP", "OUTP", "VDD", "VDD"),
        ("M4C", "pfet", "load", "OUTP", "OUTP", "VDD", "VDD"),
        ("M5A", "nfet", "tail", "TAIL", "BIAS", "VSS", "VSS"),
        ("M5B", "nfet", "tail", "TAIL", "BIAS", "VSS", "VSS"),
    ]
    return cells.sized_parts(parts, sizes, GROUPS, "preamp")


def spice(sizes, cell=CELL):
    """LVS subcircuit of the cell, in the form that xschem's lvs_netlist writes."""
    return cells.subcircuit(cell, PORTS, devices(sizes))


def pair_wiring(path, positive, negative):
    """Wiring capacitance (F) on each net of a differential pair in an extracted netlist, the capacitance
    between them, and each net's share with the part between them counted twice, because the nets move in
    opposite senses."""
    totals = {positive: 0.0, negative: 0.0}
    between = 0.0
    try:
        capacitors = extracted.wiring_capacitors(path)
    except extracted.ExtractionError as error:
        raise ValueError(str(error)) from None
    for first, second, femtofarads in capacitors:
        farads = femtofarads * 1e-15
        if {first, second} == {positive, negative}:
            between += farads
        for net in totals:
            if net in (first, second):
                totals[net] += farads
    if not all(totals.values()):
        raise ValueError(f"{path}: no wiring capacitance on {positive} or {negative}")
    return totals[positive], totals[negative], between, (totals[positive] + totals[negative]) / 2 + between


def wiring(path):
    """Wiring capacitance (fF) of each output in an extracted netlist, the OUTP-OUTN part counted twice
    because the outputs move in opposite senses."""
    outp, outn, between, out = pair_wiring(path, "OUTP", "OUTN")
    return {"outp_ff": outp * 1e15, "outn_ff": outn * 1e15, "between_ff": between * 1e15, "out_ff": out * 1e15}

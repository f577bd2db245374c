from dolcap import cells, latch, preamp

CELL = "sar_comparator"
PORTS = ["XC", "VCM", "IBIAS", "AZ1", "AZ2", "CONV", "LATCH", "COMP", "VDD", "VSS"]
# the preamplifiers' outputs and the latch's inputs, labelled in the top cell for probes under a layout fault
PROBED = ["O1P", "O1N", "I2P", "I2N", "O2P", "O2N", "LP", "LN"]
GROUPS = ("az_switch", "xc_n", "xc_p", "reference", "gate_off", "logic_n", "logic_p")

START = {
    "az_switch": {"w": 0.42, "l": 0.5},
    "xc_n": {"w": 0.42, "l": 0.5},
    "xc_p": {"w": 0.42, "l": 0.5},
    "reference": {"w": 0.65, "l": 4.0},
    "gate_off": {"w": 0.42, "l": 0.5},
    "logic_n": {"w": 0.42, "l": 0.5},
    "logic_p": {"w": 0.84, "l": 0.5},
}


def cells_placed():
    """(instance, cell, nets in the cell's port order) of the own cells that sar_comparator places."""
    return [
        ("XFIRST", preamp.CELL, ["XC", "VCM", "O1P", "O1N", "IBIAS", "VDD", "VSS"]),
        ("XSECOND", preamp.CELL, ["I2P", "I2N", "O2P", "O2N", "IBIAS", "VDD", "VSS"]),
        ("XLATCH", latch.CELL, ["LP", "LN", "LATCH", "COMP", "VDD", "VSS"]),
    ]


def capacitors(az):
    """(instance, top plate, bottom plate, w, l) of the AZ capacitors: the top plate on the next input."""
    w, l = float(az["w_um"]), float(az["l_um"])
    return [("CAZ1P", "I2P", "O1P", w, l), ("CAZ1N", "I2N", "O1N", w, l),
            ("CAZ2P", "LP", "O2P", w, l), ("CAZ2N", "LN", "O2N", w, l)]


def devices(sizes):
    """(instance, type, group, drain, gate, source, body, w, l) of every transistor of the cell's own level.

    The AZ switches hold preamp 2's inputs at VCM during az1 and the latch's inputs during az2. A
    transmission gate holds XC at VCM while CONV is low. The reference is two tail-sized devices in
    series, so that IBIAS is about half of one tail device's current, and IBIAS is pulled to VSS while
    none of AZ1, AZ2 and CONV is high.
    """
    parts = [
        ("MAZ1P", "nfet", "az_switch", "I2P", "AZ1", "VCM", "VSS"),
        ("MAZ1N", "nfet", "az_switch", "I2N", "AZ1", "VCM", "VSS"),
        ("MAZ2P", "nfet", "az_switch", "LP", "AZ2", "VCM", "VSS"),
        ("MAZ2N", "nfet", "az_switch", "LN", "AZ2", "VCM", "VSS"),
        ("MXCN", "nfet", "xc_n", "XC", "CONVB", "VCM", "VSS"),
        ("MXCP", "pfet", "xc_p", "XC", "CONV", "VCM", "VDD"),
        # bias reference, two tail devices in series
        ("MREFA", "nfet", "reference", "IBIAS", "IBIAS", "STACK", "VSS"),
        ("MREFB", "nfet", "reference", "STACK", "IBIAS", "VSS", "VSS"),
        ("MOFF", "nfet", "gate_off", "IBIAS", "OFF", "VSS", "VSS"),
        # OFF = NOR(AZ1, AZ2, CONV), CONVB = NOT(CONV)
        ("MNOR1", "pfet", "logic_p", "N1", "AZ1", "VDD", "VDD"),
        ("MNOR2", "pfet", "logic_p", "N2", "AZ2", "N1", "VDD"),
        ("MNOR3", "pfet", "logic_p", "OFF", "CONV", "N2", "VDD"),
        ("MNOR4", "nfet", "logic_n", "OFF", "AZ1", "VSS", "VSS"),
        ("MNOR5", "nfet", "logic_n", "OFF", "AZ2", "VSS", "VSS"),
        ("MNOR6", "nfet", "logic_n", "OFF", "CONV", "VSS", "VSS"),
        ("MCONVP", "pfet", "logic_p", "CONVB", "CONV", "VDD", "VDD"),
        ("MCONVN", "nfet", "logic_n", "CONVB", "CONV", "VSS", "VSS"),
    ]
    return cells.sized_parts(parts, sizes, GROUPS, "comparator")


def spice(sizes, az, cell=CELL):
    """LVS subcircuit of the cell's own level, in the form that xschem's lvs_netlist writes."""
    lines = cells.subcircuit(cell, PORTS, devices(sizes)).splitlines()[:-1]
    for name, top, bottom, w, l in capacitors(az):
        lines.append(f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={w:g} L={l:g} m=1")
    for name, subcell, nets in cells_placed():
        lines.append(f"{name} {' '.join(nets)} {subcell}")
    return "\n".join(lines + [".ends", ""])

from dolcap import cells

CELL = "sar_latch"
PORTS = ["INP", "INN", "LATCH", "COMP", "VDD", "VSS"]
MODELS = cells.MODELS
GROUPS = ("input", "tail", "isolation", "hold", "precharge", "release", "cross_n", "cross_p", "tail2", "clock",
          "clock_p", "output", "output_p")

# starting sizes; the sizing changes the input pair and keeps the rest at these unless a check grows them
START = {
    "input": {"w": 2.0, "l": 1.0},
    "tail": {"w": 0.42, "l": 4.0},
    "isolation": {"w": 0.42, "l": 0.5},
    "hold": {"w": 0.42, "l": 0.5},
    "precharge": {"w": 0.42, "l": 0.5},
    "release": {"w": 1.0, "l": 1.0},
    "cross_n": {"w": 0.42, "l": 0.5},
    "cross_p": {"w": 0.84, "l": 1.0},
    "tail2": {"w": 0.42, "l": 1.0},
    "clock": {"w": 0.42, "l": 0.5},
    "clock_p": {"w": 0.84, "l": 0.5},
    "output": {"w": 0.42, "l": 0.5},
    "output_p": {"w": 0.84, "l": 0.5},
}

# devices whose gates carry the clock, so their mismatch shifts no threshold of their own
CLOCKED = ("clock", "clock_p")
# each device of the P side and its image on the Q side; the tails and M9 are shared
MIRROR = {"M1A": "M2A", "M1B": "M2B", "M3": "M4", "M10": "M11", "M5": "M6", "M7": "M8", "M14A": "M15A",
          "M14B": "M15B", "M12": "M13", "MQN": "MON", "MQP": "MOP", "MDL": "MDR", "MCL": "MCR", "MTA": "MTB"}


def devices(sizes):
    """(instance, type, group, drain, gate, source, body, w, l) of every transistor.

    LATCH high fires the latch. Two inverters make LATCHB and LATCHD, so that the holders M10 and
    M11 let go of the input pair's drains (P, Q) before the isolation devices M3 and M4 join them
    to the regenerating nodes (X, Y), and at reset hold them before M3 and M4 open. The input pair
    and the cross-coupled nfets are each a common-centroid quad between dummies.
    """
    parts = [
        # input quad and its tail
        ("MDL", "nfet", "input", "VSS", "VSS", "VSS", "VSS"),
        ("M1A", "nfet", "input", "P", "INP", "TAIL", "VSS"),
        ("M2A", "nfet", "input", "Q", "INN", "TAIL", "VSS"),
        ("M2B", "nfet", "input", "Q", "INN", "TAIL", "VSS"),
        ("M1B", "nfet", "input", "P", "INP", "TAIL", "VSS"),
        ("MDR", "nfet", "input", "VSS", "VSS", "VSS", "VSS"),
        ("MTA", "nfet", "tail", "TAIL", "LATCHD", "VSS", "VSS"),
        ("MTB", "nfet", "tail", "TAIL", "LATCHD", "VSS", "VSS"),
        # isolation and holding of the input pair's drains
        ("M3", "nfet", "isolation", "X", "LATCHD", "P", "VSS"),
        ("M4", "nfet", "isolation", "Y", "LATCHD", "Q", "VSS"),
        ("M10", "pfet", "hold", "P", "LATCHD", "VDD", "VDD"),
        ("M11", "pfet", "hold", "Q", "LATCHD", "VDD", "VDD"),
        ("M5", "pfet", "precharge", "X", "LATCHD", "VDD", "VDD"),
        ("M6", "pfet", "precharge", "Y", "LATCHD", "VDD", "VDD"),
        # regeneration: X and Y release DP and DN, the cross-coupled pairs decide
        ("M7", "nfet", "release", "DP", "X", "VSS", "VSS"),
        ("M8", "nfet", "release", "DN", "Y", "VSS", "VSS"),
        ("MCL", "nfet", "cross_n", "VSS", "VSS", "VSS", "VSS"),
        ("M14A", "nfet", "cross_n", "DP", "DN", "VSS", "VSS"),
        ("M15A", "nfet", "cross_n", "DN", "DP", "VSS", "VSS"),
        ("M15B", "nfet", "cross_n", "DN", "DP", "VSS", "VSS"),
        ("M14B", "nfet", "cross_n", "DP", "DN", "VSS", "VSS"),
        ("MCR", "nfet", "cross_n", "VSS", "VSS", "VSS", "VSS"),
        ("M12", "pfet", "cross_p", "DP", "DN", "TOP", "VDD"),
        ("M13", "pfet", "cross_p", "DN", "DP", "TOP", "VDD"),
        ("M9", "pfet", "tail2", "TOP", "LATCHB", "VDD", "VDD"),
        # clock inverters
        ("MBN", "nfet", "clock", "LATCHB", "LATCH", "VSS", "VSS"),
        ("MBP", "pfet", "clock_p", "LATCHB", "LATCH", "VDD", "VDD"),
        ("MDN", "nfet", "clock", "LATCHD", "LATCHB", "VSS", "VSS"),
        ("MDP", "pfet", "clock_p", "LATCHD", "LATCHB", "VDD", "VDD"),
        # static outputs, one on each side so that DP and DN are loaded alike
        ("MON", "nfet", "output", "COMP", "DN", "VSS", "VSS"),
        ("MOP", "pfet", "output_p", "COMP", "DN", "VDD", "VDD"),
        ("MQN", "nfet", "output", "COMPB", "DP", "VSS", "VSS"),
        ("MQP", "pfet", "output_p", "COMPB", "DP", "VDD", "VDD"),
    ]
    return cells.sized_parts(parts, sizes, GROUPS, "latch")


def spice(sizes, cell=CELL):
    """LVS subcircuit of the cell, in the form that xschem's lvs_netlist writes."""
    return cells.subcircuit(cell, PORTS, devices(sizes))

import collections
import pathlib
import re

from dolcap.capdac import Law

MIM = "sky130_fd_pr__cap_mim_m3_1"
# the kit's transistors, which an extraction of sar_core holds beside the capacitors; they are counted and
# left to the benches
TRANSISTORS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


MAIN = ("D11", "D10", "D9", "D8", "D7", "D6")
SUB = ("D5", "D4", "D3", "D2", "D1", "D0")


class ExtractionError(Exception):
    pass


def wiring_capacitors(path):
    """(first net, second net, fF) of every capacitor of a flat extracted netlist, nets in upper case."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ExtractionError(f"{path}: file not found") from None
    found = []
    for number, line in enumerate(lines, start=1):
        if line[:1].upper() != "C":
            continue
        fields = line.split()
        match = re.fullmatch(rf"({NUMBER})([afpnum]?)F?", fields[3], re.I) if len(fields) >= 4 else None
        if not match:
            raise ExtractionError(f"{path}: line {number}: capacitor not read: {line.strip()}")
        found.append((fields[1].upper(), fields[2].upper(), float(match.group(1)) * SCALE[match.group(2).lower()] * 1e15))
    return found


class Extraction:
    """Capacitors of a flat extracted netlist: MIM devices by (top, bottom) and wiring by net pair, every
    net in upper case. The kit's transistors are counted by model and otherwise passed over."""

    def __init__(self, path, law: Law, values=None):
        """values, where given, holds a capacitance in fF for every MIM instance by name (one sample)."""
        self.path = pathlib.Path(path)
        self.mim = collections.defaultdict(float)
        self.devices = collections.Counter()
        self.wiring = collections.defaultdict(float)
        self.instances = []
        self.sizes = {}
        self.ports = []
        self.transistors = collections.Counter()
        try:
            text = self.path.read_text()
        except FileNotFoundError:
            raise ExtractionError(f"{self.path}: file not found") from None
        lines = []
        for number, line in enumerate(text.splitlines(), start=1):
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
        for number, line in lines:
            self.read_line(number, line.strip(), law)
        if not self.ports:
            raise ExtractionError(f"{self.path}: no .subckt line")
        if not self.devices:
            raise ExtractionError(f"{self.path}: no {MIM} device")
        if values is not None:
            self.use_values(values)

    def use_values(self, values):
        self.mim.clear()
        for name, top, bottom, _ in self.instances:
            if name not in values:
                raise ExtractionError(f"{self.path}: no sample value for {name}")
            self.mim[(top, bottom)] += values[name]

    def read_line(self, number, line, law):
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower() in (".ends", ".end"):
            return
        head = fields[0].lower()
        if head == ".subckt":
            self.ports = [port.upper() for port in fields[2:]]
            return
        fields = [fields[0], *(field.upper() for field in fields[1:3]), *fields[3:]]
        if head.startswith("x") and len(fields) >= 6 and fields[5] in TRANSISTORS:
            self.transistors[fields[5]] += 1
        elif head.startswith("x") and len(fields) >= 4 and fields[3] == MIM:
            sizes = dict(re.findall(rf"(\w+)=({NUMBER})", " ".join(fields[4:])))
            if "w" not in sizes or "l" not in sizes:
                raise ExtractionError(f"{self.path}: line {number}: {MIM} without w and l")
            side_w, side_l = float(sizes["w"]) + law.edge_um, float(sizes["l"]) + law.edge_um
            capacitance = law.area_ff_um2 * side_w * side_l
            self.instances.append((fields[0], fields[1], fields[2], capacitance))
            self.sizes[fields[0]] = (float(sizes["w"]), float(sizes["l"]))
            self.mim[(fields[1], fields[2])] += capacitance
            self.devices[(fields[1], fields[2])] += 1
        elif head.startswith("c") and len(fields) >= 4 and re.fullmatch(rf"({NUMBER})([afpnum]?)F?", fields[3], re.I):
            value, unit = re.fullmatch(rf"({NUMBER})([afpnum]?)F?", fields[3], re.I).groups()
            pair = tuple(sorted(fields[1:3]))
            self.wiring[pair] += float(value) * SCALE[unit.lower()] * 1e15
        else:
            raise ExtractionError(f"{self.path}: line {number}: not read: {line[:60]}")

    def on(self, net):
        """Wiring capacitance from net to every other net, by net."""
        return {next(iter(set(pair) - {net})): value for pair, value in self.wiring.items() if net in pair and pair[0] != pair[1]}

    def between(self, first, second):
        return self.wiring.get(tuple(sorted((first, second))), 0.0)

    def capacitance(self, top, bottom):
        """MIM plus wiring between two nets, in fF, and the number of MIM devices."""
        return self.mim[(top, bottom)] + self.between(top, bottom), self.devices[(top, bottom)]


def unit_figures(extraction, main=MAIN, sub=SUB):
    """Extracted unit, bridge and the parasitics of X and Y that the sub-DAC weight depends on."""
    figures = {}
    for name, top, bits in (("main", "X", main), ("sub", "Y", sub)):
        total, count = 0.0, 0
        for bit in bits:
            capacitance, devices = extraction.capacitance(top, bit)
            if not devices:
                raise ExtractionError(f"{extraction.path}: no {MIM} from {top} to {bit}")
            figures[f"unit_{bit}_ff"] = capacitance / devices
            total += capacitance
            count += devices
        figures[f"unit_{name}_ff"] = total / count
    bridge, devices = extraction.capacitance("Y", "X")
    if devices != 1:
        raise ExtractionError(f"{extraction.path}: {devices} bridge devices from Y to X, expected 1")
    figures["bridge_ff"] = bridge
    figures["c_xy_ff"] = extraction.between("X", "Y")
    figures["cp_x_ff"] = stray(extraction, "X", "Y", main)
    figures["cp_y_ff"] = stray(extraction, "Y", "X", sub)
    return figures


def stray(extraction, node, other, own):
    """Wiring from a plate node to VSS and to the other array's bit lines, which a conversion drives."""
    return sum(value for net, value in extraction.on(node).items() if net not in own and net != other)


def parasitics(extraction, main=MAIN, sub=SUB):
    """Each bit's capacitance to its own plate node, the total from X to Y, and what else loads X and Y.

    Cp_X and Cp_Y hold every wiring capacitance from the node to VSS and to bit lines of the other
    array: during a conversion those lines are driven, so for the plate node they are ground, and
    their own small weight at X (tens of aF) is neglected.
    """
    nets = set(extraction.ports) | {net for pair in extraction.mim for net in pair}
    for node in ("X", "Y"):
        if node not in nets:
            raise ExtractionError(f"{extraction.path}: no node {node}")

    bits = {}
    for top, names in (("X", main), ("Y", sub)):
        for bit in names:
            capacitance, devices = extraction.capacitance(top, bit)
            if not devices:
                raise ExtractionError(f"{extraction.path}: no {MIM} from {top} to {bit}")
            bits[bit] = {"capacitance_ff": capacitance, "units": devices}
    bridge, devices = extraction.capacitance("Y", "X")
    if devices != 1:
        raise ExtractionError(f"{extraction.path}: {devices} bridge devices from Y to X, expected 1")
    loads = {node: stray(extraction, node, other, own) for node, other, own in (("X", "Y", main), ("Y", "X", sub))}
    drawn = {}
    for name, top, bottom, _ in extraction.instances:
        key = "bridge" if (top, bottom) == ("Y", "X") else "unit" if (top, bottom) == ("X", main[-1]) else None
        if key:
            w, l = extraction.sizes[name]
            drawn[key] = {"w_um": w, "l_um": l}
    return {
        "drawn": drawn,
        "bits": bits,
        "c_xy_ff": bridge,
        "cp_x_ff": loads["X"],
        "cp_y_ff": loads["Y"],
        "sub_sum_ff": sum(bits[bit]["capacitance_ff"] for bit in sub),
    }

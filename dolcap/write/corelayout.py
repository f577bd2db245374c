import sys
from dataclasses import dataclass
from pathlib import Path

from dolcap import comparatorcell, kit, sizingfile, switches
from dolcap.unitcell import snap
from dolcap.write import comparatorlayout, devices, magic, switchlayout
from dolcap.write.devices import DeviceError, centre

CELL = "sar_core"
PORTS = ["VDD", "VSS", "VREFP", "VREFN", "VCM", "VIN", "IBIAS", "RST", "SAMP", "AZ1", "AZ2", "CONV", "LATCH",
         *switches.CONTROLS, "COMP"]
WIRE = 0.2          # met2 wire of the channel
TRACK = 0.34        # met3 track of the channel
PITCH = 0.7
MARGIN = 1.0        # channel edge to its first and last track
PIN = 0.6           # met3 pin at the end of a track on the cell's edge
STRAP = 0.52        # met4 strap from a DAC sheet to the switches' pin, as wide as a via3's pad
OUTSIDE = 0.75      # the VSS riser of the DAC's ring, west of the cells' edge
SHIELD_OVER = 0.5   # the VSS shield's reach past the main bit lines' buses, north and east
# nets that the channel joins from the switches' bottom edge to the comparator's top edge, top track first
CHANNEL = ("XC", "CONV", "VCM", "VDD", "VSS")
PROBED = ("O1P", "O1N", "O2P", "O2N", "LP", "LN")


@dataclass
class Placed:
    name: str
    cell: str
    origin: tuple       # where the child's reference point lands
    reference: tuple    # the child's reference point, in its own um
    orientation: str    # "" or a getcell orientation


def vertical(plan, x, y0, y1):
    plan.add("m2", (x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2))


def via3(plan, x, y):
    half = magic.VIA3 / 2
    cut = (x - half, y - half, x + half, y + half)
    plan.add("m3", magic.grow(cut, 0.1))
    plan.add("m4", magic.grow(cut, 0.1))
    plan.add("via3", cut)


def strap_column(dac_plan, pin, sheet, step):
    """x of a met4 column from a pin up to a DAC sheet that keeps 0.3 um from every other met4 of the DAC
    and passes over no dummy capacitor below the sheet, searched outward from the pin in steps."""
    others = [(box, 0.3) for layer, box in dac_plan.shapes if layer == "m4" and box != sheet]
    others += [(box, 0.0) for layer, box in dac_plan.shapes if layer == "mimcap"]
    x = snap((pin[0] + pin[1]) / 2)
    for count in range(200):
        for sign in (1, -1):
            at = snap(x + sign * count * step)
            left, right = at - STRAP / 2, at + STRAP / 2
            if not sheet[0] + STRAP <= at <= sheet[2] - STRAP:
                continue
            if all(right + gap <= box[0] or box[2] + gap <= left or box[1] >= sheet[1] for box, gap in others):
                return at
    raise DeviceError(f"{CELL}: no room for a met4 strap from x = {x} um up to the sheet")


def shield(plan, rules, dac_plan, ring_y):
    """A met3 plate on VSS over the main array's bit-line buses, from the DAC's south ring up past the
    highest bus, between the buses' met3 exits and their east end; returns it.

    X's strap and its jog pass within Magic's 8 um side halo of every main bus: unshielded, each line
    gains a few hundredths of a fF at X whatever its weight, and a fF at X is 64/Cu, about 1.6 LSB.
    Under the plate the lines couple to VSS instead. The plate joins the ring's met1 by three via
    stacks. The sub array's buses stay bare: a fF at Y is 1/Cu, and Y's strap crosses them.
    """
    main = {f"D{11 - index}" for index in range(6)}
    buses = [box for bit, layer, box in dac_plan.lines if bit in main and layer == "m2"]
    exits = [box for bit, layer, box in dac_plan.lines if bit in main and layer == "m3"]
    if not buses or not exits:
        raise DeviceError(f"{CELL}: sar_dac's plan holds no bus or exit of the main bit lines")
    spacing = devices.rule(rules, "met3.2")
    west = snap(max(box[2] for box in exits) + spacing + 0.1)
    east = snap(max(box[2] for box in buses) + SHIELD_OVER)
    plate = (west, snap(ring_y - 0.2), east, snap(max(box[3] for box in buses) + SHIELD_OVER))
    plan.add("m3", plate)
    for x in (west + 1.0, (west + east) / 2, east - 1.5):
        x = snap(x)
        devices.via1(plan, rules, x, ring_y)
        devices.via2(plan, rules, x + 0.5, ring_y)
        plan.add("m2", (x - 0.2, ring_y - 0.2, x + 0.7, ring_y + 0.2))
    return plate


def sheet_of(dac_plan, label):
    """The met4 sheet that carries a DAC label."""
    box = label[2]
    point = centre(box)
    for layer, shape in dac_plan.shapes:
        if layer == "m4" and shape[0] <= point[0] <= shape[2] and shape[1] <= point[1] <= shape[3]:
            if shape[3] - shape[1] > 10:
                return shape
    raise DeviceError(f"{CELL}: no met4 sheet under sar_dac's label {label[0]}")


def channel_routes(switch_pins, comparator_pins, west):
    """(net, [x of the switches' pin], [the comparator's pin box, in its own um], edge or None) of every net in
    the channel, in track order from the top: the nets that join the two cells first, then each other port of
    the core, which runs to the nearer side edge."""
    middle = (min(box[0] for box in switch_pins.values()) + max(box[2] for box in switch_pins.values())) / 2
    routes = []
    for net in [*CHANNEL, *(net for net in PORTS if net not in CHANNEL and net not in ("LATCH", "COMP"))]:
        upper = [snap((switch_pins[net][0] + switch_pins[net][2]) / 2)] if net in switch_pins else []
        lower = [comparator_pins[net][1]] if net in comparator_pins else []
        if not upper and not lower:
            raise DeviceError(f"{CELL}: net {net} is on no pin of sar_switches or sar_comparator")
        side = None
        if net in PORTS:
            at = [*upper, *(centre(box)[0] + west for box in lower)]
            side = "west" if net == "VSS" or sum(at) / len(at) < middle else "east"
        routes.append((net, upper, lower, side))
    return routes


def draw(sizing, rules, facts):
    """Every own shape and label of sar_core and its three subcells, in the DAC's um."""
    dac_plan = magic.plan_dac(sizing, facts.rules)
    pins = switchlayout.dac_pins(dac_plan)
    switch_plan = switchlayout.plan_switches(sizing["switches"]["sizes"], pins, rules)
    comparator = comparatorlayout.draw(sizing, {**facts.rules, **rules})
    plan = magic.Plan(CELL, None)

    # the comparator under the switches, mirrored top to bottom so that its pins face theirs
    switch_pins = {name: box for name, layer, box in switch_plan.labels}
    comparator_pins = {name: (layer, box) for name, layer, box in comparator.plan.labels}
    height = comparator.plan.boundary[3]
    west = switch_plan.boundary[0]
    edges = {"west": snap(west - OUTSIDE - 0.5), "east": pins["boundary"][2]}
    routes = channel_routes(switch_pins, comparator_pins, west)
    channel_top = switch_plan.boundary[1]
    channel_bottom = snap(channel_top - 2 * MARGIN - (len(routes) - 1) * PITCH)
    x0 = west
    placed = [Placed("XDAC", "sar_dac", (0.0, 0.0), (0.0, 0.0), ""),
              Placed("XSW", switches.CELL, (0.0, 0.0), (0.0, 0.0), ""),
              Placed("XCOMP", comparatorcell.CELL, (x0, snap(channel_bottom - height)), (0.0, height), "v")]

    def comparator_point(box):
        return snap(x0 + (box[0] + box[2]) / 2), snap(channel_bottom - height + (height - (box[1] + box[3]) / 2))

    def comparator_box(box):
        x, y = comparator_point(box)
        half_w, half_h = (box[2] - box[0]) / 2, (box[3] - box[1]) / 2
        return x - half_w, y - half_h, x + half_w, y + half_h

    # the channel: a track for each net, reached from the switches' pins above and the comparator's below,
    # and for each port of the core run on to the cell's edge, where it is labelled
    for level, (net, upper, lower, side) in enumerate(routes):
        y = snap(channel_top - MARGIN - level * PITCH)
        lower = [comparator_point(box)[0] for box in lower]
        ends = upper + lower
        if net == "VSS":
            # the DAC's ring joins VSS west of the cells, from its south-west corner
            ring_y = snap(pins["boundary"][1] + 0.8)
            riser = snap(west - OUTSIDE)
            plan.add("m1", (riser - 0.2, ring_y - 0.2, west + 1.0, ring_y + 0.2))
            devices.via1(plan, rules, riser, ring_y)
            vertical(plan, riser, ring_y, y)
            ends.append(riser)
        left, right = min(ends) - 0.2, max(ends) + 0.2
        if side:
            left, right = (edges["west"], right) if side == "west" else (left, edges["east"])
            pin = (left, y - TRACK / 2, left + PIN, y + TRACK / 2) if side == "west" else \
                (right - PIN, y - TRACK / 2, right, y + TRACK / 2)
            plan.labels.append((net, "m3", pin))
        plan.add("m3", (left, y - TRACK / 2, right, y + TRACK / 2))
        for x in ends:
            devices.via2(plan, rules, x, y)
        for x in upper:
            vertical(plan, x, channel_top, y)
        for x in lower:
            vertical(plan, x, y, channel_bottom)

    # X and Y: a met4 strap from each sheet down to the switches' met3 pin, with a via3 on the pin
    labels = {name: (layer, box) for name, layer, box in dac_plan.labels}
    for net in ("X", "Y"):
        sheet = sheet_of(dac_plan, (net, *labels[net]))
        pin = switch_pins[net]
        x_pin = snap((pin[0] + pin[2]) / 2)
        y_pin = snap((pin[1] + pin[3]) / 2 - 0.1)
        via3(plan, x_pin, y_pin)
        column = strap_column(dac_plan, (pin[0], pin[2]), sheet, 0.1)
        jog = snap(pins["boundary"][1] + 0.4)
        plan.add("m4", (x_pin - STRAP / 2, y_pin - 0.26, x_pin + STRAP / 2, jog + STRAP / 2))
        plan.add("m4", (min(x_pin, column) - STRAP / 2, jog - STRAP / 2, max(x_pin, column) + STRAP / 2,
                        jog + STRAP / 2))
        plan.add("m4", (column - STRAP / 2, jog - STRAP / 2, column + STRAP / 2, sheet[1] + 0.6))
        plan.labels.append((net, "m4", (column - STRAP / 2, jog + 1.0, column + STRAP / 2, jog + 1.5)))

    shield(plan, rules, dac_plan, snap(pins["boundary"][1] + 0.8))

    # the preamplifiers' outputs and the latch's inputs, labelled where sar_comparator labels them, so that a
    # bench can probe them when signoff keeps only the top cell's labels
    for net in PROBED:
        layer, box = comparator_pins[net]
        box = comparator_box(box)
        plan.add(layer, box)
        plan.labels.append((net, layer, box))

    # LATCH and COMP leave the comparator on the cell's bottom edge
    for net in ("LATCH", "COMP"):
        layer, box = comparator_pins[net]
        box = comparator_box(box)
        plan.add(layer, box)
        plan.labels.append((net, layer, box))

    bottom = snap(channel_bottom - height)
    plan.boundary = (edges["west"], bottom, edges["east"], pins["boundary"][3])
    devices.paint_order(plan)
    return plan, placed


def script(plan, placed, command):
    ending = [f"gds read {cell}.gds" for cell in dict.fromkeys(entry.cell for entry in placed)]
    ending.append(f"load {plan.cell}")
    for entry in placed:
        x, y = entry.origin
        rx, ry = entry.reference
        orientation = f" {entry.orientation}" if entry.orientation else ""
        ending += [f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um",
                   f"getcell {entry.cell}{orientation} child {rx:.3f}um {ry:.3f}um parent {x:.3f}um {y:.3f}um",
                   f"identify {entry.name}"]
    ending += [f"gds write {plan.cell}", "quit -noprompt"]
    return magic.tcl(plan, command, ending)


def write(folder, sizing, rules, facts, command="python -m dolcap.write.corelayout"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.tcl"
    plan, placed = draw(sizing, rules, facts)
    path.write_text(script(plan, placed, command))
    return path


if __name__ == "__main__":
    sizing = sizingfile.read_sizing(sys.argv[2] if len(sys.argv) > 2 else "designs/sar_core/sizing.json")
    print(write(sys.argv[1] if len(sys.argv) > 1 else ".", sizing, devices.load_rules(), kit.load()))

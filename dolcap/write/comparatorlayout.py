import sys
from dataclasses import dataclass, field
from pathlib import Path

from dolcap import comparatorcell, kit, latch, preamp, sizingfile
from dolcap.unitcell import UnitCell, snap, snap_up
from dolcap.write import devices, latchlayout, magic, preamplayout
from dolcap.write.devices import DeviceError, centre, rule
from dolcap.write.preamplayout import mirrored, vertical

CELL = comparatorcell.CELL
WIRE = 0.2          # met2 wire
TRACK = 0.32        # met1 track
PITCH = 0.7
LANE = 0.6
RAIL = 1.0          # supply rails on met2 down the sides
BAND = 0.4          # met1 supply bands along the subcells' edges
LABEL = 0.2
EDGE = 0.5
STEP = 0.05
APART = 0.5         # between two devices of a row
CLEAR = 0.3         # between a track and a ring or a band
MARGIN = 1.0        # between a block and a cap's bottom plate
LANDING = 1.0       # met3 pad of a top plate's via3 and via2

# the control devices in their rows, west to east; the AZ switches sit beside their capacitors
NFETS = ("MXCN", "MOFF", "MREFA", "MREFB", "MNOR4", "MNOR5", "MNOR6", "MCONVN")
PFETS = ("MXCP", "MNOR1", "MNOR2", "MNOR3", "MCONVP")
# each AZ stage from XFIRST up: the west and east capacitor and switch, and the clock of the switches
STAGES = ((("CAZ1N", "MAZ1N"), ("CAZ1P", "MAZ1P"), "AZ1"), (("CAZ2P", "MAZ2P"), ("CAZ2N", "MAZ2N"), "AZ2"))
# nets that leave the control block at the bottom edge, and those that go on to the rest of the cell
BOTTOM = ("XC", "VCM", "IBIAS", "AZ1", "AZ2", "CONV")
# tracks between the control block and XFIRST from the block up; VSS runs along XFIRST's edge above them
FEED = ("AZ2", "AZ1", "IBIAS", "VCM", "XC")
WEST = ("VCM", "AZ1")
EAST = ("IBIAS", "AZ2", "LATCH")


@dataclass
class Instance:
    name: str
    cell: str
    origin: tuple
    size: tuple
    flipped: bool
    pins: dict


@dataclass
class Layout:
    plan: magic.Plan
    instances: list = field(default_factory=list)
    placed: dict = field(default_factory=dict)      # transistor -> Device
    capacitors: dict = field(default_factory=dict)  # capacitor -> capm box
    terminals: dict = field(default_factory=dict)   # AZ switch -> {terminal: (x, y)} of its met2 wires
    axis: float = 0.0


def check_capacitors(capacitors, rules):
    for name, _, _, w, l in capacitors:
        if abs(w - l) > 1e-9:
            raise DeviceError(f"{CELL}: {name} is {w} x {l} um; the layout draws square AZ capacitors only")
        if w < rules["capm.1"].value - 1e-9 or w > 20.0:
            raise DeviceError(f"{CELL}: {name} side {w} um is outside the {rules['capm.1'].value} to 20 um that "
                              f"the layout draws")
        if abs(w / rules["grid"].value - round(w / rules["grid"].value)) > 1e-6:
            raise DeviceError(f"{CELL}: {name} side {w} um is off the {rules['grid'].value} um manufacturing grid")


def pins_of(plan, width, flipped, dx, dy):
    """Each labelled pin of a subcell plan as (layer, box) in the parent's frame."""
    pins = {}
    for name, layer, box in plan.labels:
        x0, y0, x1, y1 = box
        if flipped:
            x0, x1 = width - x1, width - x0
        pins[name] = (layer, tuple(snap(value) for value in (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    return pins


def wire(plan, x, y0, y1):
    vertical(plan, snap(x), snap(y0), snap(y1))


def track(plan, x0, x1, y, height=TRACK):
    plan.add("m1", (snap(min(x0, x1)), snap(y - height / 2), snap(max(x0, x1)), snap(y + height / 2)))


def stitch(plan, rules, band, rail):
    """Via1s where a met1 band crosses a met2 rail."""
    half = rule(rules, "via.1a") / 2
    x0, x1 = max(band[0], rail[0]), min(band[2], rail[2])
    y0, y1 = max(band[1], rail[1]), min(band[3], rail[3])
    inset = half + 0.06
    pitch = 2 * half + 0.2
    xs = devices.contact_rows(x1 - x0, 2 * half, pitch, 0.06)
    ys = devices.contact_rows(y1 - y0, 2 * half, pitch, 0.06)
    if x1 - x0 < 2 * inset - 1e-9 or y1 - y0 < 2 * inset - 1e-9:
        raise DeviceError(f"{CELL}: a supply band and rail overlap by {x1 - x0:.3f} x {y1 - y0:.3f} um, too little "
                          f"for a via")
    for dx in xs:
        for dy in ys:
            plan.add("via", (snap(x0 + dx), snap(y0 + dy), snap(x0 + dx + 2 * half), snap(y0 + dy + 2 * half)))


def control(rules, parts):
    """The control devices in two rows inside their rings, drawn at the origin.

    Every terminal rises or drops on met2 to a met1 track of its net in the channel on its side of the
    row; nets on more than one channel, or wanted outside, also have a met2 lane at the east end that
    crosses every channel. Returns the plan, the placed devices, the lanes by net, and the rings.
    """
    plan = magic.Plan("control", None)
    licon = rule(rules, "licon.1")
    ring = snap_up(licon + 2 * rule(rules, "licon.5c"))
    clear = max(rule(rules, "li.3"), rule(rules, "met1.2"), rule(rules, "licon.14:nfet"))
    spacing = max(rule(rules, "diff/tap.15b"), clear)
    inner = max(rule(rules, "diff/tap.3"), clear)
    apart = max(rule(rules, "diff/tap.20"), rule(rules, "diff/tap.19") + rule(rules, "diff/tap.11"))
    half = rule(rules, "via.1a") / 2
    reach = half + max(rule(rules, "via.5a"), rule(rules, "met2.5"))

    # rows: nfet gates north, pfet gates south, sources west
    flips = {name: name in PFETS for name in NFETS + PFETS}
    probes = {name: devices.transistor(magic.Plan("probe", None), rules, parts[name][0], parts[name][6],
                                       parts[name][7], flip=flips[name]) for name in NFETS + PFETS}
    origins = {}
    for row in (NFETS, PFETS):
        x = 0.0
        for name in row:
            origins[name] = x
            x = snap(x + probes[name].extent[2] + APART)
    east = max(snap(origins[name] + probes[name].extent[2]) for name in NFETS + PFETS)

    # terminals by channel: (net, x, y of the via at the device)
    def terminals(names, y):
        found = {"gate": [], "stack": []}
        for name in names:
            _, _, drain, gate, source, *_ = parts[name]
            device = probes[name]
            x = origins[name]
            found["gate"].append((gate, snap(x + centre(device.gate)[0]), snap(y + centre(device.gate)[1])))
            for net, stack in ((drain, device.drain), (source, device.source)):
                at = stack[3] - reach if flips[name] else stack[1] + reach
                found["stack"].append((net, snap(x + centre(stack)[0]), snap(y + at)))
        return found

    def nets(found):
        return list(dict.fromkeys(net for net, _, _ in found))

    nrow = terminals(NFETS, 0.0)
    channels = {"nstack": nets(nrow["stack"]), "ngate": nets(nrow["gate"])}
    low = min(probes[name].extent[1] for name in NFETS)
    high = max(probes[name].extent[3] for name in NFETS)
    levels = {("nstack", net): snap(low - clear - TRACK / 2 - index * PITCH)
              for index, net in enumerate(channels["nstack"])}
    levels |= {("ngate", net): snap(high + clear + TRACK / 2 + index * PITCH)
               for index, net in enumerate(channels["ngate"])}

    # lanes at the east end for nets on several channels or wanted outside
    prow_probe = terminals(PFETS, 0.0)
    channels |= {"pgate": nets(prow_probe["gate"]), "pstack": nets(prow_probe["stack"])}
    count = {}
    for names in channels.values():
        for net in names:
            count[net] = count.get(net, 0) + 1
    laned = [net for net in dict.fromkeys(net for names in channels.values() for net in names)
             if net not in ("VDD", "VSS") and (count[net] > 1 or net in BOTTOM or net in FEED)]
    missing = [net for net in (*BOTTOM, *FEED) if net not in laned]
    if missing:
        raise DeviceError(f"{CELL}: no control device has the net {', '.join(dict.fromkeys(missing))}")
    lanes = {net: snap(east + LANE * (index + 1)) for index, net in enumerate(laned)}

    # p-tap ring round the nfets, their channels and the lanes; n-tap ring above it
    pinside = (snap(-spacing), snap(min(levels.values()) - TRACK / 2 - CLEAR),
               snap(max(lanes.values()) + half + CLEAR), snap(max(levels.values()) + TRACK / 2 + CLEAR))
    ninside_bottom = snap(pinside[3] + 2 * ring + apart)
    for index, net in enumerate(channels["pgate"]):
        levels[("pgate", net)] = snap(ninside_bottom + CLEAR + TRACK / 2 + index * PITCH)
    top_gate = max(levels[("pgate", net)] for net in channels["pgate"])
    y_pfet = snap_up(max(top_gate + TRACK / 2 + clear - min(probes[name].extent[1] for name in PFETS),
                         ninside_bottom + inner - min(probes[name].extent[1] for name in PFETS)))
    prow = terminals(PFETS, y_pfet)
    high = y_pfet + max(probes[name].extent[3] for name in PFETS)
    for index, net in enumerate(channels["pstack"]):
        levels[("pstack", net)] = snap(high + clear + TRACK / 2 + index * PITCH)
    ninside = (pinside[0], ninside_bottom, pinside[2],
               snap(max(levels[("pstack", net)] for net in channels["pstack"]) + TRACK / 2 + CLEAR))

    # devices
    placed = {}
    for name in NFETS + PFETS:
        kind, *_, w, l = parts[name]
        placed[name] = devices.transistor(plan, rules, kind, w, l, (origins[name], y_pfet if flips[name] else 0.0),
                                          flip=flips[name])
    psides = devices.guard_ring(plan, rules, pinside, "p")
    nsides = devices.guard_ring(plan, rules, ninside, "n")

    # terminals to their tracks, tracks to the lanes and the supplies to their rings
    crossings = {}
    for channel, found in (("nstack", nrow["stack"]), ("ngate", nrow["gate"]), ("pgate", prow["gate"]),
                           ("pstack", prow["stack"])):
        for net, x, y in found:
            level = levels[(channel, net)]
            devices.via1(plan, rules, x, y)
            wire(plan, x, y, level)
            crossings.setdefault((channel, net), []).append(x)
    for (channel, net), xs in crossings.items():
        level = levels[(channel, net)]
        ends = sorted(set(xs))
        if net in lanes:
            ends.append(lanes[net])
        west_end = min(ends) - half
        if net in ("VSS", "VDD"):
            west_end = (psides if net == "VSS" else nsides)[2][0]
        track(plan, west_end, max(ends) + half, level)
        for x in sorted(set(ends)):
            devices.via1(plan, rules, x, level)
    spans = {}
    for (channel, net), level in levels.items():
        if net in lanes:
            spans.setdefault(net, []).append(level)
    for net, x in lanes.items():
        wire(plan, x, min(spans[net]), max(spans[net]))
    return plan, placed, {net: (x, min(spans[net]), max(spans[net])) for net, x in lanes.items()}, psides, nsides


def switch(rules, parts, name, east):
    """One AZ switch in its p-tap ring, drawn at the origin: gate south, drain towards the axis.

    Returns the plan, the device, and the met2 pin points of gate, source and drain, and of the ring.
    """
    plan = magic.Plan("switch", None)
    kind, *_, w, l = parts[name]
    licon = rule(rules, "licon.1")
    ring = snap_up(licon + 2 * rule(rules, "licon.5c"))
    clear = max(rule(rules, "li.3"), rule(rules, "met1.2"), rule(rules, "licon.14:nfet"))
    spacing = max(rule(rules, "diff/tap.15b"), clear)
    half = rule(rules, "via.1a") / 2
    reach = half + max(rule(rules, "via.5a"), rule(rules, "met2.5"))
    draw_one = mirrored if east else devices.transistor
    device = draw_one(plan, rules, kind, w, l, (0.0, 0.0), flip=True)
    inside = magic.grow(device.extent, spacing)
    sides = devices.guard_ring(plan, rules, inside, "p")
    points = {"gate": centre(device.gate), "drain": (centre(device.drain)[0], snap(device.drain[3] - reach)),
              "source": (centre(device.source)[0], snap(device.source[3] - reach))}
    for x, y in points.values():
        devices.via1(plan, rules, x, y)

    # the ring's tie on its outer north corner
    corner = sides[1]
    x = snap(corner[2] - ring / 2 - half) if east else snap(corner[0] + ring / 2 + half)
    points["ring"] = (x, centre(corner)[1])
    devices.via1(plan, rules, *points["ring"])
    return plan, device, points, magic.bbox(box for _, box in plan.shapes)


def paste(plan, piece, dx, dy):
    for layer, box in piece.shapes:
        plan.add(layer, magic.shift(box, dx, dy))


def draw(sizing, rules):
    """Every shape, label and subcell instance of sar_comparator, in um, the lower-left corner at the origin."""
    sizes = sizing["comparator"]["sizes"]
    parts = {name: tuple(rest) for name, *rest in comparatorcell.devices(sizes)}
    latchlayout.check_sizes(parts, rules, CELL)
    capacitors = comparatorcell.capacitors(sizing["preamp"]["az"])
    check_capacitors(capacitors, rules)
    by_cap = {name: (top, bottom, w) for name, top, bottom, w, _ in capacitors}
    drawn = set(NFETS + PFETS) | {name for stage in STAGES for side in stage[:2] for name in side[1:]}
    if drawn != set(parts) or {name for stage in STAGES for side in stage[:2] for name in side[:1]} != set(by_cap):
        raise DeviceError(f"{CELL}: the floorplan does not fit the circuit (devices {', '.join(sorted(parts))})")
    placed_cells = {name: (subcell, nets) for name, subcell, nets in comparatorcell.cells_placed()}

    half = rule(rules, "via.1a") / 2
    unit = UnitCell.from_rules(capacitors[0][3], rules)
    via2_half = rule(rules, "via2.1a") / 2
    via3 = magic.VIA3
    layout = Layout(magic.Plan(CELL, None))
    plan = layout.plan

    # subcells
    preamp_plan, _, preamp_axis = preamplayout.draw(sizing["preamp"]["sizes"], rules)
    latch_plan, _, latch_axis = latchlayout.draw(sizing["latch"]["sizes"], rules)
    preamp_size = preamp_plan.boundary[2:]
    latch_size = latch_plan.boundary[2:]
    if abs(2 * preamp_axis - preamp_size[0]) > 1e-6:
        raise DeviceError(f"{CELL}: {preamp.CELL}'s axis is off its middle, so the flipped XSECOND would not line up")

    # columns: vdd rail and west lanes, the preamplifiers, east lanes and vss rail
    vdd_rail = (EDGE, snap(EDGE + RAIL))
    west_lanes = {net: snap(vdd_rail[1] + LANE * (index + 1)) for index, net in enumerate(WEST)}
    left = snap(max(west_lanes.values()) + LANE + EDGE)
    axis = snap(left + preamp_axis)
    right = snap(left + preamp_size[0])
    east_lanes = {net: snap(right + LANE * (index + 1)) for index, net in enumerate(EAST)}
    vss_rail = (snap(max(east_lanes.values()) + LANE), snap(max(east_lanes.values()) + LANE + RAIL))
    width = snap(vss_rail[1] + EDGE)
    layout.axis = axis

    # control block at the bottom between the rails, moved off the middle until no lane of it lies under a
    # riser to XFIRST's pins
    block, block_placed, block_lanes, psides, nsides = control(rules, parts)
    extent = magic.bbox(box for _, box in block.shapes)
    pins_first = pins_of(preamp_plan, preamp_size[0], False, left, 0.0)
    pin_xs = [centre(pins_first[port][1])[0] for port in ("INP", "INN", "BIAS")]
    low, high = snap(vdd_rail[1] + LANE - extent[0]), snap(vss_rail[0] - LANE - extent[2])
    middle = snap(axis - (extent[0] + extent[2]) / 2)
    candidates = sorted((snap(low + step * STEP) for step in range(int((high - low) / STEP) + 1)),
                        key=lambda x: (abs(x - middle), x))
    clear = [dx for dx in candidates
             if all(abs(x + dx - pin) >= LANE - 1e-9 for x, _, _ in block_lanes.values() for pin in pin_xs)]
    if not clear:
        raise DeviceError(f"{CELL}: the control block is {extent[2] - extent[0]:.2f} um wide and finds no place "
                          f"between the supply rails where its lanes clear XFIRST's pins")
    dx = clear[0]
    dy = snap(EDGE - extent[1])
    paste(plan, block, dx, dy)
    for name, device in block_placed.items():
        layout.placed[name] = preamplayout.moved(device, dx, dy)
    lanes = {net: (snap(x + dx), snap(low + dy), snap(high + dy)) for net, (x, low, high) in block_lanes.items()}
    psides = [magic.shift(box, dx, dy) for box in psides]
    nsides = [magic.shift(box, dx, dy) for box in nsides]

    # feed tracks to XFIRST, the vss band along its bottom edge
    base = snap_up(extent[3] + dy + CLEAR + TRACK / 2)
    feed = {net: snap(base + index * PITCH) for index, net in enumerate(FEED)}
    y_first = snap_up(max(feed.values()) + TRACK / 2 + CLEAR + BAND - 0.1)
    layout.instances.append(Instance("XFIRST", preamp.CELL, (left, y_first), preamp_size, False,
                                     pins_of(preamp_plan, preamp_size[0], False, left, y_first)))
    first = layout.instances[-1].pins
    named = dict(zip(preamp.PORTS, placed_cells["XFIRST"][1]))
    risers = {named[port]: centre(first[port][1])[0] for port in ("INP", "INN", "BIAS")}
    for net, y in feed.items():
        xs = [lanes[net][0]] if net in lanes else []
        xs += [risers[net]] if net in risers else []
        xs += [west_lanes[net]] if net in west_lanes else []
        xs += [east_lanes[net]] if net in east_lanes else []
        track(plan, min(xs) - half, max(xs) + half, y)
        for x in xs:
            devices.via1(plan, rules, x, y)
        if net in risers:
            wire(plan, risers[net], y, y_first + 0.1)
    bands = {"VSS": [], "VDD": []}
    bands["VSS"].append((first["VSS"][1][0], snap(y_first - BAND + 0.1), vss_rail[1], snap(y_first + 0.1)))

    # control lanes down to the bottom edge and up to the feed tracks
    for net, (x, low, high) in lanes.items():
        if net in BOTTOM:
            wire(plan, x, WIRE / 2, high)
        if net in feed:
            wire(plan, x, low, feed[net])
    bands["VSS"].append((psides[3][0], psides[3][1], vss_rail[1], snap(psides[3][1] + BAND)))
    bands["VDD"].append((vdd_rail[0], nsides[2][1], nsides[2][2], snap(nsides[2][1] + BAND)))

    # the two AZ stages above XFIRST and XSECOND
    bottom_edge = y_first + preamp_size[1]
    below = layout.instances[-1]
    clock_ends = {}
    for index, ((west_cap, west_switch), (east_cap, east_switch), clock) in enumerate(STAGES):
        y0 = bottom_edge
        bands["VDD"].append((vdd_rail[0], snap(y0 - 0.1), right, snap(y0 - 0.1 + BAND)))
        y_clock = snap(y0 - 0.1 + BAND + CLEAR + TRACK / 2)
        y_spare = snap(y_clock + PITCH)
        capm_bottom = snap(y_spare + TRACK / 2 + CLEAR + unit.tab)
        side = unit.w
        capm_top = snap(capm_bottom + side)
        y_landing = snap(capm_top + rules["magic:capm.11"].value)

        # switches beside the plates, mirrored, each moved outward until none of its met2 wires lies under
        # the bias or clock riser of the cell above
        if index == 0:
            riser_pins = pins_of(preamp_plan, preamp_size[0], True, left, 0.0)["BIAS"]
        else:
            riser_pins = pins_of(latch_plan, latch_size[0], False, snap(axis - latch_axis), 0.0)["LATCH"]
        riser_x = centre(riser_pins[1])[0]
        pieces = {name: (east, *switch(rules, parts, name, east)) for name, east in ((west_switch, False),
                                                                                     (east_switch, True))}

        def offset(east, box, gap):
            return snap(axis + gap - box[0]) if east else snap(axis - gap - box[2])

        # both switches of a stage keep one gap, so that they stay mirrored
        gap = snap(unit.plate_gap / 2 + unit.surround + side + unit.surround + MARGIN)
        while not all(abs(x + offset(east, box, gap) - riser_x) >= LANE - 1e-9
                      for east, _, _, points, box in pieces.values() for x, _ in points.values()):
            gap = snap(gap + STEP)
        switches = {}
        for name, (east, piece, device, points, box) in pieces.items():
            sx = offset(east, box, gap)
            sy = snap(y_spare + TRACK / 2 + CLEAR - box[1])
            paste(plan, piece, sx, sy)
            layout.placed[name] = preamplayout.moved(device, sx, sy)
            switches[name] = ({key: (snap(x + sx), snap(y + sy)) for key, (x, y) in points.items()},
                              magic.shift(box, sx, sy))
            layout.terminals[name] = switches[name][0]
        top_of_switches = max(box[3] for _, box in switches.values())

        # tracks above: vcm, the latch clock where the stage has one, the vss band along the next cell
        y_vcm = snap(max(y_landing + LANDING, top_of_switches) + CLEAR + TRACK / 2)
        y_latch = snap(y_vcm + PITCH)
        y1 = snap(y_latch + TRACK / 2 + CLEAR + BAND - 0.1)

        above_name = "XSECOND" if index == 0 else "XLATCH"
        if index == 0:
            origin = (left, y1)
            above = Instance(above_name, preamp.CELL, origin, preamp_size, True,
                             pins_of(preamp_plan, preamp_size[0], True, left, y1))
            ports = preamp.PORTS
        else:
            origin = (snap(axis - latch_axis), y1)
            above = Instance(above_name, latch.CELL, origin, latch_size, False,
                             pins_of(latch_plan, latch_size[0], False, origin[0], y1))
            ports = latch.PORTS
        layout.instances.append(above)
        upper = dict(zip(ports, placed_cells[above_name][1]))
        lower = dict(zip(preamp.PORTS, placed_cells[below.name][1]))
        bands["VSS"].append((left, snap(y1 - BAND + 0.1), vss_rail[1], snap(y1 + 0.1)))

        # capacitors: bottom plates from the outputs below, top plates to the inputs above
        for (cap, name), east in (((west_cap, west_switch), False), ((east_cap, east_switch), True)):
            top, bottom, _ = by_cap[cap]
            x0 = snap(axis + unit.plate_gap / 2 + unit.surround) if east else \
                snap(axis - unit.plate_gap / 2 - unit.surround - side)
            capm = (x0, capm_bottom, snap(x0 + side), capm_top)
            layout.capacitors[cap] = capm
            site = magic.Site("az", "unit", capm, top, bottom, side="south")
            plan.add("m3", magic.site_plate(unit, site))
            plan.add("mimcap", capm)
            plan.add("mimcc", magic.grow(capm, -magic.MIMCC_INSET))
            plan.add("m4", capm)

            # bottom plate: the output rises and steps outward onto a via2 in the plate's tab
            output = [port for port, net in lower.items() if net == bottom]
            if len(output) != 1:
                raise DeviceError(f"{CELL}: {cap}'s bottom plate {bottom} is no output of {below.name}")
            pin_x = centre(below.pins[output[0]][1])[0]
            inward = snap(capm[0] + via2_half + 0.3) if east else snap(capm[2] - via2_half - 0.3)
            if east:
                via_x = snap(max(inward, pin_x + via2_half + 0.2))
            else:
                via_x = snap(min(inward, pin_x - via2_half - 0.2))
            via_y = snap(capm_bottom - unit.via2_gap - via2_half)
            devices.via2(plan, rules, via_x, via_y)
            wire(plan, pin_x, y0 - 0.1, via_y)
            plan.add("m2", (min(pin_x, via_x) - WIRE / 2, via_y - WIRE / 2, max(pin_x, via_x) + WIRE / 2,
                            via_y + WIRE / 2))
            plan.labels.append((bottom, "m2", (snap(pin_x - LABEL / 2), snap(y0 + 0.4), snap(pin_x + LABEL / 2),
                                               snap(y0 + 0.4 + LABEL))))

            # top plate: a met4 strap north to a via3, then via2 and a met2 riser to the input above; the
            # landing keeps magic's capm.11 spacing from the capm, which is far wider than the met3 spacing
            input_port = [port for port, net in upper.items() if net == top]
            if len(input_port) != 1:
                raise DeviceError(f"{CELL}: {cap}'s top plate {top} is no input of {above_name}")
            riser = centre(above.pins[input_port[0]][1])[0]
            if not capm[0] + 0.3 <= riser <= capm[2] - 0.3:
                raise DeviceError(f"{CELL}: {above_name}'s {input_port[0]} at x = {riser} um is not over {cap}")
            pad = (snap(riser - 0.3), y_landing, snap(riser + 0.3), snap(y_landing + LANDING))
            plan.add("m3", pad)
            plan.add("m4", (pad[0], capm_top - 0.1, pad[2], snap(y_landing + 0.5)))
            plan.add("via3", (snap(riser - via3 / 2), snap(y_landing + 0.09), snap(riser + via3 / 2),
                              snap(y_landing + 0.09 + via3)))
            via_y = snap(pad[3] - 0.14 - via2_half)
            devices.via2(plan, rules, riser, via_y)
            wire(plan, riser, via_y, y1 + 0.1)
            plan.labels.append((top, "m2", (snap(riser - LABEL / 2), snap(via_y + 0.4), snap(riser + LABEL / 2),
                                            snap(via_y + 0.4 + LABEL))))

            # the switch: drain over to the landing on met3, source up to vcm, gate down to the clock
            points, _ = switches[name]
            _, _, drain, gate, source, *_ = parts[name]
            if drain != top or gate != clock or source != "VCM":
                raise DeviceError(f"{CELL}: {name} is not a switch from VCM to {top} on {clock}")
            x, y = points["drain"]
            route_y = snap(y_landing + 0.3)
            devices.via2(plan, rules, x, route_y)
            wire(plan, x, y, route_y)
            plan.add("m3", (min(x, riser) - 0.15, route_y - 0.15, max(x, riser) + 0.15, route_y + 0.15))
            x, y = points["source"]
            wire(plan, x, y, y_vcm)
            devices.via1(plan, rules, x, y_vcm)
            x, y = points["gate"]
            wire(plan, x, y, y_clock)
            devices.via1(plan, rules, x, y_clock)
            x, y = points["ring"]
            wire(plan, x, y, y1 - BAND / 2)
            devices.via1(plan, rules, x, snap(y1 - BAND / 2 + 0.05))

        # clock and vcm tracks between the switches and on to their lanes
        gates = [switches[name][0]["gate"][0] for name in (west_switch, east_switch)]
        sources = [switches[name][0]["source"][0] for name in (west_switch, east_switch)]
        lane = west_lanes.get(clock, east_lanes.get(clock))
        track(plan, min(gates + [lane]) - half, max(gates + [lane]) + half, y_clock)
        devices.via1(plan, rules, lane, y_clock)
        clock_ends[clock] = y_clock
        track(plan, west_lanes["VCM"] - half, max(sources) + half, y_vcm)
        devices.via1(plan, rules, west_lanes["VCM"], y_vcm)
        clock_ends.setdefault("VCM", []).append(y_vcm)

        # the bias of XSECOND from the spare track, the latch clock from its track
        if index == 0:
            x = centre(above.pins["BIAS"][1])[0]
            track(plan, x - half, east_lanes["IBIAS"] + half, y_spare)
            for at in (x, east_lanes["IBIAS"]):
                devices.via1(plan, rules, at, y_spare)
            wire(plan, x, y_spare, y1 + 0.1)
            clock_ends["IBIAS"] = y_spare
        else:
            x = centre(above.pins["LATCH"][1])[0]
            track(plan, x - half, east_lanes["LATCH"] + half, y_latch)
            for at in (x, east_lanes["LATCH"]):
                devices.via1(plan, rules, at, y_latch)
            wire(plan, x, y_latch, y1 + 0.1)
            clock_ends["LATCH"] = y_latch
        below = above
        bottom_edge = y1 + above.size[1]

    # over the latch: its vdd band, comp and the latch clock to the top edge
    top = snap(bottom_edge + BAND + EDGE)
    bands["VDD"].append((vdd_rail[0], snap(bottom_edge - 0.1), below.pins["VDD"][1][2], snap(bottom_edge - 0.1 + BAND)))
    comp = centre(below.pins["COMP"][1])[0]
    wire(plan, comp, bottom_edge - 0.1, top - WIRE / 2)
    wire(plan, east_lanes["LATCH"], clock_ends["LATCH"], top - WIRE / 2)

    # side lanes from the feed tracks up
    for net, x in (*west_lanes.items(), *east_lanes.items()):
        if net == "LATCH":
            continue
        ends = clock_ends[net] if isinstance(clock_ends[net], list) else [clock_ends[net]]
        wire(plan, x, feed[net], max(ends))

    # supply rails and bands
    rails = {"VDD": (vdd_rail[0], 0.0, vdd_rail[1], top), "VSS": (vss_rail[0], 0.0, vss_rail[1], top)}
    for net, boxes in bands.items():
        plan.add("m2", rails[net])
        for box in boxes:
            plan.add("m1", box)
            stitch(plan, rules, box, rails[net])

    # pins
    plan.boundary = (0.0, 0.0, width, top)
    for net in comparatorcell.PORTS:
        if net in ("VDD", "VSS"):
            x0, _, x1, _ = rails[net]
            plan.labels.append((net, "m2", (x0, 0.0, x1, LABEL)))
        elif net in BOTTOM:
            x = lanes[net][0]
            plan.labels.append((net, "m2", (snap(x - WIRE / 2), 0.0, snap(x + WIRE / 2), LABEL)))
        else:
            x = comp if net == "COMP" else east_lanes[net]
            plan.labels.append((net, "m2", (snap(x - WIRE / 2), snap(top - LABEL), snap(x + WIRE / 2), top)))
    order = [*comparatorcell.PORTS, *comparatorcell.PROBED]
    plan.labels.sort(key=lambda label: order.index(label[0]))
    devices.paint_order(plan)
    return layout


def script(layout, command):
    """Magic script: the own shapes, then the subcells read from their GDS in the working folder."""
    plan = layout.plan
    ending = [f"gds read {name}.gds" for name in dict.fromkeys(instance.cell for instance in layout.instances)]
    ending.append(f"load {plan.cell}")
    for instance in layout.instances:
        x, y = instance.origin
        reference = f"{instance.size[0]:.3f}um 0" if instance.flipped else "0 0"
        flip = " h" if instance.flipped else ""
        ending += [f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um",
                   f"getcell {instance.cell}{flip} child {reference} parent {x:.3f}um {y:.3f}um",
                   f"identify {instance.name}"]
    ending += [f"gds write {plan.cell}", "quit -noprompt"]
    return magic.tcl(plan, command, ending)


def write(folder, sizing, rules, command="python -m dolcap.write.comparatorlayout"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.tcl"
    path.write_text(script(draw(sizing, rules), command))
    return path


def load_rules():
    """The transistor rules of the writers and the MIM rules of the kit, in one table."""
    return {**kit.load().rules, **devices.load_rules()}


if __name__ == "__main__":
    sizing = sizingfile.read_sizing(sys.argv[2] if len(sys.argv) > 2 else "designs/sar_core/sizing.json")
    print(write(sys.argv[1] if len(sys.argv) > 1 else ".", sizing, load_rules()))

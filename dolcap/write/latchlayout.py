import sys
from dataclasses import replace

from dolcap import latch
from dolcap.unitcell import snap, snap_up
from dolcap.write import devices, magic
from dolcap.write.devices import DeviceError, centre, rule
from dolcap.write.preamplayout import mirrored, moved, to_origin, vertical, write_script

CELL = latch.CELL
HALVES = (("P", "Q"), ("X", "Y"), ("DP", "DN"), ("INP", "INN"), ("COMPB", "COMP"))
SWAP = {west: east for west, east in HALVES} | {east: west for west, east in HALVES}
INNER = ("P", "Q", "X", "Y", "DP", "DN")
WIDTH = (0.42, 5.0)
LENGTH = (0.5, 8.0)
WIRE = 0.2          # met2 wire
TRACK = 0.32        # met1 track, as tall as a via1 pad
PITCH = 0.7
LANE = 0.6          # lanes and vss columns beside the nfet rows
TAB = 0.4
LABEL = 0.2
EDGE = 0.5
STEP = 0.01
SLIDE = 80.0        # how far a device may move off its first place before the writer gives up

# track levels of each channel from south to north; a level of two nets holds the first west of the axis
# each inner net has vss or its own row on both sides, so that no net runs beside its partner or a clock
SOUTH = ("LATCHD", "VSS", "INN", "VSS", "INP", "VSS")
MIDDLE = ("TAIL", "VSS", "P", "VSS", "Q", "VSS")
NORTH = (("X", "Y"), "VSS", "DP", "VSS", "DN", "VSS", ("P", "Q"), "VSS", ("COMPB", "COMP"), "LATCH", "LATCHB",
         "LATCHD")
PAIRS = (("INP", "INN"), ("P", "Q"), ("DP", "DN"))
CLOCKS = ("LATCH", "LATCHB", "LATCHD")
PIN = "LATCH"       # comes in at the bottom edge on the outermost clock lane

# west half of each row from the axis outward; the east twin of each is found through SWAP
INPUT_SIDE = ("MTA",)
CROSS_SIDE = ("MQN", "M7", "M3")
PFET_SIDE = ("M12", "MQP", "M5", "M10")
AXIS = "M9"
# the clock inverters at the east end, outside a vss column that the west end mirrors, beside the lanes
# that take the clocks down to row A
CLOCK_N = ("MBN", "MDN")
CLOCK_P = ("MBP", "MDP")
# west devices drawn drain west, so that a supply stack, not another inner net, faces each inner drain
DRAIN_WEST = {"M12", "MQP", "M5", "M10"}
# pfets whose drain sits over the drain of an nfet of the same net, so that one straight wire joins them;
# M5 and M6 stay off M3 and M4, whose clocked gates would run the height of the channel beside X and Y
OVER = {"MQP": "MQN", "MBP": "MBN", "MDP": "MDN"}
RISERS = ("COMPB", "COMP")


def check_sizes(parts, rules, cell=CELL):
    for name, (kind, group, *_, w, l) in parts.items():
        try:
            devices.check(rules, kind, w, l)
        except DeviceError as error:
            raise DeviceError(f"{cell}: {group} ({name}): {error}") from None
        for what, value, (low, high) in (("w", w, WIDTH), ("l", l, LENGTH)):
            if not low - 1e-9 <= value <= high + 1e-9:
                raise DeviceError(f"{cell}: {group} ({name}): {what} = {value} um is outside the {low} to {high} um "
                                  f"that the layout draws")


def twin(parts, name):
    kind, group, drain, gate, source, body, w, l = parts[name]
    image = (kind, group, SWAP.get(drain, drain), SWAP.get(gate, gate), SWAP.get(source, source), body, w, l)
    matches = [other for other, part in parts.items() if other != name and part == image]
    if len(matches) != 1:
        raise DeviceError(f"{CELL}: {name} has {len(matches)} mirror images on the other half, not one")
    return matches[0]


def arrange(parts):
    """The two quads in their drawn order, and the east twin of every west device."""
    quads = {}
    for group in ("input", "cross_n"):
        names = [name for name, part in parts.items() if part[1] == group]
        nets = [parts[name][2:6] for name in names]
        if (len(names) != 6 or set(nets[0] + nets[-1]) != {"VSS"} or nets[1] != nets[4] or nets[2] != nets[3]
                or nets[1] == nets[2]):
            raise DeviceError(f"{CELL}: the {group} group is not a common-centroid quad between two dummies: "
                              f"{', '.join(names)}")
        quads[group] = names
    twins = {name: twin(parts, name) for name in INPUT_SIDE + CROSS_SIDE + PFET_SIDE if name in parts}
    drawn = {*quads["input"], *quads["cross_n"], *twins, *twins.values(), AXIS, *CLOCK_N, *CLOCK_P}
    if drawn != set(parts):
        missing, unknown = sorted(set(parts) - drawn), sorted(drawn - set(parts))
        raise DeviceError(f"{CELL}: the floorplan does not fit the circuit (not placed: {', '.join(missing) or '-'}; "
                          f"not in the circuit: {', '.join(unknown) or '-'})")
    return quads, twins


def levels_of(names, ys):
    return [(nets if isinstance(nets, tuple) else (nets,), y) for nets, y in zip(names, ys)]


def metal2(wires, rules):
    """Met2 of each wire as (net, box): the wire and a via pad at both ends."""
    half = rule(rules, "via.1a") / 2
    cap = half + rule(rules, "met2.5")
    boxes = []
    for net, x, y0, y1 in wires:
        boxes.append((net, (x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2)))
        for y in (y0, y1):
            boxes.append((net, (x - half, y - cap, x + half, y + cap)))
    return boxes


def clash(boxes, others, space):
    for net, box in boxes:
        for other, against in others:
            if (net != other and box[0] - against[2] < space - 1e-9 and against[0] - box[2] < space - 1e-9
                    and box[1] - against[3] < space - 1e-9 and against[1] - box[3] < space - 1e-9):
                return True
    return False


def draw(sizes, rules):
    """Every shape and label of sar_latch, the placed devices by instance, and the axis."""
    parts = {name: tuple(rest) for name, *rest in latch.devices(sizes)}
    check_sizes(parts, rules)
    quads, twins = arrange(parts)
    plan = magic.Plan(CELL, None)

    licon = rule(rules, "licon.1")
    ring = snap_up(licon + 2 * rule(rules, "licon.5c"))
    clear = max(rule(rules, "li.3"), rule(rules, "met1.2"), rule(rules, "licon.14:nfet"))
    inner = max(rule(rules, "diff/tap.3"), clear)
    spacing = max(rule(rules, "diff/tap.15b"), clear)
    apart = max(rule(rules, "diff/tap.20"), rule(rules, "diff/tap.19") + rule(rules, "diff/tap.11"))
    gap = rule(rules, "diff/tap.15a")
    half = rule(rules, "via.1a") / 2
    reach = half + max(rule(rules, "via.5a"), rule(rules, "met2.5"))
    space = rule(rules, "met2.2")

    # rows: the input quad's row A has its gates south, the cross-coupled row B north, the pfets south
    row_of = {}
    for name in (*INPUT_SIDE, *quads["input"]):
        row_of[name] = "input"
    for name in (*CROSS_SIDE, *quads["cross_n"], *CLOCK_N):
        row_of[name] = "cross"
    for name in (*PFET_SIDE, AXIS, *CLOCK_P):
        row_of[name] = "pfet"
    for name, other in twins.items():
        row_of[other] = row_of[name]
    for name, row in row_of.items():
        if parts[name][0] != ("pfet" if row == "pfet" else "nfet"):
            raise DeviceError(f"{CELL}: {name} is a {parts[name][0]}, but its place is in the {row} row")
    south_gate = {name: row != "cross" for name, row in row_of.items()}
    drain_west = {name: name in DRAIN_WEST for name in parts}
    for name, other in twins.items():
        drain_west[other] = not drain_west[name]

    probes, width = {}, {}
    for name, (kind, *_, w, l) in parts.items():
        probes[name] = devices.transistor(magic.Plan("probe", None), rules, kind, w, l, flip=south_gate[name])
        width[name] = snap(probes[name].channel[0] + probes[name].channel[2])

    def footprint(name, x, y):
        right = width[name]

        def place(box):
            if drain_west[name]:
                box = (right - box[2], box[1], right - box[0], box[3])
            return tuple(snap(value) for value in magic.shift(box, x, y))
        probe = probes[name]
        return replace(probe, channel=place(probe.channel), drain=place(probe.drain), gate=place(probe.gate),
                       source=place(probe.source), well=probe.well and place(probe.well), extent=place(probe.extent))

    def span(names):
        return min(probes[name].extent[1] for name in names), max(probes[name].extent[3] for name in names)

    # track levels and row heights, south to north
    names = {row: [name for name in parts if row_of[name] == row] for row in ("input", "cross", "pfet")}
    low, high = span(names["input"])
    south = [snap(low - clear - TRACK / 2 - level * PITCH) for level in range(len(SOUTH))][::-1]
    base = snap_up(high + clear + TRACK / 2)
    middle = [snap(base + level * PITCH) for level in range(len(MIDDLE))]
    low, high = span(names["cross"])
    y_cross = snap_up(middle[-1] + TRACK / 2 + clear - low)
    base = snap_up(y_cross + high + clear + TRACK / 2)
    north = [snap(base + level * PITCH) for level in range(len(NORTH))]
    ring_south, ring_north = snap(south[0] - PITCH + ring / 2), snap(north[-1] + PITCH - ring / 2)
    nring_bottom = snap(ring_north + ring + apart)
    low, high = span(names["pfet"])
    y_pfet = snap_up(nring_bottom + ring + inner - low)
    strap = snap_up(y_pfet + high + clear + TRACK / 2)
    rows_y = {"input": 0.0, "cross": y_cross, "pfet": y_pfet}
    channels = {"south": levels_of(SOUTH, south), "middle": levels_of(MIDDLE, middle),
                "north": levels_of(NORTH, north)}

    def track(channel, net, y, name):
        found = sorted((abs(level - y), level) for nets, level in channels[channel] if net in nets)
        if not found:
            raise DeviceError(f"{CELL}: {name} needs net {net} in the {channel} channel, which has no track for it")
        return found[0][1]

    below_cross = {net for nets, _ in channels["middle"] for net in nets}
    above_cross = {net for nets, _ in channels["north"] for net in nets}

    def wires(name, device):
        """(net, x, y of the pin's via, y of the track) of each terminal that a met2 wire takes to a track."""
        _, _, drain, gate, source, *_ = parts[name]
        row = row_of[name]
        x, y = centre(device.gate)
        found = []
        if set(parts[name][2:6]) == {"VSS"}:
            if row == "input":
                found.append(("VSS", x, y, track("south", "VSS", y, name)))
            return found
        found.append((gate, x, y, track("south" if row == "input" else "north", gate, y, name)))
        for terminal, net in (("drain", drain), ("source", source)):
            stack = getattr(device, terminal)
            x = centre(stack)[0]
            if row == "input":
                y = snap(stack[3] - reach)
                found.append((net, x, y, track("middle", net, y, name)))
            elif row == "cross" and net in below_cross and (net not in above_cross or terminal == "source"):
                if net != "VSS":
                    y = snap(stack[1] + reach)
                    found.append((net, x, y, track("middle", net, y, name)))
            elif row == "cross":
                y = snap(stack[3] - reach)
                found.append((net, x, y, track("north", net, y, name)))
            elif net not in ("VDD", "TOP"):
                y = snap(stack[1] + reach)
                found.append((net, x, y, track("north", net, y, name)))
        return found

    x_of = {}

    def slide(make, start, outward, against, what):
        """Start moved outward until the wires that make gives for it clear those of other nets in against."""
        for step in range(int(SLIDE / STEP) + 1):
            x = snap(start + outward * step * STEP)
            if not clash(metal2(make(x), rules), against, space):
                return x
        raise DeviceError(f"{CELL}: no place for {what} within {SLIDE} um of its first, where its wires clear the "
                          f"wires of the other rows")

    def settle(name, start, outward, against):
        """The device and its twin placed by slide, the twin mirrored about the axis."""
        y = rows_y[row_of[name]]

        def both(x):
            found = wires(name, footprint(name, x, y))
            if name in twins:
                found += wires(twins[name], footprint(twins[name], snap(-x - width[name]), y))
            return found
        x_of[name] = slide(both, start, outward, against, name)
        if name in twins:
            x_of[twins[name]] = snap(-x_of[name] - width[name])
        return x_of[name]

    def laid(row):
        return [footprint(name, x_of[name], rows_y[row]) for name in names[row] if name in x_of]

    def row_wires(row):
        return [wire for name in names[row] if name in x_of
                for wire in wires(name, footprint(name, x_of[name], rows_y[row]))]

    # row A: the input quad on the axis, the tails outward
    pitch = {group: snap(width[quad[0]] + gap) for group, quad in quads.items()}
    for group, quad in quads.items():
        for index, name in enumerate(quad):
            x_of[name] = snap(-width[name] - gap / 2 + (index - 2) * pitch[group])
    edge = x_of[quads["input"][0]]
    for name in INPUT_SIDE:
        edge = settle(name, snap(edge - gap - width[name]), -1, [])

    # row B: the cross-coupled quad on the axis, the output, release and isolation nfets outward
    below = metal2(row_wires("input"), rules)
    edge = x_of[quads["cross_n"][0]]
    for name in CROSS_SIDE:
        edge = settle(name, snap(edge - gap - width[name]), -1, below)

    # lanes for each pair that both middle and north channels carry, just outside row B at both ends
    def lane_pair(pair, x):
        return [(net, side * x, track("middle", net, 0.0, "a lane"), track("north", net, 0.0, "a lane"))
                for net, side in zip(pair, (-1, 1))]

    lanes, lane_vias = [], []
    start = snap_up(max(max(-device.extent[0], device.extent[2]) for device in laid("cross")) + LANE)
    for pair in [nets for nets, _ in channels["north"] if len(nets) == 2 and nets[0] in below_cross]:
        x = slide(lambda x: lane_pair(pair, x), start, 1, below + metal2(row_wires("cross") + lanes, rules),
                  f"the {' and '.join(pair)} lanes")
        lanes += lane_pair(pair, x)
        start = snap(x + LANE)
    lane_vias += [(net, x, level) for net, x, y0, y1 in lanes for level in (y0, y1)]
    below += metal2(lanes, rules)

    # vss columns at both ends of the core, from the lowest shield south of row A to the highest north of
    # row B, so that the clock devices and lanes beyond the east one couple to both halves alike
    core = max([max(-device.extent[0], device.extent[2]) for device in laid("input") + laid("cross")]
               + [abs(x) + half for _, x, _, _ in lanes])
    column = snap_up(core + LANE)
    vss = [level for channel in channels.values() for nets, level in channel if nets == ("VSS",)]
    columns = [("VSS", side * column, min(vss), max(vss)) for side in (-1, 1)]
    below += metal2(columns, rules)

    # clock nfets and lanes outside the east column
    start = snap(column + LANE)
    for name in CLOCK_N:
        start = snap(settle(name, start, 1, below) + width[name] + gap)
    south_nets = {net for net, _, _, level in row_wires("input") if level in south}
    x = snap_up(max(device.extent[2] for device in laid("input") + laid("cross")) + LANE)
    for net in [net for net in CLOCKS if net in south_nets and net != PIN] + [PIN]:
        ends = [track("north", net, 0.0, "a clock lane")]
        if net in south_nets:
            ends.append(track("south", net, 0.0, "a clock lane"))
        lane_vias += [(net, x, level) for level in ends]
        lanes.append((net, x, south[0] if net == PIN else min(ends), max(ends)))
        x = snap(x + LANE)

    # pfet row: M9 on the axis, each west pfet over its nfet where it can, then the clock pfets
    against = metal2(row_wires("cross") + lanes + columns, rules)
    x_of[AXIS] = snap(-width[AXIS] / 2)
    if clash(metal2(wires(AXIS, footprint(AXIS, x_of[AXIS], y_pfet)), rules), against, space):
        raise DeviceError(f"{CELL}: the wires of {AXIS} on the axis cross those of the cross-coupled quad")

    def target(name):
        partner = footprint(OVER[name], x_of[OVER[name]], y_cross)
        return snap(centre(partner.drain)[0] - centre(footprint(name, 0.0, y_pfet).drain)[0])

    west_edge, east_edge = x_of[AXIS], snap(x_of[AXIS] + width[AXIS])
    for name in PFET_SIDE:
        start = snap(min(west_edge, -east_edge) - gap - width[name])
        if name in OVER:
            start = min(start, target(name))
        settle(name, start, -1, against + metal2(row_wires("pfet"), rules))
        west_edge = x_of[name]
        east_edge = snap(x_of[twins[name]] + width[name])
    for name in CLOCK_P:
        start = snap(east_edge + gap)
        if name in OVER:
            start = max(start, target(name))
        settle(name, start, 1, against + metal2(row_wires("pfet"), rules))
        east_edge = snap(x_of[name] + width[name])

    # devices
    placed = {}
    for name, (kind, *_, w, l) in parts.items():
        origin = (x_of[name], rows_y[row_of[name]])
        draw_one = mirrored if drain_west[name] else devices.transistor
        placed[name] = draw_one(plan, rules, kind, w, l, origin, flip=south_gate[name])
        if placed[name] != footprint(name, *origin):
            raise DeviceError(f"{CELL}: {name} is drawn other than planned")

    # where each net meets its track
    routed = [wire for row in ("input", "cross", "pfet") for wire in row_wires(row)]
    crossings = {}
    for net, x, _, level in routed:
        crossings.setdefault((level, net), []).append(x)
    for net, x, level in lane_vias:
        crossings.setdefault((level, net), []).append(x)
    for net, x, *_ in columns:
        for level in vss:
            crossings.setdefault((level, net), []).append(x)
    quad = quads["input"]
    exits = {parts[quad[1]][3]: snap(-pitch["input"]), parts[quad[2]][3]: snap(pitch["input"])}
    for net, x in exits.items():
        crossings[(track("south", net, 0.0, "an input pin"), net)].append(x)

    # tracks: a pair on one span about the axis, the two nets of a shared level mirrored, the north clocks
    # from one west end
    spans = {key: [min(xs) - half, max(xs) + half] for key, xs in crossings.items() if key[1] != "VSS"}
    split = {level: nets for channel in channels.values() for nets, level in channel if len(nets) == 2}
    for pair in (*PAIRS, ("TAIL",)):
        keys = [key for key in spans if key[1] in pair and key[0] not in split]
        widest = max(max(-spans[key][0], spans[key][1]) for key in keys)
        for key in keys:
            spans[key] = [-widest, widest]
    for level, (west, east) in split.items():
        if (level, west) in spans and (level, east) in spans:
            (low, high), (east_low, east_high) = spans[(level, west)], spans[(level, east)]
            low, high = min(low, -east_high), max(high, -east_low)
            spans[(level, west)], spans[(level, east)] = [low, high], [-high, -low]
    clocks = [key for key in spans if key[1] in CLOCKS and key[0] in north]
    for key in clocks:
        spans[key][0] = min(spans[other][0] for other in clocks)
    spans = {key: (snap(low), snap(high)) for key, (low, high) in spans.items()}
    by_level = {}
    for (level, net), extent in spans.items():
        by_level.setdefault(level, []).append((extent, net))
    for level, extents in by_level.items():
        extents.sort()
        for (first, net), (second, other) in zip(extents, extents[1:]):
            if second[0] - first[1] < rule(rules, "met1.2") - 1e-9:
                raise DeviceError(f"{CELL}: the tracks of {net} and {other} overlap at y = {level} um")

    # p-tap ring round both nfet rows, their tracks and the lanes; n-tap ring round the pfets
    inside = magic.bbox([*(device.extent for device in laid("input") + laid("cross")),
                         *((low, level, high, level) for (level, _), (low, high) in spans.items()),
                         *(box for _, box in metal2(lanes + columns, rules))])
    pinside = (snap(inside[0] - spacing), ring_south, snap(inside[2] + spacing), ring_north)
    prow = magic.bbox(device.extent for device in laid("pfet"))
    ninside = (snap(prow[0] - inner), snap(nring_bottom + ring), snap(prow[2] + inner),
               snap_up(strap + reach + inner))
    psides = devices.guard_ring(plan, rules, pinside, "p")
    nsides = devices.guard_ring(plan, rules, ninside, "n")

    # vss shields out to the ring's sides
    for level in (level for channel in channels.values() for nets, level in channel if nets == ("VSS",)):
        plan.add("m1", (psides[2][0], snap(level - TRACK / 2), psides[3][2], snap(level + TRACK / 2)))

    # dummies tied on one met1 bar over the gate
    for quad in quads.values():
        for name in (quad[0], quad[-1]):
            device = placed[name]
            gate = device.gate
            plan.add("m1", (device.source[0], gate[1], device.drain[2], gate[3]))
            for stack in (device.source, device.drain):
                plan.add("m1", (stack[0], min(gate[1], stack[1]), stack[2], max(gate[3], stack[3])))

    # row B's vss stacks straight down to the top shield of the middle channel on met1
    shield = middle[-1]
    for name in names["cross"]:
        _, _, drain, _, source, *_ = parts[name]
        for net, stack in ((drain, placed[name].drain), (source, placed[name].source)):
            if net == "VSS":
                plan.add("m1", (stack[0], snap(shield - TRACK / 2), stack[2], stack[3]))

    # pfet supplies up to the n-tap ring, the tail node on a met2 strap over the row
    tops = []
    for name in names["pfet"]:
        _, _, drain, _, source, *_ = parts[name]
        for net, stack in ((drain, placed[name].drain), (source, placed[name].source)):
            if net == "VDD":
                plan.add("m1", (stack[0], stack[1], stack[2], nsides[1][3]))
            elif net == "TOP":
                plan.add("m1", (stack[0], stack[1], stack[2], snap(strap + reach)))
                devices.via1(plan, rules, centre(stack)[0], strap)
                tops.append(centre(stack)[0])
    plan.add("m2", (min(tops) - half, strap - reach, max(tops) + half, strap + reach))

    # wires from the pins to the tracks, the lanes, and the tracks
    for net, x, y, level in routed:
        devices.via1(plan, rules, x, y)
        vertical(plan, x, y, level)
    for net, x, y0, y1 in lanes + columns:
        vertical(plan, x, y0, y1)
    for (level, net), xs in crossings.items():
        if net != "VSS":
            low, high = spans[(level, net)]
            plan.add("m1", (low, snap(level - TRACK / 2), high, snap(level + TRACK / 2)))
        pads = []
        for x in sorted(set(xs)):
            # a wire closer than the met2 spacing to the last via lands on its pad, which is stretched to
            # it, because a second via there would break the via spacing
            if pads and x - half - pads[-1][2] < space - 1e-9:
                pads[-1] = (pads[-1][0], pads[-1][1], snap(x + half), pads[-1][3])
                plan.add("m2", pads[-1])
            else:
                pads.append(devices.via1(plan, rules, x, level))

    # the outputs rise to the top edge beside the tail strap
    risers = {}
    for name in names["pfet"]:
        drain = parts[name][2]
        if drain in RISERS:
            risers[drain] = (centre(placed[name].drain)[0], snap(placed[name].drain[1] + reach))
    for net, (x, _) in risers.items():
        if min(tops) - half - space - WIRE / 2 < x < max(tops) + half + space + WIRE / 2:
            raise DeviceError(f"{CELL}: the {net} riser at x = {x} um would cross the strap of TOP")

    # pins on the edges
    plan.boundary = tuple(snap(value) for value in magic.grow(magic.bbox(box for _, box in plan.shapes), EDGE))
    bottom, top = plan.boundary[1], plan.boundary[3]
    for net, (x, y) in risers.items():
        vertical(plan, x, y, top - WIRE / 2)
    plan.labels.append(("COMP", "m2", (risers["COMP"][0] - WIRE / 2, top - LABEL, risers["COMP"][0] + WIRE / 2, top)))
    for net, x in exits.items():
        vertical(plan, x, bottom + WIRE / 2, track("south", net, 0.0, "an input pin"))
        plan.labels.append((net, "m2", (x - WIRE / 2, bottom, x + WIRE / 2, bottom + LABEL)))
    (x, y), = [(x, y0) for net, x, y0, _ in lanes if net == PIN]
    vertical(plan, x, bottom + WIRE / 2, y)
    plan.labels.append((PIN, "m2", (x - WIRE / 2, bottom, x + WIRE / 2, bottom + LABEL)))
    x = psides[0][0]
    plan.add("m1", (x, bottom, x + TAB, psides[0][3]))
    plan.labels.append(("VSS", "m1", (x, bottom, x + TAB, bottom + LABEL)))
    x = nsides[1][0]
    plan.add("m1", (x, nsides[1][1], x + TAB, top))
    plan.labels.append(("VDD", "m1", (x, top - LABEL, x + TAB, top)))

    # inner nets named once each, on the track that spans both halves where there is one, at mirrored places
    for net in INNER:
        level = min((level for level, other in spans if other == net), key=lambda level: level in split)
        low, high = spans[(level, net)]
        if level in split:
            x = snap((low + high) / 2)
        else:
            x = snap((high if net in dict(HALVES).values() else low) / 2)
        plan.labels.append((net, "m1", (x - LABEL / 2, level - LABEL / 2, x + LABEL / 2, level + LABEL / 2)))

    placed, dx = to_origin(plan, placed, [*latch.PORTS, *INNER])
    return plan, placed, snap(dx)


def plan_latch(sizes, rules):
    """Floorplan of sar_latch: every shape and label, in um, the lower-left corner at the origin."""
    return draw(sizes, rules)[0]


def write(folder, sizes, rules, command="python -m dolcap.write.latchlayout"):
    return write_script(folder, CELL, plan_latch(sizes, rules), command)


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else ".", latch.START, devices.load_rules()))

import sys
from dataclasses import replace
from pathlib import Path

from dolcap import preamp
from dolcap.unitcell import snap, snap_up
from dolcap.write import devices, magic
from dolcap.write.devices import DeviceError, centre, rule

CELL = preamp.CELL
OTHER = {"OUTN": "OUTP", "OUTP": "OUTN"}
WIRE = 0.2          # met2 wire
TRACK = 0.32        # met1 track, as tall as a via1 pad
PITCH = 0.7
TAB = 0.4           # met1 supply tab
LABEL = 0.2
EDGE = 0.5
STEP = 0.01         # gaps open in steps that keep the axis on the grid
# track levels below the nfet row (gates) and above it (sources and drains), nearest the row first
# a vss track shields the inner net of each pair from bias or the tail, as the ring shields the outer net
SOUTH = ("BIAS", "VSS", "INP", "INN")
NORTH = ("TAIL", "VSS", "OUTN", "OUTP")
PAIRS = (("INP", "INN"), ("OUTN", "OUTP"))


def mirrored(plan, rules, kind, w, l, origin, flip=False):
    """transistor() reflected east to west, so its drain is west; the origin stays the diffusion's lower-left corner."""
    scratch = magic.Plan("mirror", None)
    device = devices.transistor(scratch, rules, kind, w, l, flip=flip)
    right = snap(device.channel[0] + device.channel[2])

    def reflect(box):
        return (snap(origin[0] + right - box[2]), snap(origin[1] + box[1]),
                snap(origin[0] + right - box[0]), snap(origin[1] + box[3]))

    for layer, box in scratch.shapes:
        plan.add(layer, reflect(box))
    return replace(device, channel=reflect(device.channel), drain=reflect(device.drain), gate=reflect(device.gate),
                   source=reflect(device.source), well=device.well and reflect(device.well),
                   extent=reflect(device.extent))


def moved(device, dx, dy):
    def shift(box):
        return box and tuple(snap(value) for value in magic.shift(box, dx, dy))
    return replace(device, channel=shift(device.channel), drain=shift(device.drain), gate=shift(device.gate),
                   source=shift(device.source), well=shift(device.well), extent=shift(device.extent))


def to_origin(plan, placed, order):
    """Moves the plan and its placed devices so that the lower-left corner sits at the origin, with the
    labels in order and the layers in paint order; returns the moved devices and the shift east."""
    dx, dy = -plan.boundary[0], -plan.boundary[1]
    plan.shapes = [(layer, tuple(snap(value) for value in magic.shift(box, dx, dy))) for layer, box in plan.shapes]
    plan.labels = [(name, layer, tuple(snap(value) for value in magic.shift(box, dx, dy)))
                   for name, layer, box in plan.labels]
    plan.boundary = tuple(snap(value) for value in magic.shift(plan.boundary, dx, dy))
    plan.labels.sort(key=lambda label: list(order).index(label[0]))
    devices.paint_order(plan)
    return {name: moved(device, dx, dy) for name, device in placed.items()}, dx


def write_script(folder, cell, plan, command):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{cell}.tcl"
    script.write_text(magic.tcl(plan, command))
    return script


def vertical(plan, x, y0, y1):
    plan.add("m2", (x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2))


def arrange(parts):
    """The nfet row west to east, and each output's half of the pfet row from its outer end.

    Each half holds the pfets that drain into its output, the diode loads outermost and the
    cross-coupled ones next to the axis, so that the gates which cross over stay short. The two halves
    must mirror each other device by device.
    """
    quad = [name for name, part in parts.items() if part[1] == "input"]
    tails = [name for name, part in parts.items() if part[1] == "tail"]
    dummies = [name for name in quad if set(parts[name][2:6]) == {"VSS"}]
    if len(quad) != 6 or dummies != [quad[0], quad[-1]] or len(tails) != 2:
        raise DeviceError(f"{CELL}: the nfet row needs a quad between two dummies and two tails, "
                          f"not {', '.join(quad + tails)}")
    halves = {}
    for output in OTHER:
        pfets = [name for name, part in parts.items() if part[0] == "pfet" and part[2] == output]
        halves[output] = sorted(pfets, key=lambda name: parts[name][3] != output)
    swapped = {**OTHER, "VDD": "VDD"}
    for west, east in zip(halves["OUTN"], halves["OUTP"]):
        kind, _, drain, gate, source, body, w, l = parts[west]
        if parts[east] != (kind, parts[east][1], swapped[drain], swapped[gate], source, body, w, l):
            raise DeviceError(f"{CELL}: {west} and {east} are not mirror images")
    if len(halves["OUTN"]) != len(halves["OUTP"]) or not halves["OUTN"] or parts[halves["OUTN"][0]][3] != "OUTN":
        raise DeviceError(f"{CELL}: the pfets do not split into two mirrored halves, each with a diode load")
    return [tails[0], *quad, tails[1]], halves


def draw(sizes, rules):
    """Every shape and label of sar_preamp, the placed devices by instance, and the axis."""
    parts = {name: tuple(rest) for name, *rest in preamp.devices(sizes)}
    for name, (kind, group, *_, w, l) in parts.items():
        try:
            devices.check(rules, kind, w, l)
        except DeviceError as error:
            raise DeviceError(f"{CELL}: {group} ({name}): {error}") from None
    row, halves = arrange(parts)
    quad = row[1:-1]
    plan = magic.Plan(CELL, None)

    licon = rule(rules, "licon.1")
    ring = snap_up(licon + 2 * rule(rules, "licon.5c"))
    clear = max(rule(rules, "li.3"), rule(rules, "met1.2"), rule(rules, "licon.14:nfet"))
    inner = max(rule(rules, "diff/tap.3"), clear)
    spacing = max(rule(rules, "diff/tap.15b"), clear)
    apart = max(rule(rules, "diff/tap.20"), rule(rules, "diff/tap.19") + rule(rules, "diff/tap.11"))
    gap = rule(rules, "diff/tap.15a")
    half = rule(rules, "via.1a") / 2
    beside = half + rule(rules, "met2.2") + WIRE / 2
    reach_up = half + max(rule(rules, "via.5a"), rule(rules, "met2.5"))

    probes = {}
    for name, (kind, *_, w, l) in parts.items():
        probes[name] = devices.transistor(magic.Plan("probe", None), rules, kind, w, l, flip=True)
    width = {name: snap(probe.channel[0] + probe.channel[2]) for name, probe in probes.items()}

    def place(name, x, y, flipped):
        kind, *_, w, l = parts[name]
        draw_one = mirrored if flipped else devices.transistor
        return draw_one(plan, rules, kind, w, l, (snap(x), snap(y)), flip=True)

    def terminal_x(name, x, flipped, terminal):
        offset = centre(getattr(probes[name], terminal))[0]
        return snap(x + (width[name] - offset if flipped else offset))

    # nfet row, gates south, the tails outermost with their drains inward
    pitch = snap(width[quad[0]] + gap)
    origins = {row[0]: 0.0}
    for index, name in enumerate(quad):
        origins[name] = snap(width[row[0]] + gap + index * pitch)
    origins[row[-1]] = snap(origins[quad[-1]] + width[quad[-1]] + gap)
    axis = snap((origins[row[-1]] + width[row[-1]]) / 2)
    placed = {name: place(name, origins[name], 0.0, name == row[-1]) for name in row}
    nrow = magic.bbox(placed[name].extent for name in row)

    # pfet row, half outn west of the axis and listed from its outer end
    # the devices alternate so that neighbours share a source or a drain gap. Each output rises over
    # its innermost drain to the drain strap and on to the pin, and the gap at the axis opens until no
    # outn wire passes an outp wire too closely.
    west, east = halves["OUTN"], halves["OUTP"]
    mirror = dict(zip(west, east))
    crossed = [name for name in west if parts[name][3] != "OUTN"][-1:]
    flips = {name: index % 2 == 1 for index, name in enumerate(west)}
    outp_drains = [centre(placed[name].drain)[0] for name in quad if parts[name][2] == "OUTP"]

    def pfet_row(split):
        xs, edge = {}, axis - split / 2
        for name in reversed(west):
            xs[name] = snap(edge - width[name])
            edge = xs[name] - gap
        pin = terminal_x(west[-1], xs[west[-1]], flips[west[-1]], "drain")
        gates = [terminal_x(name, xs[name], flips[name], "gate") for name in crossed]
        return xs, [pin] + [snap(2 * axis - x) for x in gates], [snap(2 * axis - pin)] + gates

    def clash(split):
        _, outn, outp = pfet_row(split)
        return any(abs(x - other) < beside - 1e-9 for x in outn for other in outp_drains + outp)

    split = gap
    while clash(split):
        split = snap(split + STEP)
    pfet_x, outn, outp = pfet_row(split)
    risers = {"OUTN": outn, "OUTP": outp}
    pins = {net: xs[0] for net, xs in risers.items()}
    gates_of = {"OUTN": [mirror[name] for name in crossed], "OUTP": crossed}

    # where each net meets its track
    gates, stacks = {}, {}
    for name in (row[0], *quad[1:-1], row[-1]):
        device = placed[name]
        _, _, drain, gate, source, *_ = parts[name]
        gates.setdefault(gate, []).append(centre(device.gate))
        for net, stack in ((drain, device.drain), (source, device.source)):
            if net in NORTH and net != "VSS":
                stacks.setdefault(net, []).append((centre(stack)[0], snap(stack[3] - reach_up)))
    # bias leaves under the west tail, away from the input wires
    exits = {"INP": snap(axis - pitch), "INN": snap(axis + pitch), "BIAS": centre(placed[row[0]].gate)[0]}
    crossings = {net: [x for x, _ in ends] for net, ends in (*gates.items(), *stacks.items())}
    for net, xs in risers.items():
        crossings[net] += xs
    for net, x in exits.items():
        if x not in crossings[net]:
            crossings[net].append(x)

    # tracks, each pair on one span about the axis
    spans = {net: (min(xs) - half, max(xs) + half) for net, xs in crossings.items()}
    for pair in PAIRS:
        reach = max(abs(x - axis) + half for net in pair for x in crossings[net])
        for net in pair:
            spans[net] = (axis - reach, axis + reach)
    south = [snap(nrow[1] - clear - TRACK / 2 - level * PITCH) for level in range(len(SOUTH))]
    base = snap_up(nrow[3] + clear + TRACK / 2)
    north = [snap(base + level * PITCH) for level in range(len(NORTH))]
    levels = {**dict(zip(SOUTH, south)), **dict(zip(NORTH, north))}
    shields = [south[SOUTH.index("VSS")], north[NORTH.index("VSS")]]
    tracks = {net: (snap(x0), snap(levels[net] - TRACK / 2), snap(x1), snap(levels[net] + TRACK / 2))
              for net, (x0, x1) in spans.items()}

    # p-tap ring one track pitch beyond the outer tracks, n-tap ring above it
    inside = magic.bbox([nrow, *tracks.values()])
    pinside = (snap(inside[0] - spacing), snap(south[-1] - PITCH + ring / 2),
               snap(inside[2] + spacing), snap(north[-1] + PITCH - ring / 2))
    nring_bottom = snap(pinside[3] + ring + apart)
    y_pfet = snap_up(nring_bottom + ring + inner - min(probes[name].extent[1] for name in west))
    for name in west:
        placed[name] = place(name, pfet_x[name], y_pfet, flips[name])
        placed[mirror[name]] = place(mirror[name], 2 * axis - pfet_x[name] - width[name], y_pfet, not flips[name])
    prow = magic.bbox(placed[name].extent for name in west + east)
    strap = snap_up(prow[3] + clear + TRACK / 2)
    ninside = (snap(prow[0] - inner), snap(nring_bottom + ring), snap(prow[2] + inner),
               snap_up(strap + reach_up + inner))
    psides = devices.guard_ring(plan, rules, pinside, "p")
    nsides = devices.guard_ring(plan, rules, ninside, "n")
    rings = {"VSS": psides, "VDD": nsides}

    # vss shields out to the ring's sides
    for shield in shields:
        plan.add("m1", (psides[2][0], snap(shield - TRACK / 2), psides[3][2], snap(shield + TRACK / 2)))

    # dummies tied on one met1 bar under the gate, down to the shield on met2
    for name in (quad[0], quad[-1]):
        device = placed[name]
        gate = device.gate
        plan.add("m1", (device.source[0], gate[1], device.drain[2], gate[3]))
        for stack in (device.source, device.drain):
            plan.add("m1", (stack[0], gate[1], stack[2], stack[3]))
        x, y = centre(gate)
        devices.via1(plan, rules, x, y)
        devices.via1(plan, rules, x, shields[0])
        vertical(plan, x, shields[0], y)

    # gate bars and drain straps of each half
    # the bars pass under source stacks, which a pfet's gate contact clears but an nfet's would not
    under = min(probes[name].channel[1] - probes[name].gate[3] for name in west)
    if under < rule(rules, "met1.2") - 1e-9:
        raise DeviceError(f"{CELL}: a gate bar passes {under:.3f} um under the pfet stacks, below met1.2")
    for net, names in halves.items():
        diodes = [placed[name] for name in names if parts[name][3] == net]
        bar = magic.bbox([device.gate for device in diodes] + [device.drain for device in diodes])
        plan.add("m1", (bar[0], diodes[0].gate[1], bar[2], diodes[0].gate[3]))
        for device in diodes:
            plan.add("m1", (device.drain[0], diodes[0].gate[1], device.drain[2], device.drain[3]))
        crossing = [placed[name].gate for name in names if parts[name][3] != net]
        if crossing:
            plan.add("m1", magic.bbox(crossing))
        drains = [placed[name].drain for name in names]
        for drain in drains:
            plan.add("m1", (drain[0], drain[1], drain[2], strap + reach_up))
            devices.via1(plan, rules, centre(drain)[0], strap)
        xs = [centre(drain)[0] for drain in drains]
        plan.add("m2", (min(xs) - half, strap - reach_up, max(xs) + half, strap + reach_up))

    # facing stacks of one net joined, supplies to their rings
    for names in (row, [*halves["OUTN"], *halves["OUTP"]]):
        ends = []
        for name in sorted(names, key=lambda name: placed[name].channel[0]):
            _, _, drain, _, source, *_ = parts[name]
            ends.append(sorted([(placed[name].source, source), (placed[name].drain, drain)]))
        (first, net), (last, other) = ends[0][0], ends[-1][1]
        if net in rings:
            plan.add("m1", (rings[net][2][0], first[1], first[2], first[3]))
        if other in rings:
            plan.add("m1", (last[0], last[1], rings[other][3][2], last[3]))
        for (_, (left, net)), ((right, other), _) in zip(ends, ends[1:]):
            if net == "VDD" == other:
                plan.add("m1", (left[0], min(left[1], right[1]), right[2], nsides[1][3]))
            elif net == other:
                plan.add("m1", (left[0], max(left[1], right[1]), right[2], min(left[3], right[3])))

    # verticals from the nfet row to the tracks, and the tracks
    for net, ends in (*gates.items(), *stacks.items()):
        for x, y in ends:
            devices.via1(plan, rules, x, y)
            vertical(plan, x, y, levels[net])
    for net, xs in crossings.items():
        plan.add("m1", tracks[net])
        pads = []
        for x in sorted(xs):
            # a wire closer than the met2 spacing to the last via lands on its pad, which is stretched to
            # it, because a second via there would break the via spacing
            if pads and x - half - pads[-1][2] < rule(rules, "met2.2") - 1e-9:
                pads[-1] = (pads[-1][0], pads[-1][1], snap(x + half), pads[-1][3])
                plan.add("m2", pads[-1])
            else:
                pads.append(devices.via1(plan, rules, x, levels[net]))

    # pins on the edges
    plan.boundary = tuple(snap(value) for value in magic.grow(magic.bbox(box for _, box in plan.shapes), EDGE))
    bottom, top = plan.boundary[1], plan.boundary[3]
    for net, xs in risers.items():
        for x, name in zip(xs[1:], gates_of[net]):
            y = centre(placed[name].gate)[1]
            devices.via1(plan, rules, x, y)
            vertical(plan, x, levels[net], y)
        vertical(plan, pins[net], levels[net], top - WIRE / 2)
        plan.labels.append((net, "m2", (pins[net] - WIRE / 2, top - LABEL, pins[net] + WIRE / 2, top)))
    for net, x in exits.items():
        vertical(plan, x, bottom + WIRE / 2, levels[net])
        plan.labels.append((net, "m2", (x - WIRE / 2, bottom, x + WIRE / 2, bottom + LABEL)))
    # supplies at the rings' west corners
    x = psides[0][0]
    plan.add("m1", (x, bottom, x + TAB, psides[0][3]))
    plan.labels.append(("VSS", "m1", (x, bottom, x + TAB, bottom + LABEL)))
    x = nsides[1][0]
    plan.add("m1", (x, nsides[1][1], x + TAB, top))
    plan.labels.append(("VDD", "m1", (x, top - LABEL, x + TAB, top)))

    placed, dx = to_origin(plan, placed, preamp.PORTS)
    return plan, placed, snap(axis + dx)


def plan_preamp(sizes, rules):
    """Floorplan of sar_preamp: every shape and label, in um, the lower-left corner at the origin."""
    return draw(sizes, rules)[0]


def write(folder, sizes, rules, command="python -m dolcap.write.preamplayout"):
    return write_script(folder, CELL, plan_preamp(sizes, rules), command)


if __name__ == "__main__":
    print(write(sys.argv[1] if len(sys.argv) > 1 else ".", preamp.START, devices.load_rules()))

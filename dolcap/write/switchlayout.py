import sys
from dataclasses import dataclass
from pathlib import Path

from dolcap import kit, sizingfile, switches
from dolcap.unitcell import snap, snap_up
from dolcap.write import devices, magic
from dolcap.write.devices import DeviceError, centre, rule

CELL = switches.CELL
WIRE = 0.2          # met2 wire
RAIL = 0.32         # met1 reference rail, as tall as a via1 pad
TRACK = 0.34        # channel track, wide enough for a via2 with its met3 surround
TRACK_PITCH = 0.7
PIN = 0.7           # met3 pin on the top edge, tall enough for a via2 and the met3 area
LABEL = 0.4         # label height on the top edge, as sar_dac labels its bit lines
EDGE = 0.5          # keep-out inside the side edges
BLOCK_GAP = 1.0
CHANNEL_MARGIN = 0.3
TRACK_LAYERS = ("m3", "m1")


@dataclass
class Slot:
    kind: str                       # pair, nfet, pfet or lane
    nfet: str | None = None
    pfet: str | None = None
    net: str | None = None          # a lane's net
    nshape: devices.Device | None = None
    pshape: devices.Device | None = None
    left: float = 0.0
    right: float = 0.0
    offset: float = 0.0             # pfet origin east of the nfet origin
    x: float = 0.0


def dac_pins(plan):
    """x span of every bit-line pin, X and Y of a sar_dac plan, and its boundary.

    The bit lines leave sar_dac on met3 at its bottom edge. X and Y are taken from the sheets' labels.
    """
    bottom = plan.boundary[1]
    pins = {"boundary": tuple(plan.boundary)}
    for name, layer, box in plan.labels:
        if name in switches.BITS:
            if layer != "m3" or abs(box[1] - bottom) > 1e-6:
                raise DeviceError(f"sar_dac: pin {name} is on {layer} at y = {box[1]:g}, "
                                  f"not on m3 at the bottom edge y = {bottom:g}")
            pins[name] = (snap(box[0]), snap(box[2]))
        elif name in ("X", "Y"):
            pins[name] = (snap(box[0]), snap(box[2]))
    missing = [name for name in (*switches.BITS, "X", "Y") if name not in pins]
    if missing:
        raise DeviceError(f"sar_dac: no label for {', '.join(missing)}")
    return pins


def read_dac_pins(sizing, facts):
    return dac_pins(magic.plan_dac(sizing, facts.rules))


def probe(rules, kind, w, l, flip):
    return devices.transistor(magic.Plan("probe", None), rules, kind, w, l, flip=flip)


def middle(pins):
    return (min(pins) + max(pins)) / 2


def build_slots(parts, rules):
    """Named blocks of slots, west to east, each slot measured with its devices at the origin.

    A pair has its pfet above the nfet with the drains lined up. A lone nfet or pfet has its gate south.
    """
    def pair(pfet, nfet):
        return Slot("pair", nfet=nfet, pfet=pfet)

    main = [Slot("lane", net="VREFN"), Slot("lane", net="VREFP")]
    main += [pair(f"MP{bit[1:]}", f"MN{bit[1:]}") for bit in switches.BITS[:6]]
    sub = [pair(f"MP{bit[1:]}", f"MN{bit[1:]}") for bit in switches.BITS[6:]]
    sampling = [Slot("nfet", nfet=name) for name in ("MNS", "MNPX", "MNISO")]
    sampling += [Slot("pfet", pfet=name) for name in ("MPS", "MPPX", "MPISO")]
    inverters = [pair(f"MP{name}", f"MN{name}") for name in switches.COMPLEMENTS.values()]
    inverters += [Slot("lane", net="VDD"), Slot("lane", net="VSS")]
    purge = [Slot("nfet", nfet="MNPY")]

    half = rule(rules, "via.1a") / 2 + rule(rules, "via.5a")
    for block in (main, sub, sampling, inverters, purge):
        for slot in block:
            if slot.kind == "lane":
                slot.left, slot.right = -half, half
                continue
            boxes = []
            if slot.nfet:
                kind, w, l = parts[slot.nfet][0], parts[slot.nfet][6], parts[slot.nfet][7]
                slot.nshape = probe(rules, kind, w, l, flip=slot.kind == "nfet")
                boxes.append(slot.nshape.extent)
            if slot.pfet:
                kind, w, l = parts[slot.pfet][0], parts[slot.pfet][6], parts[slot.pfet][7]
                slot.pshape = probe(rules, kind, w, l, flip=True)
                if slot.nfet:
                    slot.offset = snap(centre(slot.nshape.drain)[0] - centre(slot.pshape.drain)[0])
                boxes.append(magic.shift(slot.pshape.extent, slot.offset, 0))
            slot.left = snap(min(box[0] for box in boxes))
            slot.right = snap(max(box[2] for box in boxes))
    return [("main", main), ("sampling", sampling), ("inverters", inverters), ("sub", sub), ("purge", purge)]


def place(blocks, anchors, low, high, gap):
    """Origins of every slot: each block centred on its anchor, pushed apart, kept within [low, high]."""
    spans = []
    for name, slots in blocks:
        width = 0.0
        for index, slot in enumerate(slots):
            if index:
                width = snap(width + gap)
            slot.x = snap(width - slot.left)
            width = snap(slot.x + slot.right)
        spans.append(width)
    total = sum(spans) + BLOCK_GAP * (len(spans) - 1)
    if total > high - low + 1e-9:
        raise DeviceError(f"{CELL}: one row of devices needs {total:.2f} um, the DAC gives {high - low:.2f} um")

    lefts = []
    for (name, slots), width in zip(blocks, spans):
        left = anchors[name] - width / 2
        if lefts:
            left = max(left, lefts[-1][1] + BLOCK_GAP)
        lefts.append([max(left, low), max(left, low) + width])
    right = high
    for span in reversed(lefts):
        if span[1] > right:
            span[0], span[1] = right - (span[1] - span[0]), right
        right = span[0] - BLOCK_GAP
    for (name, slots), (left, _) in zip(blocks, lefts):
        for slot in slots:
            slot.x = snap(slot.x + snap(left))


def pack(spans, verticals, nearer, spacing, apart):
    """Level and layer of every net's track, level 0 next to the devices.

    nearer[net] lists the nets whose tracks must lie closer to the devices. Two nets share a level, one
    on each layer, only where their verticals stand apart, because both put a met2 via pad there.
    """
    tracks = {}
    level = 0
    while len(tracks) < len(spans):
        ready = sorted((net for net in spans if net not in tracks
                        and all(other in tracks and tracks[other][0] < level for other in nearer.get(net, ()))),
                       key=lambda net: spans[net][0])
        if not ready:
            raise DeviceError(f"{CELL}: no track order for {', '.join(net for net in spans if net not in tracks)}")
        for layer in TRACK_LAYERS:
            end = None
            for net in ready:
                if net in tracks or end is not None and spans[net][0] < end + spacing - 1e-9:
                    continue
                beside = [other for other, (other_level, _) in tracks.items() if other_level == level]
                if any(abs(x - other_x) < apart - 1e-9
                       for other in beside for x in verticals[net] for other_x in verticals[other]):
                    continue
                tracks[net] = (level, layer)
                end = spans[net][1]
        level += 1
    return tracks


def channel_spans(nets, rules):
    """Span of each net's track over its verticals, at least the met3 minimum area long."""
    half = rule(rules, "via2.1a") / 2 + rule(rules, "met3.4")
    shortest = snap_up(rule(rules, "met3.6") / TRACK + 0.005)
    spans = {}
    for net, xs in nets.items():
        x0, x1 = min(xs) - half, max(xs) + half
        if x1 - x0 < shortest:
            x0 = snap((x0 + x1 - shortest) / 2)
            x1 = x0 + shortest
        spans[net] = (snap(x0), snap(x1))
    return spans


def order(devices_at, pins_at, clear):
    """For each net, the nets whose device verticals pass its pin verticals and so need tracks nearer the devices."""
    nearer = {}
    for net, pins in pins_at.items():
        for other, xs in devices_at.items():
            if other != net and any(abs(pin - x) < clear - 1e-9 for pin in pins for x in xs):
                nearer.setdefault(net, []).append(other)
    return nearer


def track_via(plan, rules, layer, x, y):
    """Via from a met2 vertical to a track; returns the met2 pad."""
    if layer == "m3":
        return devices.via2(plan, rules, x, y)[0]
    return devices.via1(plan, rules, x, y)


def vertical(plan, x, y0, y1):
    plan.add("m2", (x - WIRE / 2, min(y0, y1) - WIRE / 2, x + WIRE / 2, max(y0, y1) + WIRE / 2))


def exit_pin(plan, net, x, y):
    """met2 from (x, y) down to the bottom edge, labelled there."""
    plan.add("m2", (x - WIRE / 2, 0.0, x + WIRE / 2, y + WIRE / 2))
    plan.labels.append((net, "m2", (x - WIRE / 2, 0.0, x + WIRE / 2, WIRE)))


@dataclass
class Gaps:
    """Clearances of the floorplan, taken from the rules."""
    ring: float         # width of a tap ring
    clear: float        # li, met1 and contact to gate
    inner: float        # device or rail to the inside of a ring
    apart: float        # n-tap ring to p-tap ring
    rail_gap: float     # ring to a reference rail
    via2_half: float
    crossing: float     # a vertical's clearance from a via2 on another net's track
    beside: float       # two verticals' clearance where their tracks share a level
    margin: float       # side edge to the first slot

    @classmethod
    def from_rules(cls, rules):
        licon = rule(rules, "licon.1")
        ring = snap_up(licon + 2 * rule(rules, "licon.5c"))
        clear = max(rule(rules, "li.3"), rule(rules, "met1.2"), rule(rules, "licon.14:nfet"))
        inner = max(rule(rules, "diff/tap.3"), clear)
        apart = max(rule(rules, "diff/tap.20"), rule(rules, "diff/tap.19") + rule(rules, "diff/tap.11"))
        via2_half = rule(rules, "via2.1a") / 2
        return cls(ring=ring, clear=clear, inner=inner, apart=apart,
                   rail_gap=snap_up(rule(rules, "met1.2") + rule(rules, "via.5a")),
                   via2_half=via2_half,
                   crossing=via2_half + rule(rules, "met2.2") + WIRE / 2,
                   beside=via2_half + rule(rules, "via.1a") / 2 + rule(rules, "met2.2"),
                   margin=EDGE + 2 * ring + apart + inner + rule(rules, "via.1a"))


@dataclass
class Rows:
    """Heights of the rows from the bottom edge, before the cell is moved under the DAC."""
    pinside_bottom: float           # inside of the p-tap ring
    rail_n: tuple[float, float]     # VREFN rail
    y_n: float                      # nfet origins
    nring_bottom: float             # n-tap ring
    y_p: float                      # pfet origins
    plow: float                     # lowest pfet extent from its origin
    ptop: float                     # top of the pfet row
    rail_p: tuple[float, float]     # VREFP rail


def checked_parts(sizes, dac_pins, rules):
    """The devices by name, each checked against the rules, once the DAC pins are all there."""
    parts = {part[0]: part[1:] for part in switches.devices(sizes)}
    for name, (kind, group, *_, w, l) in parts.items():
        try:
            devices.check(rules, kind, w, l)
        except DeviceError as error:
            raise DeviceError(f"{CELL}: {group} ({name}): {error}") from None
    for name in (*switches.BITS, "X", "Y", "boundary"):
        if name not in dac_pins:
            raise DeviceError(f"{CELL}: the DAC pins have no '{name}'")
    return parts


def placed_slots(parts, dac_pins, rules, gaps):
    """Slots west to east, each block under the DAC pins it drives."""
    west, _, east, _ = dac_pins["boundary"]
    blocks = build_slots(parts, rules)
    anchors = {
        "main": middle([x for bit in switches.BITS[:6] for x in dac_pins[bit]]),
        "sampling": middle(dac_pins["X"]),
        "inverters": middle(dac_pins["X"]),
        "sub": middle([x for bit in switches.BITS[6:] for x in dac_pins[bit]]),
        "purge": middle(dac_pins["Y"]),
    }
    place(blocks, anchors, west + gaps.margin, east - gaps.margin, rule(rules, "diff/tap.15a"))
    return [slot for _, block in blocks for slot in block]


def bottom_channel(slots, parts, rules, gaps):
    """Tracks under the rows for the nets that leave them downwards at more than one x.

    Returns each tracked net's level and layer, its span and, for a port, the x of its pin.
    """
    bottom_nets = {}
    for slot in slots:
        if slot.kind == "pair":
            _, group, drain, gate, *_ = parts[slot.nfet]
            bottom_nets.setdefault(gate, []).append(snap(centre(slot.nshape.gate)[0] + slot.x))
            if group != "driver_n":
                bottom_nets.setdefault(drain, []).append(snap(centre(slot.nshape.drain)[0] + slot.x))
        elif slot.kind == "lane":
            bottom_nets.setdefault(slot.net, []).append(slot.x)
        else:
            device = slot.nshape or slot.pshape
            _, _, _, gate, source, *_ = parts[slot.nfet or slot.pfet]
            bottom_nets.setdefault(gate, []).append(snap(centre(device.gate)[0] + slot.x))
            bottom_nets.setdefault(source, []).append(snap(centre(device.source)[0] + slot.x))
    tracked = {net: xs for net, xs in bottom_nets.items() if len(xs) > 1}
    exits = {net: max(xs) for net, xs in tracked.items() if net in switches.PORTS}
    spans = channel_spans(tracked, rules)
    tracks = pack(spans, tracked, order(tracked, {net: [x] for net, x in exits.items()}, gaps.crossing),
                  rule(rules, "met3.2"), gaps.beside)
    return tracks, spans, exits


def rows(slots, levels, rules, gaps):
    """Rows from the p-tap ring up, over a bottom channel of levels tracks."""
    nshapes = [slot.nshape for slot in slots if slot.nfet]
    pshapes = [slot.pshape for slot in slots if slot.pfet]
    pring_bottom = snap_up(CHANNEL_MARGIN + max(levels - 1, 0) * TRACK_PITCH + TRACK + CHANNEL_MARGIN)
    pinside_bottom = snap(pring_bottom + gaps.ring)
    rail_n = (pinside_bottom + gaps.rail_gap, snap(pinside_bottom + gaps.rail_gap + RAIL))
    nlow = min(device.extent[1] for device in nshapes)
    y_n = snap_up(max(rail_n[1] + rule(rules, "met1.2") - nlow, pinside_bottom + gaps.clear - nlow,
                      pinside_bottom + rule(rules, "diff/tap.15b")))
    ntop = y_n + max(device.extent[3] for device in nshapes)
    ndiff_top = y_n + max(device.channel[3] for device in nshapes)
    nring_bottom = snap_up(max(ndiff_top + rule(rules, "diff/tap.9") + rule(rules, "diff/tap.19"),
                               ntop + gaps.clear))
    plow = min(device.extent[1] for device in pshapes)
    y_p = snap(nring_bottom + gaps.ring + gaps.inner - plow)
    ptop = y_p + max(device.extent[3] for device in pshapes)
    rail_p = (snap_up(ptop + rule(rules, "met1.2")), snap_up(ptop + rule(rules, "met1.2") + RAIL))
    return Rows(pinside_bottom, rail_n, y_n, nring_bottom, y_p, plow, ptop, rail_p)


def draw_devices(plan, slots, parts, rules, at):
    placed = {}
    for slot in slots:
        if slot.nfet:
            kind, _, _, _, _, _, w, l = parts[slot.nfet]
            placed[slot.nfet] = devices.transistor(plan, rules, kind, w, l, (slot.x, at.y_n), flip=slot.kind == "nfet")
        if slot.pfet:
            kind, _, _, _, _, _, w, l = parts[slot.pfet]
            placed[slot.pfet] = devices.transistor(plan, rules, kind, w, l, (snap(slot.x + slot.offset), at.y_p),
                                                   flip=True)
    return placed


def draw_rings(plan, slots, placed, lanes, rules, at, gaps):
    """An n-tap ring around the pfet row and the VREFP rail, a p-tap ring around everything.

    Returns the met1 sides of both rings and the p-tap ring's outer edge.
    """
    pad = rule(rules, "via.1a") / 2 + rule(rules, "via.5a")
    prow = magic.bbox([placed[slot.pfet].extent for slot in slots if slot.pfet]
                      + [(lanes["VREFP"] - pad, at.y_p + at.plow, lanes["VREFP"] + pad, at.ptop),
                         (lanes["VDD"] - pad, at.y_p + at.plow, lanes["VDD"] + pad, at.ptop)])
    ninside = (snap(prow[0] - gaps.inner), snap(at.nring_bottom + gaps.ring), snap(prow[2] + gaps.inner),
               snap_up(max(at.rail_p[1] + gaps.rail_gap, at.ptop + gaps.inner)))
    nsides = devices.guard_ring(plan, rules, ninside, "n")
    nouter = magic.grow(ninside, gaps.ring)

    nrow = magic.bbox([placed[slot.nfet].extent for slot in slots if slot.nfet]
                      + [(lanes[net] - pad, at.y_n, lanes[net] + pad, at.y_n) for net in ("VREFN", "VSS")])
    spacing = max(rule(rules, "diff/tap.15b"), gaps.clear)
    pinside = (snap(min(nrow[0] - spacing, nouter[0] - gaps.apart)), at.pinside_bottom,
               snap(max(nrow[2] + spacing, nouter[2] + gaps.apart)), snap(nouter[3] + gaps.apart))
    psides = devices.guard_ring(plan, rules, pinside, "p")
    return nsides, psides, magic.grow(pinside, gaps.ring)


def draw_rails(plan, slots, parts, placed, lanes, rules, at):
    """Reference rails with the driver sources strapped on met1; returns the VREFN and VREFP rails."""
    pad = rule(rules, "via.1a") / 2 + rule(rules, "via.5a")
    drivers = [slot for slot in slots if slot.kind == "pair" and parts[slot.nfet][1] == "driver_n"]
    nrail = (lanes["VREFN"] - pad, at.rail_n[0], max(placed[slot.nfet].source[2] for slot in drivers), at.rail_n[1])
    prail = (lanes["VREFP"] - pad, at.rail_p[0], max(placed[slot.pfet].source[2] for slot in drivers), at.rail_p[1])
    plan.add("m1", nrail)
    plan.add("m1", prail)
    for slot in drivers:
        source = placed[slot.nfet].source
        plan.add("m1", (source[0], nrail[1], source[2], source[3]))
        source = placed[slot.pfet].source
        plan.add("m1", (source[0], source[1], source[2], prail[3]))
    return nrail, prail


def draw_supplies(plan, slots, parts, placed, rules, nsides, psides):
    """Inverter sources through met2 to the rings."""
    for slot in slots:
        if slot.kind == "pair" and parts[slot.nfet][1] != "driver_n":
            x, y = centre(placed[slot.nfet].source)
            devices.via1(plan, rules, x, y)
            ring_y = centre(psides[0])[1]
            devices.via1(plan, rules, x, ring_y)
            vertical(plan, x, ring_y, y)
            x, y = centre(placed[slot.pfet].source)
            devices.via1(plan, rules, x, y)
            ring_y = centre(nsides[1])[1]
            devices.via1(plan, rules, x, ring_y)
            vertical(plan, x, y, ring_y)


def wire_rows(plan, slots, parts, placed, rules):
    """A pair's shared gate jogs between the rows, its drain runs straight; a lone device's pins get vias.

    Returns the ends of the verticals that go down, net -> [(x, upper end)], and up, net -> [(x, lower end)].
    """
    downs = {}
    ups = {}
    for slot in slots:
        if slot.kind == "pair":
            nfet, pfet = placed[slot.nfet], placed[slot.pfet]
            _, group, drain, gate, *_ = parts[slot.nfet]
            gxn, gyn = centre(nfet.gate)
            gxp, gyp = centre(pfet.gate)
            pad = devices.via1(plan, rules, gxn, gyn)
            devices.via1(plan, rules, gxp, gyp)
            # the jog is as tall as the via pad, to leave no notch where the gates nearly line up
            plan.add("m2", (min(gxn, gxp) - WIRE / 2, pad[1], max(gxn, gxp) + WIRE / 2, pad[3]))
            vertical(plan, gxp, gyn, gyp)
            downs.setdefault(gate, []).append((gxn, gyn))
            dxn, dyn = centre(nfet.drain)
            dxp, dyp = centre(pfet.drain)
            devices.via1(plan, rules, dxn, dyn)
            devices.via1(plan, rules, dxp, dyp)
            if group == "driver_n":
                ups.setdefault(drain, []).append((dxn, dyn))
            else:
                vertical(plan, dxn, dyn, dyp)
                downs.setdefault(drain, []).append((dxn, dyp))
        elif slot.kind in ("nfet", "pfet"):
            name = slot.nfet or slot.pfet
            device = placed[name]
            _, _, drain, gate, source, *_ = parts[name]
            for net, box in ((gate, device.gate), (source, device.source)):
                x, y = centre(box)
                devices.via1(plan, rules, x, y)
                downs.setdefault(net, []).append((x, y))
            x, y = centre(device.drain)
            devices.via1(plan, rules, x, y)
            ups.setdefault(drain, []).append((x, y))
    return downs, ups


def draw_bottom(plan, downs, tracks, spans, exits, rules):
    """The bottom channel and the pins on the bottom edge."""
    levels = max((level for level, _ in tracks.values()), default=-1) + 1
    for net, ends in downs.items():
        if net in tracks:
            level, layer = tracks[net]
            y = snap(CHANNEL_MARGIN + (levels - 1 - level) * TRACK_PITCH + TRACK / 2)
            span = spans[net]
            plan.add(layer, (span[0], y - TRACK / 2, span[1], y + TRACK / 2))
            for x, top in ends:
                track_via(plan, rules, layer, x, y)
                vertical(plan, x, y, top)
            if net in exits:
                exit_pin(plan, net, exits[net], y)
        else:
            (x, top), = ends
            exit_pin(plan, net, x, top)


def draw_top(plan, ups, dac_pins, base, rules, gaps):
    """The top channel from base up to the bit-line, X and Y pins; returns the top edge."""
    pins = {net: dac_pins[net] for net in ups}
    pin_x = {net: snap((x0 + x1) / 2) for net, (x0, x1) in pins.items()}
    device_x = {net: [x for x, _ in ends] for net, ends in ups.items()}
    top_verticals = {net: device_x[net] + [pin_x[net]] for net in ups}
    top_spans = channel_spans(top_verticals, rules)
    top_tracks = pack(top_spans, top_verticals,
                      order(device_x, {net: [x] for net, x in pin_x.items()}, gaps.crossing),
                      rule(rules, "met3.2"), gaps.beside)
    top_levels = max(level for level, _ in top_tracks.values()) + 1
    top = snap(base + (top_levels - 1) * TRACK_PITCH + TRACK + rule(rules, "met3.2") + PIN)
    pin_y = snap(top - PIN / 2)
    for net, ends in ups.items():
        level, layer = top_tracks[net]
        y = snap(base + level * TRACK_PITCH + TRACK / 2)
        span = top_spans[net]
        plan.add(layer, (span[0], y - TRACK / 2, span[1], y + TRACK / 2))
        pads = {}
        for x, bottom in ends:
            pads[x] = track_via(plan, rules, layer, x, y)
            vertical(plan, x, bottom, y)
        x = pin_x[net]
        near = min(pads, key=lambda other: abs(other - x))
        if abs(near - x) < 2 * gaps.via2_half + rule(rules, "met2.2") + WIRE:
            # no room for a second via, so the pin's met2 joins the first via's pad over its full height
            pad = pads[near]
            plan.add("m2", (min(x - WIRE / 2, pad[0]), pad[1], max(x + WIRE / 2, pad[2]), pad[3]))
        else:
            track_via(plan, rules, layer, x, y)
        vertical(plan, x, y, pin_y)
        devices.via2(plan, rules, x, pin_y)
        x0, x1 = pins[net]
        plan.add("m3", (x0, top - PIN, x1, top))
        plan.labels.append((net, "m3", (x0, top - LABEL, x1, top)))
    return top


def under_dac(plan, dac_boundary, top):
    """The cell's top edge moved onto the DAC's bottom edge, its sides on the DAC's."""
    west, dac_bottom, east, _ = dac_boundary
    plan.boundary = (west, 0.0, east, top)
    dy = snap(dac_bottom - top)
    plan.shapes = [(layer, tuple(snap(value) for value in magic.shift(box, 0, dy))) for layer, box in plan.shapes]
    plan.labels = [(name, layer, tuple(snap(value) for value in magic.shift(box, 0, dy)))
                   for name, layer, box in plan.labels]
    plan.boundary = tuple(snap(value) for value in magic.shift(plan.boundary, 0, dy))


def plan_switches(sizes, dac_pins, rules):
    """Floorplan of sar_switches under sar_dac: every shape and label, in the DAC's um.

    Drawn from the bottom edge up: the channel of the nets that leave downwards, the nfet row, the
    pfet row in its n-tap ring, the p-tap ring around both, then the channel up to the DAC's pins.
    """
    parts = checked_parts(sizes, dac_pins, rules)
    plan = magic.Plan(CELL, None)
    gaps = Gaps.from_rules(rules)
    slots = placed_slots(parts, dac_pins, rules, gaps)
    lanes = {slot.net: slot.x for slot in slots if slot.kind == "lane"}

    bottom_tracks, bottom_spans, exits = bottom_channel(slots, parts, rules, gaps)
    at = rows(slots, max((level for level, _ in bottom_tracks.values()), default=-1) + 1, rules, gaps)
    placed = draw_devices(plan, slots, parts, rules, at)
    nsides, psides, pouter = draw_rings(plan, slots, placed, lanes, rules, at, gaps)
    nrail, prail = draw_rails(plan, slots, parts, placed, lanes, rules, at)
    draw_supplies(plan, slots, parts, placed, rules, nsides, psides)
    downs, ups = wire_rows(plan, slots, parts, placed, rules)

    # each lane lands on its rail or ring
    landings = {"VREFN": nrail, "VREFP": prail, "VDD": nsides[0], "VSS": psides[0]}
    for net, x in lanes.items():
        y = centre(landings[net])[1]
        devices.via1(plan, rules, x, y)
        downs.setdefault(net, []).append((x, y))

    draw_bottom(plan, downs, bottom_tracks, bottom_spans, exits, rules)
    top = draw_top(plan, ups, dac_pins, snap(pouter[3] + CHANNEL_MARGIN), rules, gaps)
    under_dac(plan, dac_pins["boundary"], top)
    plan.labels.sort(key=lambda label: switches.PORTS.index(label[0]))
    devices.paint_order(plan)
    return plan


def write(folder, sizes, dac_pins, rules, command="python -m dolcap.write.switchlayout"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{CELL}.tcl"
    script.write_text(magic.tcl(plan_switches(sizes, dac_pins, rules), command))
    return script


if __name__ == "__main__":
    sizing = sizingfile.read_sizing("designs/sar_core/sizing.json")
    pins = read_dac_pins(sizing, kit.load())
    print(write(sys.argv[1] if len(sys.argv) > 1 else ".", switches.START, pins, devices.load_rules()))

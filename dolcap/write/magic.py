from dataclasses import dataclass, field

from dolcap.placement import common_centroid
from dolcap.unitcell import UnitCell, snap

TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
STUB_WIDTH = 0.4
STUB_PITCH = 1.0
SLOT = 0.3
STRAP_WIDTH = 0.3
FENCE_WIDTH = 1.0
RING_WIDTH = 0.6

# magic draws a contact as the metal it joins; the cut lies inside
VIA1 = 0.26
VIA2 = 0.28
VIA3 = 0.32
MIMCC_INSET = 0.08
# the main sheet runs past the edge units so they see the fringe that inner units see;
# the sub sheet stops at the cells and the edge skirts run out under it to catch its fringe
SHEET_MARGIN = {"main": 1.0, "sub": 0.0}
SKIRT_MARGIN = {"main": 0.0, "sub": 2.5}
CONTACTS = ("psc", "mcon", "via", "via2", "via3", "mimcc")


@dataclass
class Site:
    grid: str
    kind: str              # unit, dummy or bridge
    capm: tuple
    top: str
    bottom: str
    bit: int | None = None
    column: int | None = None
    row: int | None = None
    side: str | None = None


@dataclass
class Plan:
    cell: str
    unit: UnitCell
    sites: list = field(default_factory=list)
    shapes: list = field(default_factory=list)     # (layer, box)
    labels: list = field(default_factory=list)     # (name, layer, box)
    grids: dict = field(default_factory=dict)      # name -> (columns, rows, origin, centre, sheet, tracks, skirts)
    lines: list = field(default_factory=list)      # (bit, layer, box): the bit lines' buses and exits
    boundary: tuple = (0, 0, 0, 0)

    def add(self, layer, box):
        self.shapes.append((layer, tuple(snap(value) for value in box)))

    def units(self, grid=None):
        return [site for site in self.sites if site.kind == "unit" and grid in (None, site.grid)]

    def dummies(self, grid=None):
        return [site for site in self.sites if site.kind == "dummy" and grid in (None, site.grid)]


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def bbox(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def plan_dac(sizing, rules):
    """Floorplan of sar_dac: every shape, site and label, in um."""
    layout = sizing["layout"]
    unit = UnitCell.from_rules(sizing["unit"]["w_um"], rules)
    columns, rows = layout["columns"], layout["rows"]
    dummy = layout["dummy_um"]
    counts = tuple(sizing["array"]["bits"])
    plan = Plan("sar_dac", unit)
    w, px, py = unit.w, unit.pitch_x, unit.pitch_y
    gap_x, gap_y = px - w, py - w

    main_x = 0.0
    main_bits = [f"D{11 - index}" for index in range(6)]
    sub_bits = [f"D{5 - index}" for index in range(6)]
    east = draw_grid(plan, "main", "X", main_bits, counts, columns, rows, main_x, dummy)

    # fence, landing pad and bridge between the two rings
    fence = (east + gap_x - unit.surround, 0, east + gap_x - unit.surround + FENCE_WIDTH, 0)
    pad_x = fence[2] + 0.5
    bridge_x = pad_x + 0.5 + 2.0
    bridge_w, bridge_l = sizing["bridge"]["w_um"], sizing["bridge"]["l_um"]
    sub_west_dummy = bridge_x + bridge_w + gap_y
    draw_grid(plan, "sub", "Y", sub_bits, counts, columns, rows, sub_west_dummy, dummy)

    gap_centre = 3 * py + w + gap_y / 2
    bridge_y = snap(gap_centre - bridge_l / 2)
    gap_centre = snap(bridge_y + bridge_l / 2)
    bridge = Site("bridge", "bridge", (bridge_x, bridge_y, snap(bridge_x + bridge_w), snap(bridge_y + bridge_l)), "Y", "X")
    plan.sites.append(bridge)
    draw_unit(plan, bridge, track_x=snap(bridge_x + bridge_w / 2), tracked=False)
    x0, y0, x1, y1 = unit.cell
    cell_box = (bridge_x + x0, bridge_y + y0, bridge_x + bridge_w + x1 - w, bridge_y + bridge_l + y1 - w)
    plan.add("m4", cell_box)

    # bridge bottom plate to X, top plate to Y
    half = STRAP_WIDTH / 2
    pad = (pad_x, gap_centre - 0.25, pad_x + 0.5, gap_centre + 0.25)
    plan.add("m3", pad)
    plan.add("m3", (pad[2], gap_centre - half, bridge.capm[0] - unit.surround, gap_centre + half))
    plan.add("via3", grow((pad[0] + 0.25, gap_centre, pad[0] + 0.25, gap_centre), VIA3 / 2))
    plan.add("m4", pad)
    main_sheet = plan.grids["main"][4]
    sub_sheet = plan.grids["sub"][4]
    plan.add("m4", (main_sheet[2], gap_centre - half, pad[0], gap_centre + half))
    plan.add("m4", (cell_box[2], gap_centre - half, sub_sheet[0], gap_centre + half))

    # vss band under both rings, the fence and the bridge, with holes for the skirts
    rings = bbox(grow(site_plate(unit, site), SLOT) for site in plan.dummies())
    bridge_hole = grow(cell_box, 2.0)
    bridge_hole = (bridge_hole[0], bridge_hole[1], cell_box[2] + SLOT / 2, bridge_hole[3])
    holes = [grow(plan.grids[name][6], SLOT / 2) for name in ("main", "sub")] + [bridge_hole]
    for box in subtract(rings, holes):
        plan.add("m2", box)
    plan.add("m2", grow(cell_box, -SLOT / 2))
    fence = (fence[0], rings[1] + 1.0, fence[2], rings[3] - 1.0)
    plan.add("m3", fence)
    y = fence[1] + 0.5
    while y + VIA2 < fence[3] - 0.5:
        plan.add("via2", (fence[0] + 0.36, y, fence[0] + 0.36 + VIA2, y + VIA2))
        y += 2.0

    # buses and exits below the south ring
    bus_top = rings[1] - SLOT - 1.0
    stubs = []
    for name, bits in (("main", main_bits), ("sub", sub_bits)):
        origin = plan.grids[name][2]
        for index, bit in enumerate(bits):
            top = bus_top - index * BUS_PITCH
            bus_box = (0, top - BUS_WIDTH, 0, top)
            tracks = plan.grids[name][5].get(index, [])
            exit_x = origin + 0.5 + index * STUB_PITCH
            xs = [x for x, _ in tracks] + [exit_x, exit_x + STUB_WIDTH]
            bus_box = (min(xs) - 0.3, bus_box[1], max(xs) + 0.3, bus_box[3])
            plan.add("m2", bus_box)
            plan.lines.append((bit, "m2", bus_box))
            for x, track_top in tracks:
                plan.add("m1", (x - TRACK_WIDTH / 2, bus_box[1], x + TRACK_WIDTH / 2, track_top))
                plan.add("via", (x - VIA1 / 2, bus_box[1] + 0.07, x + VIA1 / 2, bus_box[1] + 0.07 + VIA1))
            plan.add("via2", (exit_x + 0.06, bus_box[1] + 0.06, exit_x + 0.06 + VIA2, bus_box[1] + 0.06 + VIA2))
            stubs.append((bit, exit_x, bus_box[3]))

    # guard ring
    inside = grow(bbox([rings] + [shape[1] for shape in plan.shapes]), 1.0)
    outer = grow(inside, RING_WIDTH)
    plan.boundary = grow(outer, 0.5)
    for layer, offset, width in (("psd", 0, RING_WIDTH), ("psc", 0.215, 0.17), ("li", 0.135, 0.33),
                                 ("mcon", 0.215, 0.17), ("m1", 0.1, 0.4)):
        for box in ring_boxes(grow(inside, offset), width):
            plan.add(layer, box)

    # vss band to the ring's north side
    for x in (rings[0] + 2.0, (rings[0] + rings[2]) / 2, rings[2] - 2.6):
        plan.add("m2", (x, rings[3] - 0.5, x + 0.6, inside[3] + 0.5))
        plan.add("via", (x + 0.17, inside[3] + 0.17, x + 0.17 + VIA1, inside[3] + 0.17 + VIA1))

    for bit, x, top in stubs:
        box = (x, plan.boundary[1], x + STUB_WIDTH, top)
        plan.add("m3", box)
        plan.lines.append((bit, "m3", box))
        plan.labels.append((bit, "m3", (x, plan.boundary[1], x + STUB_WIDTH, plan.boundary[1] + 0.4)))

    plan.labels.append(("X", "m4", centre_box(main_sheet)))
    plan.labels.append(("Y", "m4", centre_box(sub_sheet)))
    plan.labels.append(("VSS", "m1", (inside[0] + 0.1, inside[3] + 0.1, inside[0] + 0.5, inside[3] + 0.5)))
    return plan


def subtract(outer, holes):
    """Rectangles that cover outer less the holes, slab by slab."""
    ys = sorted({outer[1], outer[3]} | {y for hole in holes for y in (hole[1], hole[3]) if outer[1] < y < outer[3]})
    pieces = []
    for low, high in zip(ys, ys[1:]):
        cuts = sorted((hole[0], hole[2]) for hole in holes if hole[1] < high and hole[3] > low)
        x = outer[0]
        for left, right in cuts:
            if left > x:
                pieces.append((x, low, left, high))
            x = max(x, right)
        if x < outer[2]:
            pieces.append((x, low, outer[2], high))
    return pieces


def centre_box(box):
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    return (x - 0.5, y - 0.5, x + 0.5, y + 0.5)


def ring_boxes(inside, width):
    """Four sides of the ring between a box and the box grown by width."""
    outer = grow(inside, width)
    return [(outer[0], outer[1], outer[2], inside[1]), (outer[0], inside[3], outer[2], outer[3]),
            (outer[0], inside[1], inside[0], inside[3]), (inside[2], inside[1], outer[2], inside[3])]


def site_plate(unit, site):
    """Met3 bottom plate of a site: the capm with its surround, and the tab on the given side."""
    x0, y0, x1, y1 = site.capm
    s, tab = unit.surround, unit.tab
    side = site.side or "south"
    return (x0 - (tab if side == "west" else s), y0 - (tab if side == "south" else s),
            x1 + (tab if side == "east" else s), y1 + (tab if side == "north" else s))


def draw_unit(plan, site, track_x, tracked=True):
    unit = plan.unit
    x0, y0, x1, y1 = site.capm
    plan.add("m3", site_plate(unit, site))
    plan.add("mimcap", site.capm)
    plan.add("mimcc", grow(site.capm, -MIMCC_INSET))
    plan.add("via2", (track_x - VIA2 / 2, y0 - unit.via2_gap - VIA2, track_x + VIA2 / 2, y0 - unit.via2_gap))
    if tracked:
        plan.add("via", (track_x - VIA1 / 2, y0 - 0.85, track_x + VIA1 / 2, y0 - 0.85 + VIA1))


def draw_dummy(plan, site):
    """Dummy with both plates on VSS, contacted by one small via stack on the side away from the array.

    The top-plate contact is kept small and far from the grid because every VSS shape near a
    sheet adds to the sheet's parasitic, and on Y that parasitic shrinks the sub-DAC.
    """
    unit = plan.unit
    x0, y0, x1, y1 = site.capm
    plan.add("m3", site_plate(unit, site))
    plan.add("mimcap", site.capm)
    gap, inset, half = unit.via2_gap, MIMCC_INSET, VIA3 / 2
    if site.side in ("north", "south"):
        centre = snap((x0 + x1) / 2)
        if site.side == "north":
            contact = (centre - half, y1 - inset - VIA3, centre + half, y1 - inset)
            via3 = (centre - half, y1 + gap, centre + half, y1 + gap + VIA3)
            via2 = (centre + 0.5, y1 + gap, centre + 0.5 + VIA2, y1 + gap + VIA2)
        else:
            contact = (centre - half, y0 + inset, centre + half, y0 + inset + VIA3)
            via3 = (centre - half, y0 - gap - VIA3, centre + half, y0 - gap)
            via2 = (centre + 0.5, y0 - gap - VIA2, centre + 0.5 + VIA2, y0 - gap)
    else:
        centre = snap((y0 + y1) / 2)
        if site.side == "west":
            contact = (x0 + inset, centre - half, x0 + inset + VIA3, centre + half)
            via3 = (x0 - gap - VIA3, centre - half, x0 - gap, centre + half)
            via2 = (x0 - gap - VIA2, centre + 0.5, x0 - gap, centre + 0.5 + VIA2)
        else:
            contact = (x1 - inset - VIA3, centre - half, x1 - inset, centre + half)
            via3 = (x1 + gap, centre - half, x1 + gap + VIA3, centre + half)
            via2 = (x1 + gap, centre + 0.5, x1 + gap + VIA2, centre + 0.5 + VIA2)
    plan.add("mimcc", contact)
    plan.add("via3", via3)
    plan.add("via2", via2)
    plan.add("m4", grow(bbox([contact, via3]), 0.005))


def track_position(x, w, index):
    """Centre of bit index's met1 track under a unit whose capm starts at x, on the kit's grid."""
    return snap(x + w / 2 + (index - 2.5) * TRACK_PITCH)


def draw_grid(plan, name, top, bits, counts, columns, rows, origin_x, dummy):
    """One common-centroid grid whose west dummies start at origin_x; returns the east edge of its ring."""
    unit = plan.unit
    w, px, py = unit.w, unit.pitch_x, unit.pitch_y
    gap_x, gap_y = px - w, py - w
    origin_x = origin_x + dummy + gap_x
    placement = common_centroid(counts, columns, rows)

    tracks = {}
    for row in range(rows):
        for column in range(columns):
            index = placement[row][column]
            x, y = origin_x + column * px, row * py
            site = Site(name, "unit", (x, y, snap(x + w), snap(y + w)), top, bits[index], index, column, row)
            plan.sites.append(site)
            track_x = track_position(x, w, index)
            draw_unit(plan, site, track_x)
            key = (column, index)
            tracks[key] = max(tracks.get(key, -1e9), y - 0.85 + VIA1 + 0.03)

    by_bit = {}
    for (column, index), track_top in sorted(tracks.items()):
        x = track_position(origin_x + column * px, w, index)
        by_bit.setdefault(index, []).append((x, snap(track_top)))

    # dummy ring, contacts on the outer side
    west, east = origin_x - gap_x - dummy, origin_x + (columns - 1) * px + w + gap_x
    south, north = -gap_y - dummy, (rows - 1) * py + w + gap_y
    ring = []
    for column in range(columns):
        x = origin_x + column * px
        ring.append(((x, south, x + w, south + dummy), "south"))
        ring.append(((x, north, x + w, north + dummy), "north"))
    for row in range(rows):
        y = row * py
        ring.append(((west, y, west + dummy, y + w), "west"))
        ring.append(((east, y, east + dummy, y + w), "east"))
    for x in (west, east):
        ring.append(((x, south, x + dummy, south + dummy), "south"))
        ring.append(((x, north, x + dummy, north + dummy), "north"))
    for capm, side in ring:
        site = Site(name, "dummy", capm, "VSS", "VSS", side=side)
        plan.sites.append(site)
        draw_dummy(plan, site)

    # top-plate sheet over every cell of the grid
    cells = bbox(shift(unit.cell, site.capm[0], site.capm[1]) for site in plan.units(name))
    sheet = grow(cells, SHEET_MARGIN[name])
    plan.add("m4", sheet)
    for site in plan.units(name):
        skirt = list(grow(shift(unit.cell, site.capm[0], site.capm[1]), -SLOT / 2))
        margin = SKIRT_MARGIN[name]
        if site.column == 0:
            skirt[0] -= margin
        if site.column == columns - 1:
            skirt[2] += margin
        if site.row == 0:
            skirt[1] -= margin
        if site.row == rows - 1:
            skirt[3] += margin
        plan.add("m2", skirt)
    centre = (origin_x + (columns - 1) * px / 2 + w / 2, (rows - 1) * py / 2 + w / 2)
    plan.grids[name] = (columns, rows, origin_x, centre, sheet, by_bit, grow(cells, SKIRT_MARGIN[name]))
    return east + dummy


def tcl(plan, command, ending=None):
    """Magic script that draws the plan and writes the GDS of the cell into the working folder."""
    lines = [f"# generated by {command}; do not edit", "drc off", "snap internal", f"cellname rename (UNNAMED) {plan.cell}",
             "box 0 0 0 0"]

    # contacts last: metal painted over a contact would replace it
    for contacts in (False, True):
        for layer, box in plan.shapes:
            if (layer in CONTACTS) == contacts:
                lines.append(f"box {coords(box)}")
                lines.append(f"paint {layer}")
    for number, (name, layer, box) in enumerate(plan.labels, start=1):
        lines.append(f"box {coords(box)}")
        lines.append(f"label {name} c {layer}")
        lines.append(f"port make {number}")
    lines.append(f"box {coords(plan.boundary)}")
    lines.append("property FIXED_BBOX [box values]")
    lines += ending or [f"gds write {plan.cell}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def coords(box):
    return " ".join(f"{snap(value):.3f}um" for value in box)

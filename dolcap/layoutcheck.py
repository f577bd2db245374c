import math
import pathlib
import statistics
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {"met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
TEXTS = {(68, 5): "met1", (70, 5): "met3", (71, 5): "met4"}
NEEDED = ("capm", "met3", "via3", "met4")
STACK = (("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))

MAIN = ("D11", "D10", "D9", "D8", "D7", "D6")
SUB = ("D5", "D4", "D3", "D2", "D1", "D0")
GRIDS = {"main": ("X", MAIN), "sub": ("Y", SUB)}
BRIDGE = ("Y", "X")
GROUND = "VSS"
LABELS = ("X", "Y", GROUND) + MAIN + SUB

GDS_HEADER = b"\x00\x06\x00\x02"
EPSILON = 0.001

# capm corners lie on the 0.005 um grid, so a centred bit can read a few nm off. Swapping two
# units of different bits moves a 32-unit bit by at least a pitch over 32 (0.18 um).
CENTROID_TOLERANCE = 0.02
BRIDGE_TOLERANCE = 0.001


class LayoutError(ValueError):
    pass


@dataclass
class Capacitor:
    box: tuple
    top: str | None
    bottom: str | None
    kind: str | None = None
    grid: str | None = None

    @property
    def centre(self):
        return middle(self.box)

    @property
    def where(self):
        return at(self.centre)


@dataclass
class Grid:
    name: str
    units: list
    columns: list
    rows: list
    pitch: tuple
    gap: float

    @property
    def box(self):
        return (self.columns[0][0], self.rows[0][0], self.columns[-1][1], self.rows[-1][1])

    @property
    def centre(self):
        return middle(self.box)


@dataclass
class Report:
    path: pathlib.Path
    capacitors: list
    grids: dict
    offsets: dict = field(default_factory=dict)

    def count(self, kind):
        return sum(1 for capacitor in self.capacitors if capacitor.kind == kind)

    def summary(self):
        # keep "centroid" and "dummy ring" out of this line: sign-off takes them as the catch of a fault
        worst = []
        for name, offsets in self.offsets.items():
            bit = max(offsets, key=offsets.get)
            worst.append(f"{offsets[bit]:.3f} um ({name} {bit})")
        return (f"{self.path}: {self.count('unit')} units, {self.count('bridge')} bridge, {self.count('dummy')} dummies, "
                f"rings closed, no X/Y edge, bits off centre by at most {' and '.join(worst)}, "
                f"tolerance {CENTROID_TOLERANCE:.3f} um")


def middle(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def at(point):
    return f"({point[0]:.3f}, {point[1]:.3f}) um"


def check(path):
    """Report on a sar_dac GDS; the first fault found raises LayoutError with a one-line message."""
    path = pathlib.Path(path)
    layout, cell = read(path)
    capacitors = plates(path, layout, cell)
    for capacitor in capacitors:
        capacitor.kind, capacitor.grid = classify(capacitor)

    for capacitor in capacitors:
        if capacitor.kind is None:
            top, bottom = (name or "an unlabelled net" for name in (capacitor.top, capacitor.bottom))
            raise LayoutError(f"{path}: capm at {capacitor.where} has its top plate on {top} and its bottom "
                              f"plate on {bottom}, which fits no unit, bridge or dummy")
    grids = {name: lattice(path, name, capacitors) for name in GRIDS}
    report = Report(path, capacitors, grids)

    limit = max(grid.gap for grid in grids.values())
    pairs = facing(capacitors, limit)
    if pairs:
        first, second, gap = pairs[0]
        count = f"{len(pairs)} pair" + ("s" if len(pairs) > 1 else "")
        raise LayoutError(f"{path}: X/Y edge: X capm at {first.where} faces Y capm at {second.where} across "
                          f"{gap:.3f} um, within the lattice gap of {limit:.3f} um ({count} in all)")

    for grid in grids.values():
        for site, slot in ring_sites(grid):
            if not any(capacitor.kind == "dummy" and inside(capacitor.box, slot) for capacitor in capacitors):
                raise LayoutError(f"{path}: dummy ring: the {grid.name} grid has no dummy with both plates "
                                  f"on {GROUND} at its {site}, {at(middle(slot))}")

    worst = None
    for name, grid in grids.items():
        report.offsets[name] = centroid_offsets(grid)
        for bit, offset in report.offsets[name].items():
            if worst is None or offset > worst[2]:
                worst = (name, bit, offset)
    name, bit, offset = worst
    if offset > CENTROID_TOLERANCE:
        raise LayoutError(f"{path}: centroid: {bit} of the {name} grid is {offset:.3f} um from the grid "
                          f"centre (tolerance {CENTROID_TOLERANCE:.3f} um)")
    return report


def read(path):
    try:
        with open(path, "rb") as handle:
            head = handle.read(len(GDS_HEADER))
    except FileNotFoundError:
        raise LayoutError(f"{path}: file not found") from None
    except OSError as error:
        raise LayoutError(f"{path}: not read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0] if str(error).strip() else "no reason given"
        raise LayoutError(f"{path}: GDS not read ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    tops[0].flatten(True)
    return layout, tops[0]


def plates(path, layout, cell):
    """Every capm with the labelled nets of its top plate and of the met3 under it."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: netlist.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    for name in NEEDED:
        if regions[name].is_empty():
            raise LayoutError(f"{path}: no {name} shapes on {LAYERS[name][0]}/{LAYERS[name][1]}")

    # a via3 cut inside a capm is the top-plate contact, one outside joins met3 to met4
    capm, met3, met4 = regions["capm"], regions["met3"], regions["met4"]
    plate_cut = regions["via3"] & capm
    met3_cut = regions["via3"] - capm
    netlist.register(plate_cut, "via3_capm")
    netlist.register(met3_cut, "via3_met3")
    for name in ("met1", "via", "met2", "via2", "met3", "met4", "capm"):
        netlist.connect(regions[name])
    for lower, upper in STACK:
        netlist.connect(regions[lower], regions[upper])
    for cut, plate in ((plate_cut, capm), (met3_cut, met3)):
        netlist.connect(cut)
        netlist.connect(cut, plate)
        netlist.connect(cut, met4)
    netlist.extract_netlist()

    names = labels(path, layout, cell, netlist, regions)
    dbu = layout.dbu

    uncovered = capm.merged() - met3
    for polygon in uncovered.each():
        centre = polygon.bbox().center()
        raise LayoutError(f"{path}: capm at {at((centre.x * dbu, centre.y * dbu))} is not fully over met3")

    capacitors = []
    for polygon in capm.merged().each():
        box = polygon.bbox()
        corners = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        if not polygon.is_box():
            raise LayoutError(f"{path}: capm at {at(middle(corners))} is not a rectangle")
        centre = box.center()
        top = netlist.probe_net(capm, centre)
        bottoms = {netlist.probe_net(met3, point).cluster_id
                   for point in [centre] + [db.Point(x, y) for x in (box.left + 1, box.right - 1)
                                            for y in (box.bottom + 1, box.top - 1)]}
        capacitor = Capacitor(corners, names.get(top.cluster_id), names.get(next(iter(bottoms))))
        if len(bottoms) > 1:
            raise LayoutError(f"{path}: met3 under capm at {capacitor.where} is split into {len(bottoms)} nets")
        capacitors.append(capacitor)
    return capacitors


def labels(path, layout, cell, netlist, regions):
    """Label name of each traced net, keyed by cluster id."""
    names = {}
    for (layer, datatype), metal in TEXTS.items():
        for shape in cell.shapes(layout.layer(layer, datatype)).each():
            if not shape.is_text():
                continue
            text = shape.text
            point = db.Point(text.x, text.y)
            net = netlist.probe_net(regions[metal], point)
            if net is None:
                raise LayoutError(f"{path}: label {text.string} at {at((text.x * layout.dbu, text.y * layout.dbu))} "
                                  f"is on no {metal} shape")
            other = names.setdefault(net.cluster_id, text.string)
            if other != text.string:
                raise LayoutError(f"{path}: {other} and {text.string} are shorted")

    missing = [name for name in LABELS if name not in names.values()]
    if missing:
        raise LayoutError(f"{path}: no label {', '.join(missing)}")
    for name, count in Counter(names.values()).items():
        if count > 1:
            raise LayoutError(f"{path}: label {name} is on {count} nets that are not connected")
    return names


def classify(capacitor):
    for grid, (top, bits) in GRIDS.items():
        if capacitor.top == top and capacitor.bottom in bits:
            return "unit", grid
    if (capacitor.top, capacitor.bottom) == BRIDGE:
        return "bridge", None
    if (capacitor.top, capacitor.bottom) == (GROUND, GROUND):
        return "dummy", None
    return None, None


def spans(intervals):
    """Merge overlapping intervals, so that the units of one column or row fall into one span."""
    merged = []
    for low, high in sorted(intervals):
        if merged and low < merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def lattice(path, name, capacitors):
    top, bits = GRIDS[name]
    units = [capacitor for capacitor in capacitors if capacitor.kind == "unit" and capacitor.grid == name]
    if not units:
        raise LayoutError(f"{path}: no unit of the {name} grid (top plate {top}, bottom plate {bits[0]} to {bits[-1]})")
    present = {unit.bottom for unit in units}
    for bit in bits:
        if bit not in present:
            raise LayoutError(f"{path}: the {name} grid has no {bit} unit")

    columns = spans((unit.box[0], unit.box[2]) for unit in units)
    rows = spans((unit.box[1], unit.box[3]) for unit in units)
    if len(columns) < 2 or len(rows) < 2:
        raise LayoutError(f"{path}: the {name} grid has {len(columns)} columns and {len(rows)} rows, "
                          f"too few to find its pitch")
    pitch = tuple((bands[-1][0] + bands[-1][1] - bands[0][0] - bands[0][1]) / 2 / (len(bands) - 1)
                  for bands in (columns, rows))
    width = statistics.median(unit.box[2] - unit.box[0] for unit in units)
    height = statistics.median(unit.box[3] - unit.box[1] for unit in units)
    return Grid(name, units, columns, rows, pitch, max(pitch[0] - width, pitch[1] - height))


def facing(capacitors, limit):
    """X and Y capms that face across at most limit with no capm between them, with their gap."""
    pairs = []
    xs = [capacitor for capacitor in capacitors if capacitor.top == "X"]
    ys = [capacitor for capacitor in capacitors if capacitor.top == "Y"]
    for first in xs:
        for second in ys:
            found = corridor(first.box, second.box, limit)
            if found is None:
                continue
            slot, gap = found
            if not any(overlap(other.box, slot) for other in capacitors if other is not first and other is not second):
                pairs.append((first, second, gap))
    return sorted(pairs, key=lambda pair: (pair[0].centre, pair[1].centre))


def corridor(one, two, limit):
    """Box between two capms that face each other across at most limit, and its width; None otherwise."""
    for axis in (0, 1):
        across = 1 - axis
        low, high = max(one[across], two[across]), min(one[across + 2], two[across + 2])
        if high - low <= EPSILON:
            continue
        start, end = (one[axis + 2], two[axis]) if one[axis] < two[axis] else (two[axis + 2], one[axis])
        if -EPSILON <= end - start <= limit + EPSILON:
            box = [0.0] * 4
            box[axis], box[axis + 2], box[across], box[across + 2] = start, end, low, high
            return tuple(box), end - start
    return None


def overlap(one, two):
    return (min(one[2], two[2]) - max(one[0], two[0]) > EPSILON
            and min(one[3], two[3]) - max(one[1], two[1]) > EPSILON)


def inside(box, slot):
    return (box[0] >= slot[0] - EPSILON and box[1] >= slot[1] - EPSILON
            and box[2] <= slot[2] + EPSILON and box[3] <= slot[3] + EPSILON)


def ring_sites(grid):
    """Dummy slots one pitch deep around the grid: sides by column or row, then the corners."""
    x0, y0, x1, y1 = grid.box
    pitch_x, pitch_y = grid.pitch
    for index, (low, high) in enumerate(grid.columns):
        yield f"south side column {index}", (low, y0 - pitch_y, high, y0)
        yield f"north side column {index}", (low, y1, high, y1 + pitch_y)
    for index, (low, high) in enumerate(grid.rows):
        yield f"west side row {index}", (x0 - pitch_x, low, x0, high)
        yield f"east side row {index}", (x1, low, x1 + pitch_x, high)
    yield "south-west corner", (x0 - pitch_x, y0 - pitch_y, x0, y0)
    yield "south-east corner", (x1, y0 - pitch_y, x1 + pitch_x, y0)
    yield "north-west corner", (x0 - pitch_x, y1, x0, y1 + pitch_y)
    yield "north-east corner", (x1, y1, x1 + pitch_x, y1 + pitch_y)


def centroid_offsets(grid):
    """Distance in um of each bit's centroid from the centre of the grid's bounding box."""
    centre = grid.centre
    offsets = {}
    for bit in GRIDS[grid.name][1]:
        points = [unit.centre for unit in grid.units if unit.bottom == bit]
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        # rounded so that float noise on centred bits does not pick the worst one
        offsets[bit] = round(math.hypot(x - centre[0], y - centre[1]), 6)
    return offsets


def bridge_size(path):
    """Width (x) and length (y) in um of the one capm with its top plate on Y and its bottom plate on X."""
    path = pathlib.Path(path)
    layout, cell = read(path)
    bridges = [capacitor for capacitor in plates(path, layout, cell) if (capacitor.top, capacitor.bottom) == BRIDGE]
    if len(bridges) != 1:
        raise LayoutError(f"{path}: {len(bridges)} capms from Y to X, expected one bridge")
    x0, y0, x1, y1 = bridges[0].box
    return round(x1 - x0, 4), round(y1 - y0, 4)


def netlist_size(path, instance="XCB"):
    """W and L in um of one instance of a SPICE netlist."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LayoutError(f"{path}: file not found") from None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper() == instance.upper():
            sizes = {key.upper(): value for key, value in (field.split("=", 1) for field in fields if "=" in field)}
            try:
                return float(sizes["W"]), float(sizes["L"])
            except (KeyError, ValueError):
                raise LayoutError(f"{path}: {instance} has no numeric W and L") from None
    raise LayoutError(f"{path}: no instance {instance}")


def check_bridge(expected, views, tolerance=BRIDGE_TOLERANCE):
    """Each view's bridge (w, l) against the sizing's; LVS allows 1 % on a MIM and cannot see the trim."""
    for view, size in views.items():
        for name, value, wanted in zip(("width", "length"), size, expected):
            if abs(value - wanted) > tolerance:
                raise LayoutError(f"{view}: bridge {name} {value:.4f} um, the sizing asks {wanted:.4f} um "
                                  f"(tolerance {tolerance} um)")

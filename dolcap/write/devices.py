import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from dolcap import kit
from dolcap.unitcell import snap, snap_up
from dolcap.write import magic

MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
LAYERS = {"nfet": ("mvndiff", "mvnfet", "mvndc"), "pfet": ("mvpdiff", "mvpfet", "mvpdc")}
TAPS = {"p": ("mvpsd", "mvpsc"), "n": ("mvnsd", "mvnsc")}

# rule key: (statement before the value in the tech file's drc section, tag that opens the quoted message)
RULES = {
    "magic:diff/tap.2": ("edge4way *poly allfetsstd", "diff/tap.2"),
    "magic:poly.13:nfet": ("edge4way mvndiff mvnfet,mvnfetesd", "poly.13"),
    "magic:poly.13:pfet": ("edge4way mvpdiff mvpfet,mvpfetesd", "poly.13"),
    "magic:poly.7:nfet": ("overhang *mvndiff,mvrndiff mvnfet,mvnnfet,nnfet", "poly.7"),
    "magic:poly.7:pfet": ("overhang *mvpdiff,mvrpdiff mvpfet,mvpfetesd", "poly.7"),
    "magic:poly.8": ("overhang *poly allfetsstd,allfetsspecial", "poly.8"),
    "magic:licon.1": ("width mvndc/li", "licon.1"),
    "magic:licon.2": ("spacing allndiffcont allndiffcont", "licon.2"),
    "magic:licon.5a": ("surround mvndc/a *mvndiff,mvnfet,mvnfetesd,mvrnd", "licon.5a"),
    "magic:licon.5c": ("surround mvndc/a *mvndiff,mvnfet,mvnfetesd,mvrnd", "licon.5c"),
    "magic:licon.7": ("surround mvpsc/a *mvpsd", "licon.7"),
    "magic:licon.8": ("surround pc/a *poly,mrp1,xhrpoly,uhrpoly", "licon.8"),
    "magic:licon.8a": ("surround pc/a *poly,mrp1,xhrpoly,uhrpoly", "licon.8a"),
    "magic:licon.11": ("spacing mvndc,mvpdc mvnfet,mvnfetesd,mvnnfet,nnfet,mvpfet,mvpfetesd", "licon.11"),
    "magic:licon.14:nfet": ("spacing pc alldiff", "licon.14"),
    "magic:licon.14:pfet": ("spacing pc allpdifflv,allpdiffmv", "licon.9"),
    "magic:li.1": ("width *li", "li.1"),
    "magic:li.3": ("spacing *locali,rli *locali,rli,*obsli", "li.3"),
    "magic:li.5": ("surround ndc/li,nsc/li,pdc/li,psc/li,ndic/li,pdic/li,mvndc/li,mvnsc/li,mvpdc/li,mvpsc/li,"
                   "mvndic/li,mvpdic/li *li,rli,coreli", "li.5"),
    "magic:li.5:pc": ("surround pc/li *li,coreli", "li.5"),
    "magic:li.6": ("area allli,*obsli", "li.6"),
    "magic:mcon.1": ("width mcon/m1", "mcon.1"),
    "magic:mcon.2": ("spacing mcon/m1 mcon/m1,obsmcon/m1", "mcon.2"),
    "magic:met1.2": ("spacing allm1,m1fill allm1,*obsm1,m1fill", "met1.2"),
    "magic:met1.4": ("surround mcon/m1 *met1", "met1.4"),
    "magic:met1.5": ("surround mcon/m1 *met1", "met1.5"),
    "magic:met1.6": ("area allm1,*obsm1", "met1.6"),
    "magic:via.1a": ("width v1/m1", "via.1a"),
    "magic:via.5a": ("surround v1/m1 *m1,rm1", "via.5a"),
    "magic:met2.1": ("width allm2,m2fill", "met2.1"),
    "magic:met2.2": ("spacing allm2 allm2,obsm2,m2fill", "met2.2"),
    "magic:met2.5": ("surround v1/m2 *m2,rm2", "met2.5"),
    "magic:met2.6": ("area allm2,obsm2", "met2.6"),
    "magic:via2.1a": ("width v2/m2", "via2.1a"),
    "magic:via2.2": ("spacing v2 v2", "via2.2"),
    "magic:via2.4a": ("surround v2/m2 *m2,rm2", "via2.4a"),
    "magic:met3.1": ("width allm3,m3fill", "met3.1"),
    "magic:met3.2": ("spacing allm3 allm3,obsm3,m3fill", "met3.2"),
    "magic:met3.4": ("surround v2/m3 *m3,rm3", "met3.4"),
    "magic:met3.6": ("area allm3,obsm3", "met3.6"),
    "magic:diff/tap.3": ("spacing alldiffmv *mvnsd,*mvpsd", "diff/tap.3"),
    "magic:diff/tap.9": ("spacing *mvndiff,*mvndiode,mvnfet,mvnnfet,nnfet allnwell", "diff/tap.9"),
    "magic:diff/tap.11": ("spacing *mvpsd allnwell", "diff/tap.11"),
    "magic:diff/tap.15a": ("spacing alldiffmvnontap,mvvar alldiffmvnontap,mvvar", "diff/tap.15a"),
    "magic:diff/tap.15b": ("spacing *mvndiff,mvnfet,mvnfetesd,mvnnfet,nnfet,*mvndiode,*nndiode,mvndiffres,mvvar *mvpsd",
                           "diff/tap.15b"),
    "magic:diff/tap.17": ("surround *mvpdiff,*mvpdiode,mvpfet,mvpfetesd allnwell", "diff/tap.17"),
    "magic:diff/tap.19": ("surround *mvnsd allnwell", "diff/tap.19"),
    "magic:diff/tap.20": ("spacing *mvnsd,*mvpdiff,mvpfet,mvpfetesd,mvvar,*mvpdiode *mvpsd,*psd", "diff/tap.20"),
}

# paint order: a diffusion or poly contact painted before the li over it would be replaced by the li
PAINT_ORDER = ("nwell", "mvndiff", "mvpdiff", "mvpsd", "mvnsd", "mvnfet", "mvpfet", "poly", "li", "m1", "m2",
               "mvndc", "mvpdc", "mvpsc", "mvnsc", "pc")

TESTCELL = "mv_devices"
TESTPORTS = ("IN", "OUT", "A", "B", "EN", "ENB", "VDD", "VSS")
# instance, type, w, l, (drain, gate, source, body); each pfet sits above the nfet of the same column
TESTPARTS = (
    ("MN1", "nfet", 0.42, 0.5, ("OUT", "IN", "VSS", "VSS")),
    ("MN2", "nfet", 0.42, 4.0, ("B", "EN", "A", "VSS")),
    ("MP1", "pfet", 0.84, 0.5, ("OUT", "IN", "VDD", "VDD")),
    ("MP2", "pfet", 0.42, 4.0, ("B", "ENB", "A", "VDD")),
)
# met2 width in the test cell, below the via pad so that two wires pass at the 0.39 um of a 0.5 um gate
WIRE = 0.2


class DeviceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    channel: tuple
    drain: tuple
    gate: tuple
    source: tuple
    well: tuple | None
    extent: tuple           # every shape but the well


def read_rule(path, key):
    statement, tag = RULES[key]
    lines, start, stop = kit.tech_section(path, key, "drc")
    pattern = re.compile(r"\s+".join(map(re.escape, statement.split())) + r"\s+(\S+)")
    scale, unit = (1e-6, "um2") if statement.startswith("area") else (1e-3, "um")

    # several rules share a statement, so the tag in the message picks the line
    seen = None
    for first, text in kit.statements(lines, start, stop):
        if not pattern.match(text):
            continue
        seen = first if seen is None else seen
        if re.search(rf"\(\s*{re.escape(tag)}(?![\w.])", text):
            value = kit.number(pattern.match(text).group(1), path, key, first + 1)
            return kit.fact(value, scale, unit, path, first + 1)
    if seen is not None:
        raise kit.failure(path, key, f"line {seen + 1}: no '{statement}' rule with the message '({tag}'")
    raise kit.failure(path, key, f"'{statement}' not found in the drc section")


def load_rules(pdk_root=None, name=None):
    """pdk_root defaults to $PDK_ROOT, name to $PDK or 'sky130A'."""
    root = os.environ.get("PDK_ROOT") if pdk_root is None else pdk_root
    name = name or os.environ.get("PDK") or "sky130A"
    if not root:
        raise kit.KitError("$PDK_ROOT: PDK_ROOT: not set")
    base = os.path.join(os.path.abspath(root), name)
    if not os.path.isdir(base):
        raise kit.failure(base, "kit", f"no folder for kit '{name}'")
    tech = os.path.join(base, "libs.tech", "magic", f"{name}.tech")
    rules = {key: read_rule(tech, key) for key in RULES}
    rules["grid"] = kit.read_grid(os.path.join(base, "libs.tech", "klayout", "drc", f"{name}_mr.drc"))
    return rules


def rule(rules, name):
    return rules[f"magic:{name}"].value


def check(rules, kind, w, l):
    if kind not in MODELS:
        raise DeviceError(f"device type '{kind}': not one of {', '.join(MODELS)}")
    grid = rules["grid"]
    for name, value, key in (("w", w, "diff/tap.2"), ("l", l, f"poly.13:{kind}")):
        minimum = rules[f"magic:{key}"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeviceError(f"{kind}: {name} = {value!r} is not a length in um")
        if abs(value / grid.value - round(value / grid.value)) > 1e-6:
            raise DeviceError(f"{kind}: {name} = {value} um is off the {grid.value} um manufacturing grid "
                              f"({grid.path}:{grid.line})")
        if value < minimum.value - 1e-9:
            raise DeviceError(f"{kind}: {name} = {value} um is below the kit's {minimum.value} um of "
                              f"{key.split(':')[0]} ({minimum.path}:{minimum.line})")


def contact_rows(length, size, pitch, margin):
    """Starts of the contacts that fit along length, centred, each margin from the ends."""
    count = int((length - 2 * margin - size) / pitch + 1e-9) + 1
    first = snap((length - size - (count - 1) * pitch) / 2)
    return [snap(first + index * pitch) for index in range(max(count, 1))]


def transistor(plan, rules, kind, w, l, origin=(0.0, 0.0), flip=False):
    """One finger with its source west, drain east and gate contact north (south when flipped).

    The origin is the lower-left corner of the diffusion. Returns the met1 landings.
    """
    check(rules, kind, w, l)
    w, l = snap(w), snap(l)
    diff, channel_layer, contact = LAYERS[kind]
    licon, mcon = rule(rules, "licon.1"), rule(rules, "mcon.1")
    via = rule(rules, "via.1a")
    end = max(rule(rules, "licon.5c"), rule(rules, "met1.5"))
    pitch = licon + max(rule(rules, "licon.2"), rule(rules, "mcon.2"))
    extension = snap_up(max(rule(rules, f"poly.7:{kind}"), rule(rules, "licon.11") + licon + rule(rules, "licon.5a")))
    right = snap(2 * extension + l)
    shapes = []

    # diffusion, channel and poly end cap
    channel = (extension, 0.0, snap(extension + l), w)
    shapes += [(diff, (0.0, 0.0, extension, w)), (diff, (channel[2], 0.0, right, w)), (channel_layer, channel)]
    shapes.append(("poly", (channel[0], -rule(rules, "poly.8"), channel[2], 0.0)))

    # source and drain stacks
    rows = contact_rows(w, licon, pitch, end)
    stacks = {}
    for name, x in (("source", snap(extension - rule(rules, "licon.11") - licon)),
                    ("drain", snap(channel[2] + rule(rules, "licon.11")))):
        low = min(0.0, rows[0] - rule(rules, "li.5"))
        high = max(w, rows[-1] + licon + rule(rules, "li.5"))
        shapes.append(("li", (x, low, x + max(licon, rule(rules, "li.1")), high)))
        margin = rule(rules, "met1.4")
        width = licon + 2 * margin
        low = min(0.0, rows[0] - rule(rules, "met1.5"))
        high = max(w, rows[-1] + licon + rule(rules, "met1.5"), low + snap_up(rule(rules, "met1.6") / width))
        stacks[name] = (snap(x - margin), low, snap(x + licon + margin), high)
        shapes.append(("m1", stacks[name]))
        for y in rows:
            shapes += [(contact, (x, y, x + licon, y + licon)), ("mcon", (x, y, x + licon, y + licon))]

    # gate contact on a poly tab as wide as the gate
    centre = snap(extension + l / 2)
    bottom = snap(w + rule(rules, f"licon.14:{kind}"))
    pc = (centre - licon / 2, bottom, centre + licon / 2, bottom + licon)
    shapes.append(("poly", (channel[0], w, channel[2], pc[3] + rule(rules, "licon.8"))))
    height = max(licon + 2 * rule(rules, "li.5:pc"), snap_up(rule(rules, "li.6") / licon))
    shapes.append(("li", (pc[0], pc[1] - rule(rules, "li.5:pc"), pc[2], pc[1] - rule(rules, "li.5:pc") + height)))
    side = max(mcon + 2 * rule(rules, "met1.5"), via + 2 * rule(rules, "via.5a"), snap_up(math.sqrt(rule(rules, "met1.6"))))
    middle = bottom + licon / 2
    gate = (centre - side / 2, middle - side / 2, centre + side / 2, middle + side / 2)
    shapes += [("m1", gate), ("pc", pc), ("mcon", pc)]

    def place(box):
        x0, y0, x1, y1 = box
        if flip:
            y0, y1 = w - y1, w - y0
        return tuple(snap(value) for value in (x0 + origin[0], y0 + origin[1], x1 + origin[0], y1 + origin[1]))

    well = None
    if kind == "pfet":
        well = place(magic.grow((0.0, 0.0, right, w), rule(rules, "diff/tap.17")))
        plan.add("nwell", well)
    placed = [(layer, place(box)) for layer, box in shapes]
    for layer, box in placed:
        plan.add(layer, box)
    return Device(kind, w, l, place(channel), place(stacks["drain"]), place(gate), place(stacks["source"]), well,
                  magic.bbox(box for _, box in placed))


def guard_ring(plan, rules, inside, tap="p"):
    """Closed tap ring around inside, contacted to li and met1; an n-tap ring sits in an n-well that covers inside.

    Returns the met1 ring as its south, north, west and east sides.
    """
    diff, contact = TAPS[tap]
    licon = rule(rules, "licon.1")
    width = snap_up(licon + 2 * rule(rules, "licon.5c"))
    metal = snap_up(rule(rules, "mcon.1") + 2 * rule(rules, "met1.5"))
    li = max(licon, rule(rules, "li.1"))
    if tap == "n":
        plan.add("nwell", magic.grow(inside, width + rule(rules, "diff/tap.19")))
    for box in magic.ring_boxes(inside, width):
        plan.add(diff, box)
    for box in magic.ring_boxes(magic.grow(inside, (width - li) / 2), li):
        plan.add("li", box)
    sides = magic.ring_boxes(magic.grow(inside, (width - metal) / 2), metal)
    for box in sides:
        plan.add("m1", box)

    # contacts along each side, none in the corners
    x0, y0, x1, y1 = inside
    half, end = width / 2, rule(rules, "licon.7")
    pitch = licon + max(rule(rules, "licon.2"), rule(rules, "mcon.2"))
    for across, low, high, horizontal in ((y0 - half, x0, x1, True), (y1 + half, x0, x1, True),
                                          (x0 - half, y0, y1, False), (x1 + half, y0, y1, False)):
        corner = snap(across - licon / 2)
        for start in contact_rows(high - low, licon, pitch, end):
            along = snap(low + start)
            box = (along, corner, along + licon, corner + licon) if horizontal else (corner, along, corner + licon, along + licon)
            plan.add(contact, box)
            plan.add("mcon", box)
    return [tuple(snap(value) for value in box) for box in sides]


def via1(plan, rules, x, y):
    """Via1 centred at (x, y) with met1 and met2 pads stretched north and south; returns the met2 pad."""
    half = rule(rules, "via.1a") / 2
    plan.add("m1", (x - half, y - half - rule(rules, "via.5a"), x + half, y + half + rule(rules, "via.5a")))
    pad = (x - half, y - half - rule(rules, "met2.5"), x + half, y + half + rule(rules, "met2.5"))
    plan.add("m2", pad)
    plan.add("via", (x - half, y - half, x + half, y + half))
    return pad


def via2(plan, rules, x, y):
    """Via2 centred at (x, y); the met2 pad is stretched north and south, the met3 pad is the bare surround.

    The met3 pad alone is below the met3 minimum area, so the via must land on a track or pin.
    Returns the met2 and met3 pads.
    """
    half = rule(rules, "via2.1a") / 2
    lower = (x - half, y - half - rule(rules, "via2.4a"), x + half, y + half + rule(rules, "via2.4a"))
    upper = magic.grow((x - half, y - half, x + half, y + half), rule(rules, "met3.4"))
    plan.add("m2", lower)
    plan.add("m3", upper)
    plan.add("via2", (x - half, y - half, x + half, y + half))
    return tuple(snap(value) for value in lower), tuple(snap(value) for value in upper)


def paint_order(plan):
    rank = {layer: index for index, layer in enumerate(PAINT_ORDER)}
    plan.shapes.sort(key=lambda shape: rank.get(shape[0], len(rank)))


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def label_box(box, size=0.2):
    x, y = centre(box)
    return (snap(x - size / 2), snap(y - size / 2), snap(x + size / 2), snap(y + size / 2))


def plan_testcell(rules):
    """Inverter and transmission gate of TESTPARTS inside a p-tap ring, the pfets in an n-tap ring."""
    if WIRE < rule(rules, "met2.1"):
        raise DeviceError(f"test cell: met2 wire {WIRE} um is below the kit's {rule(rules, 'met2.1')} um")
    plan = magic.Plan(TESTCELL, None)
    nfets = [part for part in TESTPARTS if part[1] == "nfet"]
    pfets = [part for part in TESTPARTS if part[1] == "pfet"]
    gap = rule(rules, "diff/tap.15a")
    clear = max(rule(rules, "li.3"), rule(rules, "met1.2"), rule(rules, "licon.14:nfet"))

    # columns: every device measured on its own at the origin first
    def probe(part, flip):
        return transistor(magic.Plan("probe", None), rules, part[1], part[2], part[3], flip=flip)

    columns = []
    x = 0.0
    for nfet, pfet in zip(nfets, pfets):
        columns.append(x)
        x = snap(x + max(probe(nfet, False).extent[2], probe(pfet, True).extent[2]) + gap)

    # nfet row at y = 0, gates north
    devices = {}
    for part, x in zip(nfets, columns):
        devices[part[0]] = transistor(plan, rules, part[1], part[2], part[3], (x, 0.0))
    nrow = magic.bbox(device.extent for device in devices.values())
    ndiff_top = max(device.channel[3] for device in devices.values())

    # n-tap ring above, far enough from the nfet diffusion and their gate tabs
    ring = snap_up(rule(rules, "licon.1") + 2 * rule(rules, "licon.5c"))
    inner = max(rule(rules, "diff/tap.3"), clear)
    ring_bottom = snap_up(max(ndiff_top + rule(rules, "diff/tap.9") + rule(rules, "diff/tap.19"), nrow[3] + clear))
    below = min(probe(part, True).extent[1] for part in pfets)
    prow_y = snap(ring_bottom + ring + inner - below)
    for part, x in zip(pfets, columns):
        devices[part[0]] = transistor(plan, rules, part[1], part[2], part[3], (x, prow_y), flip=True)
    prow = magic.bbox(devices[part[0]].extent for part in pfets)
    ninside = magic.grow(prow, inner)
    nsides = guard_ring(plan, rules, ninside, "n")

    # p-tap ring around both rows
    nouter = magic.grow(ninside, ring)
    spacing = max(rule(rules, "diff/tap.20"), rule(rules, "diff/tap.19") + rule(rules, "diff/tap.11"))
    pinside = magic.bbox([magic.grow(nrow, max(rule(rules, "diff/tap.15b"), clear)), magic.grow(nouter, spacing)])
    psides = guard_ring(plan, rules, pinside, "p")

    # nets: rails strap on met1 to their ring, the other nets run on met2 between vias
    nets = {}
    for name, _, _, _, (drain, gate, source, _) in TESTPARTS:
        device = devices[name]
        for net, box in ((drain, device.drain), (gate, device.gate), (source, device.source)):
            nets.setdefault(net, []).append(box)
    for net, boxes in nets.items():
        if net in ("VSS", "VDD"):
            side = psides[0] if net == "VSS" else nsides[1]
            for box in boxes:
                plan.add("m1", (box[0], min(box[1], side[1]), box[2], max(box[3], side[3])))
            plan.labels.append((net, "m1", label_box(side)))
        elif len(boxes) == 1:
            plan.labels.append((net, "m1", label_box(boxes[0])))
        else:
            xs = {centre(box)[0] for box in boxes}
            if len(xs) != 1:
                raise DeviceError(f"test cell: net {net} has terminals at x = {sorted(xs)}; only a straight met2 wire is drawn")
            x = xs.pop()
            pads = [via1(plan, rules, x, centre(box)[1]) for box in boxes]
            wire = (snap(x - WIRE / 2), min(pad[1] for pad in pads), snap(x + WIRE / 2), max(pad[3] for pad in pads))
            plan.add("m2", wire)
            plan.labels.append((net, "m2", label_box(wire)))
    plan.boundary = magic.grow(magic.grow(pinside, ring), 0.5)
    paint_order(plan)
    return plan, devices


def testcell_spice():
    lines = [f".subckt {TESTCELL} {' '.join(TESTPORTS)}", "*.PININFO " + " ".join(f"{port}:B" for port in TESTPORTS)]
    for name, kind, w, l, terminals in TESTPARTS:
        lines.append(f"X{name} {' '.join(terminals)} {MODELS[kind]} L={l:g} W={w:g} nf=1")
    return "\n".join(lines + [".ends", ""])


def write_testcell(folder, rules, command="python -m dolcap.write.devices", ending=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan, _ = plan_testcell(rules)
    script = folder / f"{TESTCELL}.tcl"
    script.write_text(magic.tcl(plan, command, ending))
    netlist = folder / f"{TESTCELL}.spice"
    netlist.write_text(testcell_spice())
    return script, netlist


if __name__ == "__main__":
    for path in write_testcell(sys.argv[1] if len(sys.argv) > 1 else ".", load_rules()):
        print(path)

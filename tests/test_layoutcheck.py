import pathlib

import klayout.db as db
import pytest

from dolcap import cli, layoutcheck
from dolcap.layoutcheck import LAYERS, LayoutError

BUILT = pathlib.Path(__file__).parents[1] / "build" / "gds" / "sar_dac.gds"

# two 5 by 3 grids of 4 um units on a 5.5 um pitch, in mirror pairs around a single D6 or D0 unit
W, PITCH = 4.0, 5.5
COLUMNS, ROWS = 5, 3
ORIGINS = {"main": 0.0, "sub": 60.0}
TOPS = {"main": "X", "sub": "Y"}
PAIRS = {(0, 0): 0, (1, 0): 1, (2, 0): 0, (3, 0): 1, (4, 0): 2, (0, 1): 3, (1, 1): 4}


def placement():
    sites = {(2, 1): 5}
    for (column, row), bit in PAIRS.items():
        sites[(column, row)] = sites[(COLUMNS - 1 - column, ROWS - 1 - row)] = bit
    return sites


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sar_dac")

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def cut(self, layer, x, y):
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def label(self, name, layer, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(name, x, y))


def write_dac(path, shift=None, drop=(), tie_to_x=(), bridge=(40.0, 5.5), missing_label=None):
    """Two small grids with closed rings and a bridge, wired like sar_dac down to the labels."""
    shift = shift or {}
    drawing = Drawing()
    for name, origin in ORIGINS.items():
        bits = layoutcheck.GRIDS[name][1]

        # units, each on its own met1 track down to its bit's met2 bus
        for (column, row), index in placement().items():
            if (name, column, row) in drop:
                continue
            x, y = origin + column * PITCH, row * PITCH
            dx, dy = shift.get((name, column, row), (0.0, 0.0))
            drawing.box("capm", x + dx, y + dy, x + W + dx, y + W + dy)
            drawing.box("met3", x - 0.14, y - 0.14, x + W + 0.14, y + W + 0.14)
            drawing.cut("via3", x + W / 2, y + W / 2)
            track = x + 0.4 + 0.6 * index
            bus = -8.0 - 0.8 * index
            drawing.cut("via2", track, y + 0.3)
            drawing.box("met2", track - 0.2, y + 0.1, track + 0.2, y + 0.5)
            drawing.cut("via", track, y + 0.3)
            drawing.box("met1", track - 0.15, bus - 0.4, track + 0.15, y + 0.5)
            drawing.cut("via", track, bus - 0.2)

        for index, bit in enumerate(bits):
            bus = -8.0 - 0.8 * index
            drawing.box("met2", origin - 1.0, bus - 0.4, origin + 27.0, bus)
            drawing.cut("via2", origin - 0.8, bus - 0.2)
            drawing.box("met3", origin - 1.0, bus - 0.4, origin - 0.6, bus)
            if bit != missing_label:
                drawing.label(bit, (70, 5), origin - 0.8, bus - 0.2)

        sheet = (origin - 0.1, -0.1, origin + (COLUMNS - 1) * PITCH + W + 0.1, (ROWS - 1) * PITCH + W + 0.1)
        drawing.box("met4", *sheet)
        if TOPS[name] != missing_label:
            drawing.label(TOPS[name], (71, 5), (sheet[0] + sheet[2]) / 2, (sheet[1] + sheet[3]) / 2)

        # dummy ring, both plates on a met3 frame
        for column in range(-1, COLUMNS + 1):
            for row in range(-1, ROWS + 1):
                if 0 <= column < COLUMNS and 0 <= row < ROWS or (name, column, row) in drop:
                    continue
                x, y = origin + column * PITCH, row * PITCH
                dx, dy = shift.get((name, column, row), (0.0, 0.0))
                drawing.box("capm", x + dx, y + dy, x + W + dx, y + W + dy)
                drawing.box("met3", x - 0.3, y - 0.3, x + W + 0.3, y + W + 0.3)
                drawing.cut("via3", x + 0.2, y + 0.2)
                drawing.box("met4", x - 0.3, y - 0.3, x + 0.35, y + 0.35)
                if (name, column, row) in tie_to_x:
                    drawing.box("met4", x + 0.05, y, x + 0.35, 0.0)
                else:
                    drawing.cut("via3", x - 0.15, y - 0.15)
        outer = (origin - PITCH - 0.7, -PITCH - 0.7, origin + COLUMNS * PITCH + W + 0.7, ROWS * PITCH + W + 0.7)
        inner = (outer[0] + 0.5, outer[1] + 0.5, outer[2] - 0.5, outer[3] - 0.5)
        drawing.box("met3", outer[0], outer[1], outer[2], inner[1])
        drawing.box("met3", outer[0], inner[3], outer[2], outer[3])
        drawing.box("met3", outer[0], outer[1], inner[0], outer[3])
        drawing.box("met3", inner[2], outer[1], outer[2], outer[3])

    # frames joined, vss label on met1 below the main frame's west side
    drawing.box("met3", 31.0, -6.2, 55.0, -5.7)
    for layer in ("via2", "via"):
        drawing.cut(layer, -5.95, 7.25)
    for layer in ("met2", "met1"):
        drawing.box(layer, -6.2, 7.0, -5.7, 7.5)
    if missing_label != "VSS":
        drawing.label("VSS", (68, 5), -5.95, 7.25)

    # bridge: top plate to the Y sheet, bottom plate through via3 to the X sheet
    x, y = bridge
    middle = y + W / 2
    drawing.box("capm", x, y, x + W, y + W)
    drawing.box("met3", x - 0.5, y - 0.14, x + W + 0.14, y + W + 0.14)
    drawing.cut("via3", x + W / 2, middle)
    drawing.box("met4", x + W / 2 - 0.2, middle - 0.2, ORIGINS["sub"], middle + 0.2)
    drawing.cut("via3", x - 0.3, middle)
    drawing.box("met4", 26.0, middle - 0.2, x - 0.15, middle + 0.2)

    drawing.layout.write(str(path))
    return path


def test_small_dac_passes(tmp_path):
    report = layoutcheck.check(write_dac(tmp_path / "dac.gds"))
    assert (report.count("unit"), report.count("bridge"), report.count("dummy")) == (30, 1, 40)
    assert all(offset == 0 for offsets in report.offsets.values() for offset in offsets.values())


@pytest.mark.parametrize("dx, passes", [(0.015, True), (0.025, False)])
def test_centroid_tolerance(tmp_path, dx, passes):
    path = write_dac(tmp_path / "dac.gds", shift={("main", 2, 1): (dx, 0.0)})
    if passes:
        assert layoutcheck.check(path).offsets["main"]["D6"] == pytest.approx(dx, abs=1e-6)
    else:
        with pytest.raises(LayoutError, match=r"centroid: D6 of the main grid is 0\.025 um .*0\.020 um"):
            layoutcheck.check(path)


@pytest.mark.parametrize("d0_shift, d1_shift, worst", [(0.06, 0.06, r"D0 .* 0\.060 um"), (0.03, 0.1, r"D1 .* 0\.050 um")])
def test_worst_centroid_is_named(tmp_path, d0_shift, d1_shift, worst):
    shift = {("sub", 2, 1): (0.0, d0_shift), ("sub", 1, 1): (d1_shift, 0.0)}
    with pytest.raises(LayoutError, match=f"centroid: {worst}"):
        layoutcheck.check(write_dac(tmp_path / "dac.gds", shift=shift))


@pytest.mark.parametrize("site, words", [
    (("main", 2, -1), r"main grid .* south side column 2, \(13\.000, -2\.750\) um"),
    (("sub", 5, 3), r"sub grid .* north-east corner, \(88\.750, 17\.750\) um"),
])
def test_open_ring_fails(tmp_path, site, words):
    with pytest.raises(LayoutError, match=f"dummy ring: the {words}"):
        layoutcheck.check(write_dac(tmp_path / "dac.gds", drop={site}))


@pytest.mark.parametrize("dx, passes", [(0.005, True), (-0.005, False)])
def test_ring_slot_edge(tmp_path, dx, passes):
    path = write_dac(tmp_path / "dac.gds", shift={("main", -1, 1): (dx, 0.0)})
    if passes:
        layoutcheck.check(path)
    else:
        with pytest.raises(LayoutError, match="dummy ring: the main grid .* west side row 1"):
            layoutcheck.check(path)


def test_ring_site_off_vss_fails(tmp_path):
    path = write_dac(tmp_path / "dac.gds", tie_to_x={("main", 2, -1)})
    words = r"capm at \(13\.000, -3\.500\) um has its top plate on X and its bottom plate on VSS"
    with pytest.raises(LayoutError, match=words):
        layoutcheck.check(path)


def test_x_beside_y_fails(tmp_path):
    path = write_dac(tmp_path / "dac.gds", drop={("main", 5, 1)}, bridge=(27.5, 5.5))
    words = (r"X/Y edge: X capm at \(24\.000, 7\.500\) um faces Y capm at \(29\.500, 7\.500\) um "
             r"across 1\.500 um, within the lattice gap of 1\.500 um \(1 pair in all\)")
    with pytest.raises(LayoutError, match=words):
        layoutcheck.check(path)


def capacitor(top, x, y):
    return layoutcheck.Capacitor((x, y, x + W, y + W), top, None)


@pytest.mark.parametrize("tops", [("X", "Y"), ("Y", "X")])
def test_facing_pairs_at_the_gap(tops):
    left = capacitor(tops[0], 0.0, 0.0)
    assert len(layoutcheck.facing([left, capacitor(tops[1], 5.5, 1.0)], 1.5)) == 1
    assert len(layoutcheck.facing([left, capacitor(tops[1], 1.0, 5.5)], 1.5)) == 1
    assert len(layoutcheck.facing([left, capacitor(tops[1], 5.505, 1.0)], 1.5)) == 0
    assert len(layoutcheck.facing([left, capacitor(tops[1], 5.5, 5.5)], 1.5)) == 0
    between = layoutcheck.Capacitor((4.2, 0.0, 5.3, W), "VSS", "VSS")
    assert len(layoutcheck.facing([left, capacitor(tops[1], 5.5, 1.0), between], 1.5)) == 0


def garbled(path):
    path.write_bytes(bytes(range(7, 200)))
    return path


def truncated(path):
    data = write_dac(path).read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def no_y_label(path):
    return write_dac(path, missing_label="Y")


def no_main_units(path):
    return write_dac(path, drop={("main", column, row) for column in range(COLUMNS) for row in range(ROWS)})


@pytest.mark.parametrize("make, words", [
    (lambda path: path, "file not found"),
    (garbled, "not a GDS file"),
    (truncated, "GDS not read"),
    (no_y_label, "no label Y"),
    (no_main_units, "no unit of the main grid"),
])
def test_unusable_input_fails_in_one_line(tmp_path, capsys, make, words):
    path = make(tmp_path / "dac.gds")
    assert cli.main(["check-layout", str(path)]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1 and output.err.startswith(f"dolcap: {path}: ") and words in output.err


def test_built_sar_dac_passes():
    report = layoutcheck.check(BUILT)
    offsets = {bit: offset for grid in report.offsets.values() for bit, offset in grid.items()}
    print(report.summary(), offsets)
    assert sorted(offsets) == sorted(layoutcheck.MAIN + layoutcheck.SUB)
    assert max(offsets.values()) <= layoutcheck.CENTROID_TOLERANCE
    assert (report.count("unit"), report.count("bridge"), report.count("dummy")) == (126, 1, 72)

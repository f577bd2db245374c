import copy
import pathlib
from collections import Counter

import pytest

from dolcap import comparatorcell, latch, preamp, sizingfile
from dolcap.write import comparatorlayout, xschem
from dolcap.write.devices import DeviceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"
PAIRS = [("CAZ1N", "CAZ1P"), ("CAZ2P", "CAZ2N")]
SWITCHES = [("MAZ1N", "MAZ1P"), ("MAZ2P", "MAZ2N")]


@pytest.fixture(scope="module")
def rules():
    return comparatorlayout.load_rules()


@pytest.fixture(scope="module")
def sizing():
    return sizingfile.read_sizing(SIZING)


@pytest.fixture(scope="module")
def layout(sizing, rules):
    return comparatorlayout.draw(sizing, rules)


def inside(box, shape):
    return shape[0] <= box[0] and box[2] <= shape[2] and shape[1] <= box[1] and box[3] <= shape[3]


def test_ports_and_probed_nets_labelled_on_metal(layout):
    plan = layout.plan
    assert Counter(name for name, _, _ in plan.labels) == Counter([*comparatorcell.PORTS, *comparatorcell.PROBED])
    x0, y0, x1, y1 = plan.boundary
    assert (x0, y0) == (0, 0)
    for name, layer, box in plan.labels:
        assert layer in ("m1", "m2", "m3"), name
        assert any(shape_layer == layer and inside(box, shape) for shape_layer, shape in plan.shapes), name
        if name in comparatorcell.PORTS:
            assert box[1] == pytest.approx(y0) or box[3] == pytest.approx(y1), name


def test_capacitors_sized_and_paired_symmetric(layout, sizing):
    az = sizing["preamp"]["az"]
    capm = [box for layer, box in layout.plan.shapes if layer == "mimcap"]
    assert len(capm) == 4
    assert sorted(capm) == sorted(layout.capacitors.values())
    for box in capm:
        assert box[2] - box[0] == pytest.approx(az["w_um"], abs=1e-6)
        assert box[3] - box[1] == pytest.approx(az["l_um"], abs=1e-6)
    for west, east in PAIRS:
        left, right = layout.capacitors[west], layout.capacitors[east]
        assert left[2] < layout.axis < right[0], west
        assert left[0] + right[2] == pytest.approx(2 * layout.axis, abs=1e-6), west
        assert (left[1], left[3]) == (right[1], right[3]), west


def test_switches_mirrored(layout):
    for west, east in SWITCHES:
        left, right = layout.placed[west], layout.placed[east]
        assert left.channel[0] + right.channel[2] == pytest.approx(2 * layout.axis, abs=1e-6), west
        assert left.drain[0] + right.drain[2] == pytest.approx(2 * layout.axis, abs=1e-6), west
        assert left.channel[1] == right.channel[1], west


def test_layout_sizes_equal_the_circuit(layout, sizing):
    parts = comparatorcell.devices(sizing["comparator"]["sizes"])
    assert set(layout.placed) == {name for name, *_ in parts}
    for name, kind, _, _, _, _, _, w, l in parts:
        device = layout.placed[name]
        assert (device.kind, device.w, device.l) == (kind, w, l), name
        assert device.channel[3] - device.channel[1] == pytest.approx(w, abs=1e-6), name
        assert device.channel[2] - device.channel[0] == pytest.approx(l, abs=1e-6), name
    kinds = {"mvnfet": "nfet", "mvpfet": "pfet"}
    channels = Counter((kinds[layer], round(box[3] - box[1], 3), round(box[2] - box[0], 3))
                       for layer, box in layout.plan.shapes if layer in kinds)
    assert channels == Counter((kind, w, l) for _, kind, _, _, _, _, _, w, l in parts)


def test_subcells_placed_once_on_the_axis(layout):
    assert [(instance.name, instance.cell) for instance in layout.instances] == \
        [(name, cell) for name, cell, _ in comparatorcell.cells_placed()]
    flipped = {instance.name: instance.flipped for instance in layout.instances}
    assert flipped == {"XFIRST": False, "XSECOND": True, "XLATCH": False}
    x0, y0, x1, y1 = layout.plan.boundary
    for instance in layout.instances:
        x, y = instance.origin
        assert x0 <= x and x + instance.size[0] <= x1 and y0 <= y and y + instance.size[1] <= y1
        inputs = [instance.pins[port][1] for port in ("INP", "INN")]
        assert (inputs[0][0] + inputs[1][2]) / 2 == pytest.approx(layout.axis, abs=1e-6), instance.name


def test_schematic_carries_each_own_cell_once(tmp_path, sizing):
    parts = [(name, kind, drain, gate, source, body, w, l)
             for name, kind, _, drain, gate, source, body, w, l in comparatorcell.devices(sizing["comparator"]["sizes"])]
    schematic, symbol = xschem.write_hierarchy(tmp_path, comparatorcell.CELL, parts,
                                               comparatorcell.capacitors(sizing["preamp"]["az"]),
                                               comparatorcell.cells_placed(), comparatorcell.PORTS, "test",
                                               {preamp.CELL: preamp.PORTS, latch.CELL: latch.PORTS})
    lines = schematic.read_text().splitlines()
    for name, cell, nets in comparatorcell.cells_placed():
        found = [line for line in lines if f"name={name}}}" in line]
        assert len(found) == 1, name
        assert found[0].startswith(f"C {{{cell}.sym}}") and "m=" not in found[0] and "mult" not in found[0], name
    assert sum(line.startswith(f"C {{{xschem.MIM_SYMBOL}}}") for line in lines) == 4
    assert symbol.name == "sar_comparator.sym"


@pytest.mark.parametrize("group, size, words", [
    ("az_switch", {"w": 5.5, "l": 0.5}, "outside the 0.42 to 5.0 um"),
    ("reference", {"w": 0.65, "l": 8.5}, "outside the 0.5 to 8.0 um"),
    ("logic_n", {"w": 0.3, "l": 0.5}, "below the kit's 0.42 um"),
    ("xc_p", {"w": 0.42, "l": 0.503}, "off the 0.005 um manufacturing grid"),
])
def test_undrawable_size_refused(sizing, rules, group, size, words):
    changed = copy.deepcopy(sizing)
    changed["comparator"]["sizes"][group] = size
    with pytest.raises(DeviceError) as caught:
        comparatorlayout.draw(changed, rules)
    assert words in str(caught.value) and group in str(caught.value) and "\n" not in str(caught.value)


def test_undrawable_capacitor_refused(sizing, rules):
    changed = copy.deepcopy(sizing)
    changed["preamp"]["az"] = {**changed["preamp"]["az"], "w_um": 4.82, "l_um": 5.0}
    with pytest.raises(DeviceError) as caught:
        comparatorlayout.draw(changed, rules)
    assert "square" in str(caught.value) and "\n" not in str(caught.value)


def test_script_places_the_subcells_and_writes_the_gds(tmp_path, sizing, rules):
    text = comparatorlayout.write(tmp_path, sizing, rules, "test").read_text()
    assert "cellname rename (UNNAMED) sar_comparator" in text
    assert "gds read sar_preamp.gds" in text and "gds read sar_latch.gds" in text
    assert text.count("getcell sar_preamp") == 2 and text.count("getcell sar_latch") == 1
    assert text.rstrip().splitlines()[-2:] == ["gds write sar_comparator", "quit -noprompt"]


@pytest.mark.parametrize("side", [4.82, 5.385, 5.97])
def test_no_switch_wire_lies_under_a_riser_of_the_cell_above(sizing, rules, side):
    """At 5.385 um the east switch of the first stage once put its drain wire under XSECOND's bias riser and
    joined I2P to IBIAS; every AZ side moves the switches clear of it, and of the latch's clock riser."""
    changed = copy.deepcopy(sizing)
    changed["preamp"]["az"].update({"w_um": side, "l_um": side})
    drawn = comparatorlayout.draw(changed, rules)
    above = {instance.name: instance for instance in drawn.instances}
    risers = {"MAZ1N": above["XSECOND"].pins["BIAS"], "MAZ1P": above["XSECOND"].pins["BIAS"],
              "MAZ2P": above["XLATCH"].pins["LATCH"], "MAZ2N": above["XLATCH"].pins["LATCH"]}
    for name, (_, box) in risers.items():
        riser = (box[0] + box[2]) / 2
        for terminal, (x, _) in drawn.terminals[name].items():
            assert abs(x - riser) >= comparatorlayout.LANE - 1e-9, (name, terminal)

import copy
from collections import Counter

import pytest

from dolcap import latch
from dolcap.write import devices, latchlayout
from dolcap.write.devices import DeviceError

SPREAD = {
    "start": latch.START,
    "smallest": {group: {"w": 0.42, "l": 0.5} for group in latch.GROUPS},
    "largest": {group: {"w": 5.0, "l": 8.0} for group in latch.GROUPS},
    "long_input": {**latch.START, "input": {"w": 0.6, "l": 4.0}, "isolation": {"w": 1.5, "l": 0.5}},
}
QUADS = {"input": ["MDL", "M1A", "M2A", "M2B", "M1B", "MDR"], "cross_n": ["MCL", "M14A", "M15A", "M15B", "M14B", "MCR"]}
PAIRS = [("MTA", "MTB"), ("M3", "M4"), ("M10", "M11"), ("M5", "M6"), ("M7", "M8"), ("M12", "M13"), ("MQN", "MON"),
         ("MQP", "MOP")]
GRID = 0.005


@pytest.fixture(scope="module")
def rules():
    return devices.load_rules()


@pytest.fixture(scope="module", params=list(SPREAD), ids=list(SPREAD))
def drawn(request, rules):
    sizes = SPREAD[request.param]
    return (sizes, *latchlayout.draw(sizes, rules))


def middle(box):
    return (box[0] + box[2]) / 2


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def test_quads_in_order_between_dummies(drawn):
    sizes, _, placed, axis = drawn
    parts = {name: nets for name, _, group, *nets, _, _ in latch.devices(sizes)}
    for group, names in QUADS.items():
        assert [name for name, _, kind, *_ in latch.devices(sizes) if kind == group] == names
        channels = [placed[name].channel for name in names]
        assert sorted(channels) == channels
        steps = {round(right[0] - left[0], 4) for left, right in zip(channels, channels[1:])}
        assert len(steps) == 1, group
        assert len({(box[1], box[3]) for box in channels}) == 1, group
        for name in (names[0], names[-1]):
            assert set(parts[name]) == {"VSS"}, name
        for first, second in ((names[1], names[4]), (names[2], names[3])):
            centroid = (middle(placed[first].channel) + middle(placed[second].channel)) / 2
            assert centroid == pytest.approx(axis, abs=1e-3), (first, second)


def test_pairs_mirrored_about_the_axis(drawn):
    _, _, placed, axis = drawn
    assert on_grid(axis)
    for west, east in PAIRS:
        left, right = placed[west], placed[east]
        assert middle(left.channel) < axis < middle(right.channel), west
        assert left.channel[0] + right.channel[2] == pytest.approx(2 * axis, abs=1e-6), west
        assert left.channel[1] == right.channel[1], west
        assert left.drain[0] + right.drain[2] == pytest.approx(2 * axis, abs=1e-6), west
        assert left.gate[0] + right.gate[2] == pytest.approx(2 * axis, abs=1e-6), west
        assert all(on_grid(value) for value in left.channel + right.channel), west


def test_ports_and_inner_nets_labelled_on_metal(drawn):
    _, plan, _, axis = drawn
    assert Counter(name for name, _, _ in plan.labels) == Counter([*latch.PORTS, *latchlayout.INNER])
    x0, y0, x1, y1 = plan.boundary
    labels = {name: (layer, box) for name, layer, box in plan.labels}
    for name, (layer, box) in labels.items():
        assert layer in ("m1", "m2"), name
        assert any(shape_layer == layer and shape[0] <= box[0] and box[2] <= shape[2] and shape[1] <= box[1]
                   and box[3] <= shape[3] for shape_layer, shape in plan.shapes), name
    for name in latch.PORTS:
        box = labels[name][1]
        assert box[1] == pytest.approx(y0) or box[3] == pytest.approx(y1), name
    (inp_layer, inp), (inn_layer, inn) = labels["INP"], labels["INN"]
    assert inp_layer == inn_layer and inp[1] == inn[1]
    assert middle(inp) + middle(inn) == pytest.approx(2 * axis, abs=1e-3)


def test_layout_sizes_equal_the_schematic(drawn):
    sizes, plan, placed, _ = drawn
    parts = latch.devices(sizes)
    assert set(placed) == {name for name, *_ in parts}
    for name, kind, _, _, _, _, _, w, l in parts:
        device = placed[name]
        assert (device.kind, device.w, device.l) == (kind, w, l), name
        assert device.channel[3] - device.channel[1] == pytest.approx(w, abs=1e-6), name
        assert device.channel[2] - device.channel[0] == pytest.approx(l, abs=1e-6), name
    kinds = {"mvnfet": "nfet", "mvpfet": "pfet"}
    channels = Counter((kinds[layer], round(box[3] - box[1], 3), round(box[2] - box[0], 3))
                       for layer, box in plan.shapes if layer in kinds)
    assert channels == Counter((kind, w, l) for _, kind, _, _, _, _, _, w, l in parts)


def test_shapes_inside_the_boundary(drawn):
    _, plan, _, _ = drawn
    x0, y0, x1, y1 = plan.boundary
    assert (x0, y0) == (0, 0)
    for layer, box in plan.shapes:
        assert x0 <= box[0] and box[2] <= x1 and y0 <= box[1] and box[3] <= y1, layer


@pytest.mark.parametrize("group, size, words", [
    ("input", {"w": 5.5, "l": 1.0}, "outside the 0.42 to 5.0 um"),
    ("input", {"w": 2.0, "l": 8.5}, "outside the 0.5 to 8.0 um"),
    ("tail", {"w": 0.3, "l": 1.0}, "below the kit's 0.42 um"),
    ("release", {"w": 1.0, "l": 1.003}, "off the 0.005 um manufacturing grid"),
])
def test_undrawable_size_refused(rules, group, size, words):
    sizes = copy.deepcopy(latch.START)
    sizes[group] = size
    with pytest.raises(DeviceError) as caught:
        latchlayout.plan_latch(sizes, rules)
    assert words in str(caught.value) and group in str(caught.value) and "\n" not in str(caught.value)


def test_script_writes_the_gds(tmp_path, rules):
    script = latchlayout.write(tmp_path, latch.START, rules, "test")
    text = script.read_text()
    assert script.name == "sar_latch.tcl"
    assert "cellname rename (UNNAMED) sar_latch" in text and "gds write sar_latch" in text

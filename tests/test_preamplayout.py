import copy
from collections import Counter

import pytest

from dolcap import preamp
from dolcap.write import devices, preamplayout

SPREAD = {
    "start": preamp.START,
    "smallest": {group: {"w": 0.42, "l": 0.5} for group in preamp.GROUPS},
    "largest": {"input": {"w": 10.0, "l": 8.0}, "load": {"w": 5.0, "l": 8.0}, "tail": {"w": 5.0, "l": 8.0}},
    "uneven": {"input": {"w": 3.335, "l": 0.505}, "load": {"w": 1.115, "l": 2.345}, "tail": {"w": 2.005, "l": 1.005}},
}
BOTTOM = ("INP", "INN", "BIAS", "VSS")
SWAP = {"OUTN": "OUTP", "OUTP": "OUTN"}


@pytest.fixture(scope="module")
def rules():
    return devices.load_rules()


@pytest.fixture(scope="module", params=list(SPREAD), ids=list(SPREAD))
def drawn(request, rules):
    sizes = SPREAD[request.param]
    return (sizes, *preamplayout.draw(sizes, rules))


def quad(sizes):
    return [name for name, _, group, *_ in preamp.devices(sizes) if group == "input"]


def middle(box):
    return (box[0] + box[2]) / 2


def mirror(box, axis):
    return (round(2 * axis - box[2], 4), box[1], round(2 * axis - box[0], 4), box[3])


def test_quad_in_order_on_an_even_pitch(drawn):
    sizes, _, placed, _ = drawn
    names = quad(sizes)
    assert names == ["MDL", "M1A", "M2A", "M2B", "M1B", "MDR"]
    channels = [placed[name].channel for name in names]
    assert sorted(channels) == channels
    steps = {round(right[0] - left[0], 4) for left, right in zip(channels, channels[1:])}
    assert len(steps) == 1
    assert len({(box[1], box[3]) for box in channels}) == 1
    assert len({round(placed[name].drain[0] - placed[name].channel[0], 4) for name in names}) == 1


def test_each_input_centroid_on_the_axis(drawn):
    sizes, _, placed, axis = drawn
    names = quad(sizes)
    row = (placed[names[0]].channel[0] + placed[names[-1]].channel[2]) / 2
    assert row == pytest.approx(axis, abs=1e-3)
    for pair in (("M1A", "M1B"), ("M2A", "M2B")):
        centroid = sum(middle(placed[name].channel) for name in pair) / 2
        assert centroid == pytest.approx(axis, abs=1e-3)


def test_dummies_at_both_ends(drawn):
    sizes, _, placed, _ = drawn
    parts = {name: nets for name, _, _, *nets, _, _ in preamp.devices(sizes)}
    names = quad(sizes)
    for name in (names[0], names[-1]):
        assert set(parts[name]) == {"VSS"}
    assert all("VSS" not in parts[name][:3] for name in names[1:-1])


def test_loads_and_tails_mirrored(drawn):
    sizes, _, placed, axis = drawn
    others = [part for part in preamp.devices(sizes) if part[2] != "input"]
    assert {part[1] for part in others} == {"nfet", "pfet"}
    for name, kind, _, drain, gate, source, _, w, l in others:
        twins = [other for other in others if placed[other[0]].channel == mirror(placed[name].channel, axis)]
        assert len(twins) == 1, name
        twin = twins[0]
        assert (twin[1], twin[7], twin[8]) == (kind, w, l)
        assert twin[3:6] == tuple(SWAP.get(net, net) for net in (drain, gate, source)), name
        assert placed[twin[0]].drain == mirror(placed[name].drain, axis), name


def test_every_port_labelled_once_on_an_edge(drawn):
    _, plan, _, axis = drawn
    assert Counter(name for name, _, _ in plan.labels) == Counter(preamp.PORTS)
    x0, y0, x1, y1 = plan.boundary
    labels = {name: box for name, _, box in plan.labels}
    for name, layer, box in plan.labels:
        assert layer in ("m1", "m2")
        if name in BOTTOM:
            assert box[1] == pytest.approx(y0), name
        else:
            assert box[3] == pytest.approx(y1), name
    for west, east in (("INP", "INN"), ("OUTN", "OUTP")):
        assert middle(labels[west]) + middle(labels[east]) == pytest.approx(2 * axis, abs=1e-3)


def test_one_channel_per_device(drawn):
    sizes, plan, _, _ = drawn
    kinds = {"mvnfet": "nfet", "mvpfet": "pfet"}
    channels = Counter((kinds[layer], round(box[3] - box[1], 3), round(box[2] - box[0], 3))
                       for layer, box in plan.shapes if layer in kinds)
    assert channels == Counter((kind, w, l) for _, kind, _, _, _, _, _, w, l in preamp.devices(sizes))


def test_shapes_stay_inside_the_boundary(drawn):
    _, plan, _, _ = drawn
    x0, y0, x1, y1 = plan.boundary
    assert (x0, y0) == (0, 0)
    for layer, box in plan.shapes:
        assert x0 <= box[0] and box[2] <= x1 and y0 <= box[1] and box[3] <= y1, layer


def test_missing_group_fails_in_one_line(rules):
    sizes = {group: size for group, size in preamp.START.items() if group != "tail"}
    with pytest.raises(ValueError) as caught:
        preamplayout.plan_preamp(sizes, rules)
    assert "tail" in str(caught.value) and "\n" not in str(caught.value)


@pytest.mark.parametrize("size, words", [
    ({"w": "wide", "l": 1.0}, "input"),
    ({"w": 1.0}, "input"),
    ({"w": 0.3, "l": 1.0}, "below the kit's 0.42 um"),
    ({"w": 1.0, "l": 1.003}, "off the 0.005 um manufacturing grid"),
])
def test_garbled_size_fails_in_one_line(rules, size, words):
    sizes = copy.deepcopy(preamp.START)
    sizes["input"] = size
    with pytest.raises(ValueError) as caught:
        preamplayout.plan_preamp(sizes, rules)
    assert words in str(caught.value) and "\n" not in str(caught.value)


def test_script_writes_the_gds(tmp_path, rules):
    script = preamplayout.write(tmp_path, preamp.START, rules, "test")
    text = script.read_text()
    assert script.name == "sar_preamp.tcl"
    assert "cellname rename (UNNAMED) sar_preamp" in text and "gds write sar_preamp" in text

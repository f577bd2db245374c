import copy
from collections import Counter
from pathlib import Path

import pytest

from dolcap import kit, sizingfile, switches
from dolcap.write import devices, magic, switchlayout

SIZING = Path(__file__).parents[1] / "designs" / "sar_core" / "sizing.json"
LONG = {**switches.START, "driver_p": {"w": 2.0, "l": 1.5}, "purge_x_n": {"w": 1.0, "l": 8.0},
        "inverter_n": {"w": 0.84, "l": 0.6}}


@pytest.fixture(scope="module")
def rules():
    return devices.load_rules()


@pytest.fixture(scope="module")
def dac():
    return magic.plan_dac(sizingfile.read_sizing(SIZING), kit.load().rules)


@pytest.fixture(scope="module")
def pins(dac):
    return switchlayout.dac_pins(dac)


@pytest.fixture(scope="module")
def plan(pins, rules):
    return switchlayout.plan_switches(switches.START, pins, rules)


def channels(plan):
    kinds = {"mvnfet": "nfet", "mvpfet": "pfet"}
    return Counter((kinds[layer], round(box[3] - box[1], 3), round(box[2] - box[0], 3))
                   for layer, box in plan.shapes if layer in kinds)


def test_cell_abuts_the_dac(plan, dac):
    x0, y0, x1, y1 = plan.boundary
    assert y1 == pytest.approx(dac.boundary[1])
    assert dac.boundary[0] - 1e-6 <= x0 < x1 <= dac.boundary[2] + 1e-6
    assert y0 < y1


def test_bit_pins_meet_the_dac(plan, dac):
    labels = {name: (layer, box) for name, layer, box in plan.labels}
    for name, layer, box in dac.labels:
        if name in switches.BITS:
            mine_layer, mine = labels[name]
            assert mine_layer == "m3"
            assert (mine[0], mine[2]) == pytest.approx((box[0], box[2]))
            assert mine[3] == pytest.approx(plan.boundary[3])
    order = [name for name, _, _ in sorted(plan.labels, key=lambda label: label[2][0]) if name in switches.BITS]
    assert order == switches.BITS


def test_every_port_has_one_label_on_an_edge(plan):
    assert Counter(name for name, _, _ in plan.labels) == Counter(switches.PORTS)
    x0, y0, x1, y1 = plan.boundary
    for name, layer, box in plan.labels:
        assert layer in ("m1", "m2", "m3")
        edge = box[3] if name in (*switches.BITS, "X", "Y") else box[1]
        assert edge == pytest.approx(y1 if name in (*switches.BITS, "X", "Y") else y0), name


def test_x_and_y_sit_under_their_halves(plan, pins):
    labels = {name: box for name, _, box in plan.labels}
    assert labels["X"][2] < pins["D5"][0] < labels["Y"][0]


@pytest.mark.parametrize("sizes", [switches.START, LONG], ids=["start", "long"])
def test_one_channel_per_device(sizes, pins, rules):
    plan = switchlayout.plan_switches(sizes, pins, rules)
    expected = Counter((kind, w, l) for _, kind, _, _, _, _, _, w, l in switches.devices(sizes))
    assert channels(plan) == expected


def test_missing_group_fails_in_one_line(pins, rules):
    sizes = {group: size for group, size in switches.START.items() if group != "purge_y_n"}
    with pytest.raises(ValueError) as caught:
        switchlayout.plan_switches(sizes, pins, rules)
    assert "purge_y_n" in str(caught.value) and "\n" not in str(caught.value)


@pytest.mark.parametrize("size, words", [
    ({"w": "wide", "l": 0.5}, "driver_n"),
    ({"l": 0.5}, "driver_n"),
    ({"w": 0.3, "l": 0.5}, "below the kit's 0.42 um"),
    ({"w": 0.42, "l": 0.503}, "off the 0.005 um manufacturing grid"),
])
def test_garbled_size_fails_in_one_line(pins, rules, size, words):
    sizes = copy.deepcopy(switches.START)
    sizes["driver_n"] = size
    with pytest.raises((ValueError, devices.DeviceError)) as caught:
        switchlayout.plan_switches(sizes, pins, rules)
    assert words in str(caught.value) and "\n" not in str(caught.value)


def test_rows_wider_than_the_dac_are_refused(pins, rules):
    sizes = {group: {"w": 0.42, "l": 8.0} for group in switches.GROUPS}
    with pytest.raises(devices.DeviceError, match="the DAC gives"):
        switchlayout.plan_switches(sizes, pins, rules)


def test_script_writes_the_gds(tmp_path, pins, rules):
    script = switchlayout.write(tmp_path, switches.START, pins, rules, "test")
    text = script.read_text()
    assert script.name == "sar_switches.tcl"
    assert "gds write sar_switches" in text and "cellname rename (UNNAMED) sar_switches" in text


def test_shapes_stay_inside_the_boundary(plan):
    x0, y0, x1, y1 = plan.boundary
    for layer, box in plan.shapes:
        assert x0 - 1e-6 <= box[0] and box[2] <= x1 + 1e-6 and y0 - 1e-6 <= box[1] and box[3] <= y1 + 1e-6, layer

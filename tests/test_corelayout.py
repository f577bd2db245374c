import pytest

from dolcap import kit, sizingfile
from dolcap.write import corelayout, devices, magic
from dolcap.write.devices import DeviceError

SIZING = "designs/sar_core/sizing.json"


@pytest.fixture(scope="module")
def drawn():
    sizing = sizingfile.read_sizing(SIZING)
    facts = kit.load()
    plan, placed = corelayout.draw(sizing, devices.load_rules(), facts)
    return plan, placed, magic.plan_dac(sizing, facts.rules)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def test_every_port_and_probe_is_labelled_once(drawn):
    plan, _, _ = drawn
    names = [name for name, _, _ in plan.labels]
    for net in [*corelayout.PORTS, *corelayout.PROBED, "X", "Y"]:
        assert names.count(net) == 1, net


def test_the_straps_pass_over_no_dummy_capacitor(drawn):
    plan, _, dac = drawn
    capacitors = [box for layer, box in dac.shapes if layer == "mimcap"]
    straps = [box for layer, box in plan.shapes if layer == "m4"]
    assert straps
    for strap in straps:
        assert not any(overlaps(strap, box) for box in capacitors)


def test_the_channel_tracks_keep_their_spacing(drawn):
    plan, _, _ = drawn
    tracks = sorted((box for layer, box in plan.shapes if layer == "m3" and box[2] - box[0] > 5
                     and abs(box[3] - box[1] - corelayout.TRACK) < 1e-6), key=lambda box: box[1])
    assert len(tracks) == len(corelayout.PORTS) - 2 + 1
    for lower, upper in zip(tracks, tracks[1:]):
        assert upper[1] - lower[3] >= 0.3 - 1e-9


def test_every_port_is_on_the_cells_edge(drawn):
    plan, _, _ = drawn
    west, bottom, east, _ = plan.boundary
    for name, _, box in plan.labels:
        if name in corelayout.PORTS:
            assert abs(box[0] - west) < 1e-6 or abs(box[2] - east) < 1e-6 or abs(box[1] - bottom) < 1e-6, name


def test_a_port_on_no_pin_fails():
    with pytest.raises(DeviceError, match="net VREFP is on no pin"):
        corelayout.channel_routes({"XC": (0, 0, 1, 1), "CONV": (2, 0, 3, 1), "VCM": (4, 0, 5, 1), "VDD": (6, 0, 7, 1),
                                   "VSS": (8, 0, 9, 1)}, {}, 0.0)


def test_the_comparator_is_mirrored_under_the_switches(drawn):
    _, placed, _ = drawn
    by_name = {entry.name: entry for entry in placed}
    assert by_name["XCOMP"].orientation == "v"
    assert by_name["XDAC"].origin == by_name["XSW"].origin == (0.0, 0.0)


def test_no_room_for_a_strap_fails(drawn):
    _, _, dac = drawn
    sheet = (0.0, 0.0, 0.9, 20.0)
    with pytest.raises(DeviceError, match="no room for a met4 strap"):
        corelayout.strap_column(dac, (0.2, 0.6), sheet, 0.1)

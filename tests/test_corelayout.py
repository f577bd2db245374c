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


def main_lines(dac, layer):
    return [box for bit, kind, box in dac.lines if kind == layer and bit in {f"D{index}" for index in range(6, 12)}]


def test_the_shield_covers_every_main_bus_east_of_the_exits(drawn):
    plan, _, dac = drawn
    plates = [box for layer, box in plan.shapes if layer == "m3" and box[3] - box[1] > 3]
    assert len(plates) == 1
    plate = plates[0]
    exits = main_lines(dac, "m3")
    for bus in main_lines(dac, "m2"):
        assert plate[1] < bus[1] and bus[3] < plate[3]
        assert plate[0] <= max(box[2] for box in exits) + 0.5 and bus[2] < plate[2]
    for box in exits:
        assert box[2] + 0.3 <= plate[0]


def test_x_strap_runs_over_the_shield_where_it_passes_the_main_buses(drawn):
    plan, _, dac = drawn
    plate = next(box for layer, box in plan.shapes if layer == "m3" and box[3] - box[1] > 3)
    buses = main_lines(dac, "m2")
    top = max(box[3] for box in buses)
    label = next(box for name, layer, box in plan.labels if name == "X")
    column = next(box for layer, box in plan.shapes if layer == "m4" and box[0] <= label[0] + 1e-6
                  and label[2] <= box[2] + 1e-6
                  and box[3] - box[1] > 5)
    # within Magic's 8 um side halo of a bus, the strap has the plate beneath it
    assert plate[0] + 8 <= column[0] and column[2] <= plate[2] - 8
    assert plate[3] >= top


def test_a_dac_plan_without_main_buses_fails(drawn):
    _, _, dac = drawn
    bare = magic.Plan(dac.cell, dac.unit)
    with pytest.raises(DeviceError, match="no bus or exit of the main bit lines"):
        corelayout.shield(magic.Plan("sar_core", None), devices.load_rules(), bare, -11.54)

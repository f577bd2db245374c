from collections import Counter

import pytest

from dolcap.write import devices, magic


@pytest.fixture(scope="module")
def rules():
    return devices.load_rules()


def channels(plan):
    kinds = {"mvnfet": "nfet", "mvpfet": "pfet"}
    return Counter((kinds[layer], round(box[3] - box[1], 3), round(box[2] - box[0], 3))
                   for layer, box in plan.shapes if layer in kinds)


@pytest.mark.parametrize("kind, w, l, words", [
    ("nfet", 0.423, 0.5, "w = 0.423 um is off the 0.005 um manufacturing grid"),
    ("pfet", 0.42, 0.502, "l = 0.502 um is off the 0.005 um manufacturing grid"),
    ("nfet", 0.4, 0.5, "w = 0.4 um is below the kit's 0.42 um of diff/tap.2"),
    ("pfet", 0.42, 0.45, "l = 0.45 um is below the kit's 0.5 um of poly.13"),
    ("nfet", "0.42", 0.5, "w = '0.42' is not a length"),
])
def test_bad_size_is_refused(rules, kind, w, l, words):
    with pytest.raises(devices.DeviceError) as caught:
        devices.transistor(magic.Plan("probe", None), rules, kind, w, l)
    message = str(caught.value)
    assert words in message and "\n" not in message
    if "below" in message:
        assert ".tech:" in message


def test_test_cell_has_its_four_channels(rules):
    plan, placed = devices.plan_testcell(rules)
    assert channels(plan) == Counter((kind, w, l) for _, kind, w, l, _ in devices.TESTPARTS)
    assert sorted(placed) == sorted(part[0] for part in devices.TESTPARTS)


def test_via2_pads_follow_the_rules(rules):
    plan = magic.Plan("probe", None)
    lower, upper = devices.via2(plan, rules, 1.0, 2.0)
    cut = next(box for layer, box in plan.shapes if layer == "via2")
    assert cut[2] - cut[0] == pytest.approx(devices.rule(rules, "via2.1a"))
    assert cut[1] - lower[1] == pytest.approx(devices.rule(rules, "via2.4a"))
    assert cut[0] - upper[0] == pytest.approx(devices.rule(rules, "met3.4"))

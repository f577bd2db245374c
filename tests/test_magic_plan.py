import copy
import dataclasses
import json
import re
from collections import Counter
from decimal import Decimal
from pathlib import Path

import pytest

from dolcap import kit
from dolcap.write import magic

SIZING = Path(__file__).parents[1] / "designs" / "sar_core" / "sizing.json"
COMMAND = "dolcap draw sar"
TOLERANCE = 1e-6


@pytest.fixture(scope="module")
def facts():
    return kit.load()


@pytest.fixture(scope="module")
def sizing():
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def plan(sizing, facts):
    return magic.plan_dac(sizing, facts.rules)


def capacitors(plan):
    return [site for site in plan.sites if site.kind != "dummy"]


def test_units_and_bridge(plan, sizing):
    w = sizing["unit"]["w_um"]
    sites = capacitors(plan)
    assert len(sites) == 127

    main = Counter(site.bottom for site in sites if (site.kind, site.grid, site.top) == ("unit", "main", "X"))
    sub = Counter(site.bottom for site in sites if (site.kind, site.grid, site.top) == ("unit", "sub", "Y"))
    bridge = [(site.top, site.bottom) for site in sites if site.kind == "bridge"]
    assert main == dict(zip(["D11", "D10", "D9", "D8", "D7", "D6"], [32, 16, 8, 4, 2, 1]))
    assert sub == dict(zip(["D5", "D4", "D3", "D2", "D1", "D0"], [32, 16, 8, 4, 2, 1]))
    assert bridge == [("Y", "X")]

    for site in sites:
        x0, y0, x1, y1 = site.capm
        width, length = (sizing["bridge"]["w_um"], sizing["bridge"]["l_um"]) if site.kind == "bridge" else (w, w)
        assert x1 - x0 == pytest.approx(width, abs=TOLERANCE) and y1 - y0 == pytest.approx(length, abs=TOLERANCE)


@pytest.mark.parametrize("grid", ["main", "sub"])
def test_every_bit_is_centred(plan, grid):
    centre = plan.grids[grid][3]
    by_bit = {}
    for site in plan.units(grid):
        x0, y0, x1, y1 = site.capm
        by_bit.setdefault(site.bottom, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    assert len(by_bit) == 6
    for bit, centres in by_bit.items():
        x = sum(point[0] for point in centres) / len(centres)
        y = sum(point[1] for point in centres) / len(centres)
        assert (x, y) == pytest.approx(centre, abs=TOLERANCE), bit


def ring_index(low, high, start, pitch, count, w):
    """Column or row of a dummy span next to a grid of count units; None when off the ring.

    A dummy is narrower than a unit, so on the outer sides only its inner edge is on the pitch.
    """
    gap = pitch - w
    end = start + (count - 1) * pitch + w
    if abs(high - (start - gap)) < TOLERANCE:
        return -1
    if abs(low - (end + gap)) < TOLERANCE:
        return count
    index = round((low - start) / pitch)
    if 0 <= index < count and abs(low - (start + index * pitch)) < TOLERANCE and abs(high - low - w) < TOLERANCE:
        return index
    return None


def ring_positions(plan, grid):
    columns, rows, origin_x = plan.grids[grid][:3]
    origin_y = min(site.capm[1] for site in plan.units(grid))
    unit = plan.unit
    positions = []
    for site in plan.dummies(grid):
        x0, y0, x1, y1 = site.capm
        positions.append((ring_index(x0, x1, origin_x, unit.pitch_x, columns, unit.w),
                          ring_index(y0, y1, origin_y, unit.pitch_y, rows, unit.w)))
    return positions


def ring_closed(plan, grid):
    columns, rows = plan.grids[grid][:2]
    expected = {(column, row) for column in range(-1, columns + 1) for row in range(-1, rows + 1)
                if not (0 <= column < columns and 0 <= row < rows)}
    positions = ring_positions(plan, grid)
    return len(positions) == len(expected) and set(positions) == expected


@pytest.mark.parametrize("grid", ["main", "sub"])
def test_dummy_ring_is_closed(plan, grid):
    columns, rows = plan.grids[grid][:2]
    assert (columns + 2) * (rows + 2) - columns * rows == 36
    assert ring_closed(plan, grid)
    assert all((site.top, site.bottom) == ("VSS", "VSS") for site in plan.dummies(grid))


@pytest.mark.parametrize("grid", ["main", "sub"])
@pytest.mark.parametrize("which", [0, -1])
def test_open_ring_is_detected(plan, grid, which):
    broken = copy.deepcopy(plan)
    broken.sites.remove(broken.dummies(grid)[which])
    assert not ring_closed(broken, grid)


@pytest.mark.parametrize("grid", ["main", "sub"])
def test_dummy_one_grid_step_off_is_detected(plan, grid):
    broken = copy.deepcopy(plan)
    dummy = broken.dummies(grid)[0]
    x0, y0, x1, y1 = dummy.capm
    dummy.capm = (x0 + 0.005, y0, x1 + 0.005, y1)
    assert not ring_closed(broken, grid)


def facing_pairs(sites, limit):
    """Pairs of capm boxes, one under X and one under Y, that face each other across at most limit."""
    count = 0
    for i, first in enumerate(sites):
        for second in sites[i + 1:]:
            if {first.top, second.top} != {"X", "Y"}:
                continue
            one, two = first.capm, second.capm
            gap_x, gap_y = max(two[0] - one[2], one[0] - two[2]), max(two[1] - one[3], one[1] - two[3])
            if (gap_x <= limit and gap_y < -TOLERANCE) or (gap_y <= limit and gap_x < -TOLERANCE):
                count += 1
    return count


def test_x_and_y_never_face(plan):
    limit = max(plan.unit.pitch_x, plan.unit.pitch_y) - plan.unit.w + TOLERANCE
    assert facing_pairs(plan.sites, limit) == 0


@pytest.mark.parametrize("tops, count", [(("X", "Y"), 1), (("Y", "X"), 1), (("X", "X"), 0)])
def test_facing_pairs_counts_a_made_up_pair(tops, count):
    limit = 1.79 + TOLERANCE
    left = magic.Site("main", "unit", (0.0, 0.0, 4.0, 4.0), tops[0], "D11")
    right = magic.Site("sub", "unit", (5.48, 1.0, 9.48, 5.0), tops[1], "D5")
    above = dataclasses.replace(right, capm=(1.0, 5.48, 5.0, 9.48))
    farther = dataclasses.replace(right, capm=(5.795, 1.0, 9.795, 5.0))
    diagonal = dataclasses.replace(right, capm=(5.48, 5.48, 9.48, 9.48))
    assert facing_pairs([left, right], limit) == count
    assert facing_pairs([left, above], limit) == count
    assert facing_pairs([left, farther], limit) == 0
    assert facing_pairs([left, diagonal], limit) == 0


def test_magic_script(plan):
    script = magic.tcl(plan, COMMAND)
    lines = script.splitlines()
    assert lines.count("paint mimcap") == 127 + 72
    assert magic.tcl(plan, COMMAND) == script
    assert "generated" in lines[0] and COMMAND in lines[0]

    boxes = [line.split()[1:] for line in lines if line.startswith("box ")]
    assert boxes and all(len(box) == 4 for box in boxes)
    # a bare number is in magic's internal units; only zero means the same in both
    for box in boxes:
        for text in box:
            assert re.fullmatch(r"-?\d+(\.\d+)?um", text) or text == "0", text
            assert Decimal(text.removesuffix("um")) % Decimal("0.005") == 0, text


@pytest.mark.parametrize("garble, error", [
    (lambda sizing: sizing["unit"].pop("w_um"), KeyError),
    (lambda sizing: sizing["layout"].update(columns=8), ValueError),
    (lambda sizing: sizing["layout"].update(columns=11), ValueError),
    (lambda sizing: sizing.pop("layout"), KeyError),
])
def test_garbled_sizing_is_refused(sizing, facts, garble, error):
    broken = copy.deepcopy(sizing)
    garble(broken)
    with pytest.raises(error):
        magic.plan_dac(broken, facts.rules)

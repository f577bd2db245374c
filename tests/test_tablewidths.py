import json
import math
import pathlib

import pytest

from dolcap import gmid, tablewidths
from dolcap.switchtables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPANS = [(0.42, 0.75), (0.75, 1.0)]
SLOPE_V = 0.04


def made_up(output):
    """A sweeper of made-up exponential curves whose gds per um follows output(W)."""
    calls = []

    def sweeper(widths):
        calls.append(list(widths))
        tables = {}
        for width in widths:
            rows = []
            for step in range(81):
                vgs = step * 0.01
                current = 1e-12 * math.exp(vgs / SLOPE_V)
                rows.append({"corner": "tt", "l_um": 2.0, "vgs_v": vgs, "vds_v": 1.65, "id_a_um": current,
                             "gm_s_um": current / SLOPE_V, "gds_s_um": current * output(width),
                             "cgg_f_um": 1e-15, "cgd_f_um": 1e-16})
            tables[width] = rows
        return tables

    return sweeper, calls


def refine(output, **options):
    sweeper, calls = made_up(output)
    widths, intervals = tablewidths.refine("nfet", SPANS, sweeper, ["tt"], lengths=(2.0,), densities=(1e-8,),
                                           **options)
    return widths, intervals, calls


def test_a_figure_straight_in_one_over_width_needs_only_the_ends():
    widths, intervals, calls = refine(lambda width: 0.01 * (1 + 0.5 / width))
    assert widths == [0.42, 0.75, 0.755, 1.0]
    assert all(entry["worst"]["ratio"] <= 1 for entry in intervals)
    assert len(calls) == 1


def test_a_bump_inside_a_bin_is_split_until_every_probe_holds():
    widths, intervals, _ = refine(lambda width: 0.01 * (1 + 0.5 * math.exp(-((width - 0.6) / 0.05) ** 2)))
    assert widths[0] == 0.42 and 0.75 in widths and len([width for width in widths if width < 0.75]) > 2
    assert [width for width in widths if width > 0.75] == [0.755, 1.0]
    assert all(entry["worst"]["ratio"] <= 1 for entry in intervals)
    for low, high in zip(widths, widths[1:]):
        assert any(entry["from_um"] == low and entry["to_um"] == high for entry in intervals) or (low, high) == (
            0.75, 0.755)


def test_a_bump_too_sharp_for_the_shortest_pair_fails_in_one_line():
    with pytest.raises(TableError) as error:
        refine(lambda width: 0.01 * (1 + 3 * math.exp(-((width - 0.6) / 0.015) ** 2)))
    message = str(error.value)
    assert message.startswith("nfet: between the tables at") and "misses gds by" in message
    assert "\n" not in message


@pytest.mark.xfail(strict=True, reason="listed miss: a bump narrower than the probes' spacing falls between them "
                                       "and is never seen; the three probes of a pair sample it, they do not bound it")
def test_a_bump_between_the_probes_fails():
    with pytest.raises(TableError):
        refine(lambda width: 0.01 * (1 + 3 * math.exp(-((width - 0.6) / 0.004) ** 2)))


@pytest.mark.parametrize("share", [0.9, 1.1])
def test_a_probe_just_either_side_of_its_tolerance(share):
    """gds a share of its tolerance off at the probe splits the pair only past the tolerance."""
    middle = tablewidths.between(0.42, 0.75, 0.5)
    probes = set(tablewidths.probes(0.42, 0.75))

    def output(width):
        expected = 0.01 * (0.02 / 0.01) ** ((1 / width - 1 / 0.42) / (1 / 0.75 - 1 / 0.42))
        return expected * (1 + share * gmid.TOLERANCES["gds"]) if width == middle else expected

    assert middle in probes
    widths, intervals, _ = refine(output)
    split = len([width for width in widths if width < 0.75]) > 1
    assert split is (share > 1)


def test_the_committed_widths_name_their_generator_and_hold_every_probe():
    body = json.loads((ROOT / gmid.WIDTHS_FILE).read_text())
    assert body["generator"] == gmid.WIDTHS_COMMAND and body["tolerances"] == gmid.TOLERANCES
    for kind in gmid.KINDS:
        assert all(entry["worst"] is None or entry["worst"]["ratio"] <= 1 for entry in body[kind]["intervals"])

import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from dolcap import capdac, kit, sar
from dolcap.unitcell import UnitCell

SIZING = Path(__file__).parents[1] / "designs" / "sar_core" / "sizing.json"
SPEC = sar.SPECIFICATION
GRID = 0.005


@pytest.fixture(scope="module")
def facts():
    return kit.load()


@pytest.fixture(scope="module")
def law(facts):
    return capdac.combined_law(facts)


@pytest.fixture(scope="module")
def w():
    return json.loads(SIZING.read_text())["unit"]["w_um"]


def sized(law, facts, side):
    return capdac.make_dac(law, UnitCell.from_rules(side, facts.rules), facts.m4_m3_overlap.value)


@pytest.fixture(scope="module")
def dac(law, facts, w):
    return sized(law, facts, w)


def ideal_weights():
    return capdac.Dac(unit_ff=40.0, mim_ff=40.0, sigma_unit=0.0).nominal_weights()


def raised(index, delta_lsb):
    weight = ideal_weights()
    weight[index] += delta_lsb * weight.sum() / 4095
    return weight


def test_committed_unit_is_the_yield_edge(law, facts, w):
    passing, _ = sized(law, facts, w).yield_mc(SPEC["samples"], SPEC["seed"])
    below, _ = sized(law, facts, round(w - GRID, 4)).yield_mc(SPEC["samples"], SPEC["seed"])
    assert passing >= SPEC["yield_target"] > below


def test_smallest_unit_finds_the_committed_unit(law, facts, w):
    found = capdac.smallest_unit(law, facts.rules, facts.m4_m3_overlap.value,
                                 SPEC["yield_target"], SPEC["samples"], SPEC["seed"])
    assert found == w


def test_smallest_unit_rejects_an_unreachable_target(law, facts):
    with pytest.raises(ValueError):
        capdac.smallest_unit(law, facts.rules, facts.m4_m3_overlap.value, 1.01, SPEC["samples"], SPEC["seed"])


@pytest.mark.parametrize("sigmas, worst", [
    ({"D11": 0.5, "D10": 0.3}, "D11"), ({"D10": 0.3, "D11": 0.5}, "D11"),
    ({"D10": 0.5, "D11": 0.3}, "D10"), ({"D11": 0.3, "D10": 0.5}, "D10"),
])
def test_worst_carry_takes_the_larger_sigma(sigmas, worst):
    assert capdac.worst_carry(sigmas) == (worst, 0.5)


def test_worst_carry_of_nothing():
    with pytest.raises(ValueError):
        capdac.worst_carry({})


def test_main_carry_sigma_three_ways(dac):
    analytic = dac.carry_sigmas()["D11"]
    monte_carlo = dac.main_carry_mc(SPEC["samples"], SPEC["seed"]).std()
    hand = 64 * math.sqrt(63) * dac.sigma_unit * dac.mim_ff / dac.unit_ff
    assert analytic == pytest.approx(monte_carlo, rel=0.05)
    assert analytic == pytest.approx(hand, rel=0.05)


def test_main_carry_sigma_doubles_with_unit_sigma(dac):
    double = dataclasses.replace(dac, sigma_unit=2 * dac.sigma_unit)
    assert double.carry_sigmas()["D11"] == pytest.approx(2 * dac.carry_sigmas()["D11"], rel=0.02)
    spread = dac.main_carry_mc(SPEC["samples"], SPEC["seed"]).std()
    assert double.main_carry_mc(SPEC["samples"], SPEC["seed"]).std() == pytest.approx(2 * spread, rel=0.02)


def test_ktc_noise_by_hand():
    assert capdac.ktc_noise_uv(1000.0, 300.0) == pytest.approx(64.358, rel=1e-3)
    assert capdac.ktc_noise_uv(4000.0, 300.0) == pytest.approx(capdac.ktc_noise_uv(1000.0, 300.0) / 2, rel=1e-9)


def test_ideal_transfer_is_flat():
    dnl, inl = capdac.transfer(ideal_weights())
    assert dnl.shape == (4094,) and inl.shape == (4095,)
    assert np.abs(dnl).max() < 1e-9
    assert np.abs(inl).max() < 1e-9


@pytest.mark.parametrize("delta", [0.4, -0.4])
def test_msb_error_lands_on_code_2048(delta):
    dnl, _ = capdac.transfer(raised(0, delta))
    assert dnl[2048 - 1] == pytest.approx(delta, abs=0.01)
    assert set(np.flatnonzero(np.abs(dnl) > 0.01) + 1) == {2048}


# D6 widens the codes where it switches on and narrows those where a higher bit takes over
@pytest.mark.parametrize("delta", [0.4, -0.4])
def test_d6_error_lands_on_every_64th_code(delta):
    dnl, _ = capdac.transfer(raised(5, delta))
    assert dnl[4032 - 1] == pytest.approx(delta, abs=0.01)
    assert dnl[64 - 1] == pytest.approx(delta, abs=0.01)
    codes = np.arange(1, 4095)
    expected = np.where((4096 - codes) % 64 == 0, np.where((4096 - codes) % 128 == 64, delta, -delta), 0.0)
    assert np.abs(dnl - expected).max() < 0.01


@pytest.mark.parametrize("weight", [np.ones(11) / 11, np.r_[np.nan, np.ones(11)], np.ones(13)])
def test_levels_rejects_a_garbled_vector(weight):
    with pytest.raises(ValueError):
        capdac.levels(weight)
    with pytest.raises(ValueError):
        capdac.transfer(weight)


@pytest.mark.parametrize("index", [0, 5, 10])
@pytest.mark.parametrize("delta", [0.4, -0.4])
def test_carry_dnl_matches_transfer(index, delta):
    weight = raised(index, delta)
    dnl, _ = capdac.transfer(weight)
    code = 4096 - 2 ** (11 - index)
    assert capdac.carry_dnl(weight)[index] == pytest.approx(dnl[code - 1], abs=1e-9)
    assert capdac.carry_dnl(weight)[index] == pytest.approx(delta, abs=0.01)


def test_carry_dnl_matches_transfer_on_mismatched_arrays(dac):
    weight = capdac.weights(*dac.draw(5, SPEC["seed"]))
    dnl, _ = capdac.transfer(weight)
    codes = [4096 - 2 ** (11 - index) for index in range(11)]
    assert np.abs(capdac.carry_dnl(weight) - dnl[:, np.array(codes) - 1]).max() < 1e-9


@pytest.mark.parametrize("weight", [np.ones(11) / 11, np.r_[np.nan, np.ones(11)]])
def test_carry_dnl_rejects_a_garbled_vector(weight):
    with pytest.raises(ValueError):
        capdac.carry_dnl(weight)


def one_conversion(code, unit_ff, vref):
    """Energy from VREFP and from VCM of one conversion of an ideal array, by charge on each plate.

    VIN sits at the centre of the code. Only bottom plates connected to VREFP after a switching
    event count towards VREFP; X and Y both return to VCM at the purge.
    """
    vcm = vref / 2
    main = [count * unit_ff * 1e-15 for count in capdac.BITS]
    sub = list(main)
    bridge = unit_ff * 1e-15
    caps = main + sub
    c_xx, c_yy = sum(main) + bridge, sum(sub) + bridge
    vin = vcm + vref * (code - 2047.5) / 4095

    def node_charges(bottom, x, y):
        q_x = sum(c * (x - v) for c, v in zip(main, bottom[:6])) + bridge * (x - y)
        q_y = sum(c * (y - v) for c, v in zip(sub, bottom[6:])) + bridge * (y - x)
        return q_x, q_y

    def floating(bottom, q_x, q_y):
        right_x = q_x + sum(c * v for c, v in zip(main, bottom[:6]))
        right_y = q_y + sum(c * v for c, v in zip(sub, bottom[6:]))
        det = c_xx * c_yy - bridge * bridge
        return bottom, (c_yy * right_x + bridge * right_y) / det, (bridge * right_x + c_xx * right_y) / det

    def drawn(old, new):
        total = 0.0
        for k in range(12):
            if new[0][k] == vref:
                top = 1 if k < 6 else 2
                total += caps[k] * ((new[0][k] - new[top]) - (old[0][k] - old[top]))
        return total

    purge = ([vref] + [0.0] * 11, vcm, vcm)

    # sampling with Y floating
    _, q_y = node_charges(*purge)
    y = (q_y + sum(c * v for c, v in zip(sub, purge[0][6:])) + bridge * vin) / c_yy
    state = (list(purge[0]), vin, y)
    q_vrefp = drawn(purge, state)
    q_x, q_y = node_charges(*state)

    # trials D11..D0
    for k in range(12):
        if k:
            bottom = list(state[0])
            bottom[k] = vref
            new = floating(bottom, q_x, q_y)
            q_vrefp += drawn(state, new)
            state = new
        if state[1] > vcm:
            bottom = list(state[0])
            bottom[k] = 0.0
            new = floating(bottom, q_x, q_y)
            q_vrefp += drawn(state, new)
            state = new
    assert sum(1 << (11 - k) for k in range(12) if state[0][k] == vref) == 4095 - code

    # purge again
    q_vrefp += drawn(state, purge)
    end_x, end_y = node_charges(*state)
    purge_x, purge_y = node_charges(*purge)
    return q_vrefp * vref, ((purge_x - end_x) + (purge_y - end_y)) * vcm


# every trial of code 4095 is dropped, so each bit draws C*VREF*(1 - its own step) once;
# for D11 that is the sum of sampling and purge
def test_energy_of_code_4095_by_hand():
    unit, vref = 40.0, 3.3
    steps = [count * 64 / 4095 for count in capdac.BITS] * 2
    hand = sum(count * unit * 1e-15 * vref ** 2 * (1 - step) for count, step in zip(capdac.BITS * 2, steps))
    assert one_conversion(4095, unit, vref)[0] == pytest.approx(hand, rel=1e-9)


# conversion_energy only gives the mean over all codes, so the check is a scalar re-run of every code
def test_conversion_energy_against_every_code():
    unit, vref = 40.0, 3.3
    energies = [one_conversion(code, unit, vref) for code in range(4096)]
    from_vrefp = sum(energy for energy, _ in energies) / 4096
    from_vcm = sum(energy for _, energy in energies) / 4096
    scale = max(abs(energy) for _, energy in energies)

    total, vrefp, vcm = capdac.conversion_energy(capdac.Dac(unit, unit, 0.0), vref)
    assert vrefp == pytest.approx(from_vrefp, rel=1e-9)
    assert vcm == pytest.approx(from_vcm, abs=1e-9 * scale)
    assert total == pytest.approx(vrefp + vcm, rel=1e-12)
    assert min(energies[0][0], energies[4095][0]) < vrefp < max(energies[0][0], energies[4095][0])


def test_sigma_falls_as_one_over_side_plus_edge(law):
    assert law.sigma(4.0) * (4.0 + law.edge_um) == pytest.approx(law.mismatch_pct_um / 100, rel=1e-12)
    assert law.sigma(2.0) / law.sigma(8.0) == pytest.approx((8.0 + law.edge_um) / (2.0 + law.edge_um), rel=1e-12)

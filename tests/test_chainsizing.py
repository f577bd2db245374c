import json
import math
import pathlib

import pytest

from dolcap import chainsizing, comparator, flicker, optimise, switchtables
from dolcap.optimise import OptimiseError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/sar_core/sizing.json"
CORNER = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0}
MIM = 2.0
LOOSE = {"offset_max_lsb": 100.0, "kick_max_lsb": 100.0, "noise_max_v": 1.0, "current_max_a": 1e-5,
         "settle_max_s": 1.0}


class SquareLaw:
    """A made-up square-law device with a small output conductance: gm = sqrt(2 k W/L I), gds = I / 20 V."""

    k = 50e-6
    vt = 0.5

    def devices(self, corner, requests):
        return [{"gm": math.sqrt(2 * self.k * w / l * current), "gds": current / 20.0, "cgg": 2e-15 * w * l,
                 "cgd": 0.2e-15 * w, "vgs": self.vt + math.sqrt(2 * current * l / (self.k * w))}
                for kind, w, l, current, *_ in requests]

    def cox(self, corner):
        return 2e-15

    def flicker(self, corner, kind, w, l, current):
        return 1e-11 / (w * l), 1.0

    def width_at(self, corner, kind, l, gm_id, current):
        overdrive = 2 / gm_id
        return max(optimise.W_MIN, 2 * current * l / (self.k * overdrive ** 2))


def law(others_mv=2.0, pair_mv_um=8.0, kick=0.0):
    return {"input_v_um": pair_mv_um * 1e-3, "others_v": others_mv * 1e-3, "input_f_um2": {"tt": 1e-15},
            "kick_v_f_um2": {"tt": kick}, "latch_fixed_um2": 10.0, "latch_fingers": 6, "mim_scale": {"tt": 1.0},
            "wiring": None, "cell_um2": 5.0, "source": "made up"}


def test_two_constraints_give_their_known_optimum():
    # least x + y with x y >= 4 and x >= 1.5 lies at x = y = 2; with x >= 3 it moves to x = 3, y = 4 / 3
    def objective(values):
        return values["x"] + values["y"]

    for floor, expected in ((1.5, (2.0, 2.0)), (3.0, (3.0, 4 / 3))):
        found = chainsizing.solve(objective, lambda values, floor=floor: [values["x"] * values["y"] / 4 - 1,
                                                                           values["x"] / floor - 1],
                                  {"x": 1.0, "y": 1.0}, {"x": (0.1, 10.0), "y": (0.1, 10.0)}, ("x", "y"))
        assert found["feasible"]
        assert found["values"]["x"] == pytest.approx(expected[0], rel=1e-3)
        assert found["values"]["y"] == pytest.approx(expected[1], rel=1e-3)


def test_the_latch_offset_law_by_hand():
    # 8 mV um over sqrt(4 um2) beside 3 mV of the other devices
    assert chainsizing.latch_sigma(law(others_mv=3.0), 4.0) == pytest.approx(math.hypot(4e-3, 3e-3))


def test_a_latch_offset_just_past_what_the_chain_divides_raises_its_gain():
    """With the latch's offset fixed (no pair term), the offset budget binds; a latch 10 % worse needs a larger chain
    gain, which the minimum buys with the AZ capacitance among others."""
    budgets = {**LOOSE, "offset_max_lsb": 0.4}
    found = {}
    for others in (2.0, 2.2):
        found[others] = chainsizing.minimum(SquareLaw(), [CORNER], budgets, MIM, law(others, pair_mv_um=0.0),
                                            lengths=(1.0,))
        assert found[others]["binding"][0]["constraint"] == "offset"
    low, high = (found[key]["corners"][0] for key in (2.0, 2.2))
    assert high["chain_gain"] > low["chain_gain"] * 1.02
    assert high["c_az_f"] >= low["c_az_f"]
    assert found[2.2]["area_um2"] > found[2.0]["area_um2"]


def test_an_infeasible_budget_names_the_constraint():
    with pytest.raises(OptimiseError) as error:
        chainsizing.minimum(SquareLaw(), [CORNER], {**LOOSE, "offset_max_lsb": 1e-3}, MIM, law(), lengths=(1.0,))
    message = str(error.value)
    assert "the offset budget" in message and "\n" not in message


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_of_the_chain_in_both_orders(order):
    per_corner = [{"corner": "tt", "offset_lsb": 0.31, "chain_gain": 64.0},
                  {"corner": "ff_hot", "offset_lsb": 0.39, "chain_gain": 48.0},
                  {"corner": "ss_cold", "offset_lsb": 0.24, "chain_gain": 87.0}][::order]
    assert optimise.worst(per_corner, "offset_lsb", "max")["corner"] == "ff_hot"
    assert optimise.worst(per_corner, "chain_gain")["corner"] == "ff_hot"


def test_a_failed_pair_of_lengths_is_counted(monkeypatch):
    search = chainsizing.search

    def failing(model, corners, budgets, lengths, mim_ff_um2, law, **options):
        if lengths == {"input": 1.0, "load": 2.0}:
            raise OptimiseError("nfet W = 11 um L = 1 um at tt: width outside the swept 0.42 to 5 um")
        return search(model, corners, budgets, lengths, mim_ff_um2, law, **options)

    monkeypatch.setattr(chainsizing, "search", failing)
    found = chainsizing.minimum(SquareLaw(), [CORNER], LOOSE, MIM, law(), lengths=(1.0, 2.0))
    assert found["tried"] == 3
    assert found["failed"] == [{"lengths": {"input": 1.0, "load": 2.0},
                                "message": "nfet W = 11 um L = 1 um at tt: width outside the swept 0.42 to 5 um"}]


def test_a_finger_refused_during_the_search_is_counted():
    class Refusing(SquareLaw):
        def devices(self, corner, requests):
            for kind, w, l, current, *_ in requests:
                if kind == "nfet" and w > 3.0:
                    raise OptimiseError(f"nfet W = {w:g} um: refused for the test")
            return super().devices(corner, requests)

    found = chainsizing.search(Refusing(), [CORNER], LOOSE, {"input": 1.0, "load": 1.0}, MIM, law(),
                               start={"w_in": 4.0})
    assert found["refused"]["count"] > 0
    assert found["refused"]["first"].startswith("nfet W = 4 um: refused for the test")


def test_the_switch_charge_is_referred_through_both_stages():
    # 1 fC over 50 fF and a gain of 10, the second pair's share over the gain of 10 and a1 of 0.5 as well
    assert comparator.switch_charge(1.0, 3.3, 1.65) > 0
    from dolcap import comparatorchain
    assert comparatorchain.switch_offset(1e-15, 50e-15, 10.0, 0.5) == pytest.approx(2e-3 * (1 + 1 / 5))


def test_the_budgets_by_hand():
    sizing = json.loads(SIZING.read_text())
    corners = switchtables.corners(ROOT / switchtables.LIMITS)
    budgets = comparator.budgets(corners, sizing["switches"]["timing"], 62.5, 40.0)
    assert budgets["offset_max_lsb"] == pytest.approx(0.8 * 0.5)
    assert budgets["kick_max_lsb"] == pytest.approx(0.6 * 0.25)
    assert budgets["settle_max_s"] == pytest.approx(0.5 * sizing["switches"]["timing"]["bit_cycle_us"] * 1e-6)

    # current: 0.6 of (1.5 - 0.0625) uW over two stages at 3.3 V, on 130 of 500 us
    assert budgets["duty"] == pytest.approx(130.0 / 500.0)
    assert budgets["current_max_a"] == pytest.approx(0.6 * 1.4375e-6 / (2 * 3.3 * 0.26))

    # noise: ENOB 11 on a -0.5 dBFS sine of 1.5 V peak, less quantisation and kT/C
    lsb = 3.0 / 4096
    total = 1.5 * 10 ** (-0.5 / 20) / math.sqrt(2) / 10 ** ((6.02 * 11 + 1.76) / 20)
    assert budgets["noise_max_v"] == pytest.approx(math.sqrt(total ** 2 - (lsb / math.sqrt(12)) ** 2 - 40e-6 ** 2))
    with pytest.raises(comparator.BudgetError, match="no corners"):
        comparator.budgets([], {}, 62.5, 40.0)


def test_the_committed_chain_holds_every_budget():
    section = json.loads(SIZING.read_text())["comparator"]
    assert chainsizing.misses(section["predicted"], section["budgets"]) == []
    passes = section["minimum"]["passes"]
    assert passes[-1]["misses"] == []
    assert abs(passes[-1]["area_um2"] / passes[-2]["area_um2"] - 1) < chainsizing.SETTLED


def committed_case():
    from dolcap import capdac, gmid, kit
    sizing = json.loads(SIZING.read_text())
    model = optimise.TableModel(gmid.read_all(ROOT / gmid.FOLDER, ROOT / gmid.WIDTHS_FILE),
                                flicker_table=flicker.read(ROOT / flicker.TABLE))
    return sizing, model, switchtables.corners(ROOT / switchtables.LIMITS), capdac.combined_law(kit.load())


def test_the_last_pass_repeats_its_minimum_and_sizes():
    """The committed law gives the committed minimum over every pair of lengths, and the drawn sizes."""
    sizing, model, corners, law_mim = committed_case()
    chosen = sizing["comparator"]["minimum"]
    found = chainsizing.minimum(model, corners, sizing["comparator"]["budgets"], law_mim.area_ff_um2, chosen["law"],
                                network=sizing["preamp"]["network"]["design"])
    assert found["lengths"] == chosen["lengths"]
    assert found["area_um2"] == pytest.approx(chosen["area_um2"], rel=1e-5)
    for name, value in chosen["values"].items():
        assert found["values"][name] == pytest.approx(value, rel=1e-4), name
    section = optimise.section(model, corners, found, law_mim, {"out_ff": sizing["preamp"]["network"]["design"]["wire_ff"]})
    assert section["sizes"] == sizing["preamp"]["sizes"]
    assert section["az"]["w_um"] == sizing["preamp"]["az"]["w_um"]


def test_the_latch_target_is_the_minimum_s():
    sizing = json.loads(SIZING.read_text())
    chosen = sizing["comparator"]["minimum"]
    target = chainsizing.latch_sigma(chosen["law"], chosen["values"]["latch_area"]) * 1e3
    assert sizing["latch"]["offset"]["target_mv"] == pytest.approx(target, rel=1e-5)
    assert sizing["latch"]["offset"]["sigma_mv"] <= target

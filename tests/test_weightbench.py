import os
import pathlib

import numpy as np
import pytest

from dolcap import capdac, kit, weightbench
from dolcap.extracted import Extraction, parasitics

ROOT = pathlib.Path(__file__).parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "sar_dac.spice"
LSB_PATTERN = np.array([2.0 ** (11 - index) for index in range(12)]) / 4095
SEEDS = (1, 2, 3, 4, 5)


def printout(weight, skip=None):
    lines = ["Circuit: * sar_dac bit-line weights at x, x and y floating"]
    for bit, value in zip(weightbench.BITS, weight):
        if bit != skip:
            lines.append(f"weight_{bit} = {value:.12e}")
    return "\n".join(lines) + "\n"


def raised(index, step_lsb):
    weight = LSB_PATTERN.copy()
    weight[index] += step_lsb * weight[-1]
    return weight


def test_ideal_weights_give_no_dnl():
    figures = weightbench.figures(LSB_PATTERN)
    assert figures["max_abs_dnl_lsb"] < 1e-9
    assert figures["max_abs_inl_lsb"] < 1e-9
    assert figures["within_1lsb"] == 1
    assert figures["sub_dac_weight"] == pytest.approx(1 / 64)


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_raised_msb_lands_on_the_main_carry(step):
    # the msb of the bottom-plate pattern weighs into output codes 0..2047, so the step is
    # at output code 2048 with the sense of the weight
    dnl, _ = capdac.transfer(raised(0, step))
    figures = weightbench.figures(raised(0, step))
    assert figures["main_carry_lsb"] == pytest.approx(dnl[2047])
    assert figures["main_carry_lsb"] == pytest.approx(step, abs=0.01)
    assert int(np.argmax(np.abs(dnl))) == 2047


@pytest.mark.parametrize("step", [0.6, -0.6])
def test_raised_d6_lands_on_every_64th_code(step):
    # output code c = 64 k steps up where d6 turns on (k odd) and down where it turns off
    dnl, _ = capdac.transfer(raised(5, step))
    codes = np.flatnonzero(np.abs(dnl) > 0.3) + 1
    assert codes.tolist() == list(range(64, 4095, 64))
    expected = [step if (code // 64) % 2 else -step for code in codes]
    assert dnl[codes - 1] == pytest.approx(expected, abs=0.01)


def test_one_lsb_edge():
    assert weightbench.figures(raised(0, 0.99))["within_1lsb"] == 1
    assert weightbench.figures(raised(0, 1.01))["within_1lsb"] == 0
    assert weightbench.figures(raised(0, -1.01))["within_1lsb"] == 0


def test_parse_reads_every_weight():
    weight, _ = weightbench.parse(printout(LSB_PATTERN))
    assert weight == pytest.approx(LSB_PATTERN, rel=1e-11)


def test_missing_weight_fails():
    with pytest.raises(weightbench.BenchError, match="no weight for D6"):
        weightbench.parse(printout(LSB_PATTERN, skip="d6"))


def test_garbled_weight_fails():
    text = printout(LSB_PATTERN).replace("weight_d3 = ", "weight_d3 = x")
    with pytest.raises(weightbench.BenchError, match="no weight for D3"):
        weightbench.parse(text)


def test_ngspice_error_fails():
    text = printout(LSB_PATTERN) + "Error: no such vector weight_d0\n"
    with pytest.raises(weightbench.BenchError, match="no such vector"):
        weightbench.parse(text)


def test_negative_weight_fails():
    with pytest.raises(weightbench.BenchError, match="positive"):
        weightbench.figures(-LSB_PATTERN)


def test_deck_takes_both_includes():
    text = weightbench.deck_text("/run/header.spice", "/run/cells.spice", ["@c.xdac.x0.c1[capacitance]"])
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert text.splitlines()[0].startswith("*")
    assert "print @c.xdac.x0.c1[capacitance]" in text


def test_deck_without_include_fails(tmp_path):
    template = tmp_path / "weights.sp"
    template.write_text(weightbench.DECK.read_text().replace(".include cells.spice\n", ""))
    with pytest.raises(weightbench.BenchError, match="cells.spice"):
        weightbench.deck_text("h", "c", template=template)


def test_outside_signoff_fails():
    with pytest.raises(weightbench.BenchError, match="SIGNOFF_HEADER"):
        weightbench.run_from_environment({})


def sample_header(path, combined, seed):
    """The kit's tt section with the mismatch switched on, as signoff writes it for a sample."""
    lines, start, stop = kit.spice_section(str(combined / "sky130.lib.spice"), "tt")
    text = ["* one mismatch sample of the MIM"]
    for line in lines[start + 1:stop]:
        line = line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
        if line.startswith(".include "):
            line = f".include {combined / line.split()[1]}"
        text.append(line)
    path.write_text("\n".join(text + [f".option seed={seed}", ".temp 27", ""]))


def test_dnl_against_the_sample_capacitances(tmp_path):
    """One mismatch sample: ngspice's weights against capdac fed with the same sample's capacitors."""
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED}: missing; run `make views` and `signoff extract signoff/sar_core.toml sar_dac`")
    facts = kit.load()
    combined = pathlib.Path(facts.pdk_root) / facts.kit / "libs.tech" / "combined"
    extraction = Extraction(EXTRACTED, capdac.combined_law(facts))
    probes = {name: f"@c.xdac.{name.lower()}.c1[capacitance]" for name, *_ in extraction.instances}

    # the first of a few fixed seeds whose draw puts a carry past 0.3 LSB, so that the comparison
    # can tell a factor of 2 or a swapped sense
    for seed in SEEDS:
        folder = tmp_path / f"seed_{seed}"
        folder.mkdir()
        sample_header(folder / "header.spice", combined, seed)
        weight, values = weightbench.simulate(folder / "header.spice", EXTRACTED, folder, list(probes.values()))
        extraction.use_values({name: values[probe] * 1e15 for name, probe in probes.items()})
        calculated, _ = capdac.transfer(capdac.Dac.from_parasitics(parasitics(extraction), 1.0, 0.0).nominal_weights())
        if np.abs(calculated).max() > 0.3:
            break
    else:
        pytest.fail(f"no seed of {SEEDS} drew a carry past 0.3 LSB")
    simulated, _ = capdac.transfer(weight)

    # capdac lumps the 20 aF from X to the sub bit lines into Cp_X, which leaves about 0.03 LSB
    worst = int(np.argmax(np.abs(calculated)))
    assert np.abs(simulated - calculated).max() < 0.05
    assert simulated[worst] == pytest.approx(calculated[worst], abs=0.05)
    assert weightbench.figures(weight)["main_carry_lsb"] == pytest.approx(simulated[2047])

import os
import re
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


CORE = ROOT / "build" / "extracted" / "sar_core.spice"
TRANSIENT = ROOT / "tests" / "cases" / "core_weights_tran.sp"


def test_core_deck_takes_signoffs_header_and_netlist():
    text = weightbench.deck_text("/h/header.spice", "/n/sar_core.spice", template=weightbench.CORE_DECK)
    assert ".include /h/header.spice\n" in text and ".include /n/sar_core.spice\n" in text
    assert "sar_core" in text and "set num_threads=1" in text


def transient_weights(output):
    """Each bit's weight from the floating-X transient: X's step over the line's own step."""
    values = {}
    for name, value in re.findall(rf"^(\w+)\s*=\s*({weightbench.NUMBER})", output, re.MULTILINE):
        values[name.lower()] = float(value)
    weight = []
    for bit in weightbench.BITS:
        names = [f"{edge}_{bit}" for edge in ("before", "after", "low", "high")]
        if not all(name in values for name in names):
            raise weightbench.BenchError(f"transient: no measure for {bit}")
        before, after, low, high = (values[name] for name in names)
        weight.append((after - before) / (high - low))
    return np.array(weight)


def test_core_deck_against_a_transient_of_the_switches_driving_the_lines(tmp_path):
    """The AC deck forces each bit line by a source; the transient lets the core's own switches drive them
    and reads the step of a floating X. Both on the extracted sar_core at tt without mismatch."""
    if not CORE.exists():
        pytest.fail(f"{CORE}: missing; run `make views extract` first")
    facts = kit.load()
    combined = pathlib.Path(facts.pdk_root) / facts.kit / "libs.tech" / "combined"
    lines, start, stop = kit.spice_section(str(combined / "sky130.lib.spice"), "tt")
    header = ["* tt without mismatch"]
    for line in lines[start + 1:stop]:
        header.append(f".include {combined / line.split()[1]}" if line.startswith(".include ") else line)
    (tmp_path / "header.spice").write_text("\n".join(header + [".temp 27", ".param vdd=3.3", ""]))

    ac, _ = weightbench.simulate(tmp_path / "header.spice", CORE, tmp_path / "ac", template=weightbench.CORE_DECK)
    output, _ = weightbench.run_deck(tmp_path / "tran", "tran", weightbench.deck_text(
        tmp_path / "header.spice", CORE, template=TRANSIENT))
    transient = transient_weights(output)

    # the transient's X drifts by a few tens of uV through the open switches during each pulse, about
    # 0.03 LSB at a main carry; a factor of 2 or a swapped sense in either deck moves a carry by tenths
    assert np.abs(capdac.carry_dnl(ac) - capdac.carry_dnl(transient)).max() < 0.05
    assert weightbench.figures(ac)["sub_dac_weight"] == pytest.approx(weightbench.figures(transient)["sub_dac_weight"],
                                                                      rel=5e-4)


def test_transient_weights_fail_on_a_missing_measure():
    with pytest.raises(weightbench.BenchError, match="no measure for d11"):
        transient_weights("before_d11 = 1.0\nafter_d11 = 2.0\nlow_d11 = 0\n")

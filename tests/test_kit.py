import os
import shutil
from pathlib import Path

import pytest

from dolcap import kit

CASES = Path(__file__).parent / "cases" / "kit"

KIT_FILES = (
    "libs.tech/combined/sky130.lib.spice",
    "libs.tech/combined/continuous/parameters_cap_nom.spice",
    "libs.tech/combined/continuous/models_global.spice",
    "libs.tech/combined/continuous/models_capacitors.spice",
    "libs.tech/magic/sky130A.tech",
    "libs.tech/klayout/drc/sky130A_mr.drc",
    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice",
    "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
    "libs.tech/ngspice/parameters/montecarlo.spice",
)

EXPECTED = {
    "mim_ca": (2.0, "sw_cap_mim_ca"),
    "mim_dw": (0.15, "sw_cap_mim_dw"),
    "mim_mm": (0.47, "sw_mm_cmim"),
    "mismatch_factor": (1.0, "mismatch_factor"),
    "m4_m3_overlap": (84.03, kit.EXTRACT_LINES["m4_m3_overlap"]),
    "m4_m3_sideoverlap": (70.52, kit.EXTRACT_LINES["m4_m3_sideoverlap"]),
    "m3_m4_sideoverlap": (42.64, kit.EXTRACT_LINES["m3_m4_sideoverlap"]),
    "ngspice_mm": (2.8, "czero"),
    "ngspice_dw": (-0.025, "m3_dw"),
    "ngspice_cperim": (0.19, "cpmimc"),
}

RULES = {
    "capm.1": 1.0, "capm.2a": 0.84, "capm.2b": 1.2, "capm.3": 0.14, "capm.4": 0.14, "capm.5": 0.14, "capm.11": 0.5,
    "via2.1a_a": 0.2, "via2.2": 0.2, "via2.4": 0.04, "m3.4": 0.065,
    "via3.1_a": 0.2, "via3.2": 0.2, "via3.4": 0.06, "m4.3": 0.065,
    "m3.1": 0.3, "m3.2": 0.3, "m4.1": 0.3, "m4.2": 0.3, "m4.5ab": 0.4,
    "magic:capm.11": 1.34, "magic:capm.8": 0.1, "magic:capm.4": 0.08, "magic:mimcc.width": 0.32,
    "grid": 0.005,
}


@pytest.fixture(scope="module")
def installed():
    return kit.load()


@pytest.fixture
def kit_copy(tmp_path, installed):
    source = Path(installed.pdk_root) / installed.kit
    for name in KIT_FILES:
        target = tmp_path / "sky130A" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source / name, target)
    return tmp_path


def line_of(fact):
    return " ".join(Path(fact.path).read_text(errors="replace").splitlines()[fact.line - 1].split())


def message(error):
    text = str(error.value)
    assert "\n" not in text
    return text


def test_installed_values(installed):
    assert installed.kit == "sky130A"
    for name, (value, needle) in EXPECTED.items():
        fact = getattr(installed, name)
        assert fact.value == pytest.approx(value), name
        assert os.path.isabs(fact.path) and os.path.exists(fact.path)
        assert needle in line_of(fact), name


def test_installed_rules(installed):
    assert set(installed.rules) == set(RULES)
    for name, value in RULES.items():
        fact = installed.rules[name]
        assert fact.value == pytest.approx(value), name
        assert fact.unit == "um"
        if name in kit.MAGIC_RULES:
            needle = kit.MAGIC_RULES[name][0]
        elif name == "grid":
            needle = "ongrid(0.005)"
        else:
            needle = f'.output("{name}"'
        assert needle in line_of(fact), name


def test_ngspice_mismatch_is_six_times(installed):
    assert installed.ngspice_mm.value == pytest.approx(2.8)
    assert installed.ngspice_mm.value / installed.mim_mm.value == pytest.approx(6.0, rel=0.02)


def test_copy_reads_only_the_listed_files(kit_copy, installed):
    facts = kit.load(str(kit_copy), "sky130A")
    for name in EXPECTED:
        assert getattr(facts, name).value == getattr(installed, name).value
        assert getattr(facts, name).path.startswith(str(kit_copy))
    assert {name: fact.value for name, fact in facts.rules.items()} == {name: fact.value for name, fact in installed.rules.items()}


def test_garbled_line():
    path = CASES / "models_global_garbled.spice"
    with pytest.raises(kit.KitError) as error:
        kit.read_param(str(path), "sw_mm_cmim", 100.0, "%*um")
    text = message(error)
    assert str(path) in text and "sw_mm_cmim" in text and "4.7e-0x3" in text


def test_garbled_line_in_copy(kit_copy):
    path = kit_copy / "sky130A" / KIT_FILES[2]
    path.write_text(path.read_text().replace("sw_mm_cmim = 4.700e-03", "sw_mm_cmim = 4.7e-0x3"))
    with pytest.raises(kit.KitError) as error:
        kit.load(str(kit_copy), "sky130A")
    text = message(error)
    assert text.startswith(f"{path}: sw_mm_cmim: ")


def test_missing_file(kit_copy):
    path = kit_copy / "sky130A" / KIT_FILES[1]
    path.unlink()
    with pytest.raises(kit.KitError) as error:
        kit.load(str(kit_copy), "sky130A")
    assert str(path) in message(error)


def test_absent_parameter(kit_copy):
    path = kit_copy / "sky130A" / KIT_FILES[2]
    lines = [line for line in path.read_text().splitlines() if "sw_mm_cmim" not in line]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(kit.KitError) as error:
        kit.load(str(kit_copy), "sky130A")
    text = message(error)
    assert str(path) in text and "sw_mm_cmim" in text


def test_broken_mim_law(kit_copy):
    path = kit_copy / "sky130A" / KIT_FILES[3]
    path.write_text(path.read_text().replace("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_9"))
    with pytest.raises(kit.KitError) as error:
        kit.load(str(kit_copy), "sky130A")
    text = message(error)
    assert str(path) in text and "sky130_fd_pr__cap_mim_m3_1" in text


def test_wrong_kit():
    with pytest.raises(kit.KitError) as error:
        kit.load(kit="nokit")
    assert "nokit" in message(error)


def test_wrong_pdk_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(kit.KitError) as error:
        kit.load("nokit")
    assert "nokit" in message(error) and "PDK_ROOT" in message(error)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError) as error:
        kit.load()
    assert "PDK_ROOT" in message(error)

import json
import pathlib
import shutil
import subprocess
import tomllib

from dolcap import capdac, kit
from dolcap.extracted import Extraction
from dolcap.unitcell import UnitCell
from dolcap.write import magic

ROOT = pathlib.Path(__file__).resolve().parents[1]


def extract_unit(folder, facts, w):
    """Magic's own extraction of one main-array unit drawn by the writer, sheet and skirt included."""
    cell = UnitCell.from_rules(w, facts.rules)
    plan = magic.Plan("unit", cell)
    site = magic.Site("main", "unit", (0.0, 0.0, cell.w, cell.w), "X", "D6", 5, 0, 0)
    magic.draw_unit(plan, site, track_x=magic.track_position(0.0, cell.w, 5), tracked=False)
    plan.add("m2", magic.grow(cell.cell, -magic.SLOT / 2))
    plan.add("m4", magic.grow(cell.cell, magic.SHEET_MARGIN["main"]))
    plan.labels += [("X", "m4", (1.0, 1.0, 1.4, 1.4)), ("D6", "m3", (-0.1, -0.4, 0.0, -0.3))]
    plan.boundary = magic.grow(cell.cell, 2.0)
    ending = ["extract all", "ext2spice lvs", "ext2spice cthresh 0", "ext2spice", "quit -noprompt"]
    (folder / "unit.tcl").write_text(magic.tcl(plan, "test", ending))
    rcfile = pathlib.Path(facts.pdk_root) / facts.kit / "libs.tech" / "magic" / f"{facts.kit}.magicrc"
    assert shutil.which("magic"), "magic is not on PATH"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "unit.tcl"], cwd=folder,
                   capture_output=True, timeout=120, check=True)
    return folder / "unit.spice"


def test_predicted_unit_against_magic(tmp_path):
    facts = kit.load()
    sizing = json.loads((ROOT / "designs/sar_core/sizing.json").read_text())
    tolerance = tomllib.loads((ROOT / "signoff/tolerances.toml").read_text())["sar_core"]["unit_cap_ff"]
    netlist = extract_unit(tmp_path, facts, sizing["unit"]["w_um"])
    extraction = Extraction(netlist, capdac.combined_law(facts))
    extracted, devices = extraction.capacitance("X", "D6")
    predicted = sizing["unit"]["cu_pred_ff"]
    assert devices == 1
    assert abs(predicted - extracted) <= tolerance * extracted
    assert extracted > sizing["unit"]["mim_ff"] + 0.5 * sizing["unit"]["overlap_ff"]

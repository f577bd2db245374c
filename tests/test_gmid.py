import math
import os
import pathlib
import re
import subprocess

import pytest

from dolcap import gmid
from dolcap.switchtables import TableError

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
NFET = ROOT / gmid.table_path("nfet", gmid.W_REF)
PFET = ROOT / gmid.table_path("pfet", gmid.W_REF)


def row_at(rows, corner, l, vgs):
    return [row for row in rows if row["corner"] == corner and row["l_um"] == l and abs(row["vgs_v"] - vgs) < 1e-6
            and row["vsb_v"] == 0][0]


def fails(call, *args, match, **keywords):
    with pytest.raises(TableError, match=match) as caught:
        call(*args, **keywords)
    assert "\n" not in str(caught.value)


def test_table_points_against_a_direct_operating_point(tmp_path):
    """Terminal currents of devices biased apart from the table's deck, the pfet with its source on VDD."""
    points = [("n", "nfet", 1.0, 1.0), ("w", "nfet", 2.0, 0.65), ("p", "pfet", 4.0, 1.0)]
    lines = ["* table points at tt", f".lib {LIBRARY} tt", ".temp 27", "vdd vdd 0 3.3"]
    for name, kind, l, vgs in points:
        model = f"sky130_fd_pr__{kind}_g5v0d10v5"
        for tag, gate, drain in (("0", vgs, 1.65), ("u", vgs + 1e-3, 1.65), ("d", vgs - 1e-3, 1.65),
                                 ("h", vgs, 1.66), ("l", vgs, 1.64)):
            drive = " ac 1" if tag == "0" else ""
            rail = "0" if kind == "nfet" else "vdd"
            if kind == "pfet":
                gate, drain = 3.3 - gate, 3.3 - drain
            lines += [f"vg{name}{tag} gate{name}{tag} 0 {gate:g}{drive}", f"vd{name}{tag} drain{name}{tag} 0 {drain:g}",
                      f"x{name}{tag} drain{name}{tag} gate{name}{tag} {rail} {rail} {model} L={l:g} W=1 nf=1"]
    currents = [f"i(vd{name}{tag})" for name, *_ in points for tag in "0udhl"]
    lines += [".control", "set num_threads=1", "set numdgt=8", "op", "print " + " ".join(currents),
              "ac lin 1 1k 1k", "print " + " ".join(f"imag(i(vg{name}0))" for name, *_ in points),
              ".endc", ".end", ""]
    (tmp_path / "direct.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:]
    values = {name.lower(): abs(float(value)) for name, value in
              re.findall(r"^\s*(\S+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE)}

    tables = {"nfet": gmid.read("nfet", NFET), "pfet": gmid.read("pfet", PFET)}
    for name, kind, l, vgs in points:
        row = row_at(tables[kind], "tt", l, vgs)
        current = lambda tag: values[f"i(vd{name}{tag})"]
        assert current("0") == pytest.approx(row["id_a_um"], rel=0.02), (kind, l, vgs)
        assert (current("u") - current("d")) / 2e-3 == pytest.approx(row["gm_s_um"], rel=0.02), (kind, l, vgs)
        assert (current("h") - current("l")) / 2e-2 == pytest.approx(row["gds_s_um"], rel=0.05), (kind, l, vgs)
        gate = values[f"imag(i(vg{name}0))"] / (2 * math.pi * 1e3)
        assert gate == pytest.approx(row["cgg_f_um"], rel=0.02), (kind, l, vgs)


def test_one_corner_regenerates_the_built_table(tmp_path):
    """A deck of its own, with the fingers in another order, gives the table that make tables swept."""
    fresh = gmid.sweep(tmp_path, lengths=(1.0,), only=("tt",))
    for kind, path in (("nfet", NFET), ("pfet", PFET)):
        built = [row for row in gmid.read(kind, path) if row["corner"] == "tt" and row["l_um"] == 1.0]
        assert len(fresh[(kind, gmid.W_REF)]) == len(built) == 331 * len(gmid.BODY[kind])
        for new, old in zip(fresh[(kind, gmid.W_REF)], built):
            for key in gmid.FIELDS[1:]:
                assert new[key] == pytest.approx(old[key], rel=0.005, abs=1e-30), (kind, key, old["vgs_v"])


def test_bad_tables_corners_and_kits_fail_in_one_line(tmp_path, monkeypatch):
    missing = tmp_path / "missing.csv"
    fails(gmid.read, "nfet", missing, match=re.escape(f"{missing}: file not found"))

    lines = NFET.read_text().splitlines()[:12]
    for name, bad in (("word", "tt,1,abc,1.65,0,1e-12,1e-11,1e-13,1e-15,1e-16"),
                      ("short", "tt,1,0.1,1.65,0,1e-12"),
                      ("long", "tt,1,0.1,1.65,0,1e-12,1e-11,1e-13,1e-15,1e-16,7")):
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(lines[:6] + [bad] + lines[7:]) + "\n")
        fails(gmid.read, "nfet", path, match=re.escape(f"{path}: row"))
    renamed = tmp_path / "renamed.csv"
    renamed.write_text("\n".join([lines[0], lines[1].replace("gm_s_um", "gm")] + lines[2:]) + "\n")
    fails(gmid.read, "nfet", renamed, match=re.escape(f"{renamed}: columns"))

    rows = gmid.read("nfet", NFET)
    fails(gmid.curve, rows, "sf_hot", 1.0, match="corner 'sf_hot'")
    fails(gmid.curve, rows, "tt", 3.0, match="L = 3 um")
    fails(gmid.sweep, tmp_path, only=("sf_hot",), match="no corner 'sf_hot'")
    fails(gmid.parse, "Error: unknown subckt\n", None, [], {"vdd": 3.3}, "run.log", match="run.log: ngspice: Error")

    fails(gmid.sweep, tmp_path, pdk="nokit", match="no kit 'nokit'")

    # a sweep whose current stays flat, as ngspice wrote it for a deck of about 1500 device vectors
    devices = [("nfet", 1.0, 2.0)]
    columns = {gmid.vector("nfet", 1, quantity).lower(): [1e-6] * 331 for quantity in gmid.QUANTITIES}
    fails(gmid.rows_of, columns, {"name": "tt", "vdd": 3.3}, devices, match="the current does not rise")
    monkeypatch.setenv("PDK", "nokit")
    fails(gmid.sweep, tmp_path, match="no kit 'nokit'")


def test_the_plotted_branch_starts_at_the_last_peak():
    """The intrinsic-gain plot draws gm/ID from its last peak up to VDD, where it falls as VGS rises."""
    ratios = (10, 20, 15, 18, 12, 6, 3)
    rows = [{"corner": "tt", "l_um": 1.0, "vgs_v": 0.1 * index, "vds_v": 1.65, "id_a_um": 1e-6 * (index + 1),
             "gm_s_um": ratio * 1e-6 * (index + 1), "gds_s_um": 1e-8, "cgg_f_um": 1e-15, "cgd_f_um": 1e-16}
            for index, ratio in enumerate(ratios)]
    falling, found = gmid.branch(rows)
    assert found == pytest.approx([18, 12, 6, 3])
    assert falling[0]["vgs_v"] == pytest.approx(0.3)

    table = gmid.read("nfet", NFET)
    falling, found = gmid.branch(gmid.curve(table, "tt", 1.0))
    assert all(later < earlier for earlier, later in zip(found, found[1:]))
    assert falling[-1]["vgs_v"] == pytest.approx(3.3)

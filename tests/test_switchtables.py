import json
import os
import pathlib
import re
import subprocess

import pytest

from dolcap import switches, switchtables

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/sar_switches.spice"
PARASITICS = ROOT / "designs/sar_core/parasitics.json"
LIBRARY = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run(folder, text):
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def test_leakage_row_against_a_direct_run(tmp_path):
    """One row of the committed table against a deck written apart: the nfet input gate at ff_hot,
    its diffusion in um2 and um as Magic writes it."""
    row = [entry for entry in switchtables.read_leakage(ROOT / switchtables.LEAKAGE)
           if entry["corner"] == "ff_hot" and entry["type"] == "nfet" and entry["w_um"] == 0.42
           and entry["l_um"] == 2.5][0]
    output = run(tmp_path, f"""* nfet off at ff_hot
.lib {LIBRARY} ff
.temp 85
vdrain drain 0 1.8
vsource source 0 0
xdevice drain 0 source 0 sky130_fd_pr__nfet_g5v0d10v5 L=2.5 W=0.42 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
.options gmin=1e-15
.control
set num_threads=1
op
print i(vsource) @m.xdevice.msky130_fd_pr__nfet_g5v0d10v5[ibd]
.endc
.end
""")
    current = float(re.search(r"i\(vsource\)\s*=\s*(\S+)", output).group(1))
    junction = float(re.search(r"\[ibd\]\s*=\s*(\S+)", output).group(1))
    assert abs(current) * 1e12 == pytest.approx(row["channel_pa"], rel=0.01)
    assert abs(junction) * 1e12 == pytest.approx(row["junction_pa"], rel=0.01)


def test_off_capacitance_against_a_charge_ramp(tmp_path):
    """The AC figure on Y against a second simulation: 100 pA into Y for 1 us with every switch open."""
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED}: missing; run `make views extract` first")
    off_y = json.loads(PARASITICS.read_text())["switches"]["off_y_ff"]
    bits = "\n".join(f"vb{index} b{index} 0 {0 if index == 11 else 3.3}" for index in range(12))
    output = run(tmp_path, f"""* charge ramp on Y
.lib {LIBRARY} tt
.temp 27
.include {EXTRACTED}
xsw x y d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xc vin vcm vrefp vrefn samp rst conv
+ b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss sar_switches
vdd vdd 0 3.3
vss vss 0 0
vrefp vrefp 0 3.3
vrefn vrefn 0 0
vcm vcm 0 1.65
vin vin 0 1.65
vsamp samp 0 0
vrst rst 0 0
vconv conv 0 0
vx x 0 1.65
{bits}
iramp 0 y pwl(0 0 1n 100p)
.ic v(y)=1.65
.control
set num_threads=1
tran 1n 1.001u uic
meas tran early find v(y) at=0.1u
meas tran late find v(y) at=1u
.endc
.end
""")
    early = float(re.search(r"early\s*=\s*(\S+)", output).group(1))
    late = float(re.search(r"late\s*=\s*(\S+)", output).group(1))
    ramp_ff = 100e-12 * 0.9e-6 / (late - early) * 1e15
    assert ramp_ff == pytest.approx(off_y, rel=0.05)


def test_failed_run_is_refused():
    prints = [("leak", "nfet", 0.42, 0.5, 1)]
    corner = {"name": "tt", "vdd": 3.3}
    with pytest.raises(switchtables.TableError, match="run.log: ngspice: Error: no such device"):
        switchtables.parse("Error: no such device\n", prints, corner, "run.log")
    with pytest.raises(switchtables.TableError, match=re.escape("run.log: no value for i(vs1)")):
        switchtables.parse("i(vd1) = 1e-12\ni(vb1) = 1e-15\n", prints, corner, "run.log")


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(switchtables.TableError, match=re.escape(f"{path}: no readable [[corner]]")):
        switchtables.corners(path)


def test_every_size_drawn_is_in_the_tables():
    sizing = json.loads((ROOT / "designs/sar_core/sizing.json").read_text())["switches"]["sizes"]
    leakage = switchtables.read_leakage(ROOT / switchtables.LEAKAGE)
    resistance = switchtables.read_resistance(ROOT / switchtables.RESISTANCE)
    for corner in switchtables.corners(ROOT / switchtables.LIMITS):
        for name, kind, group, *_ in switches.devices(sizing):
            size = sizing[group]
            switches.lookup(leakage, corner["name"], kind, size["w"], size["l"], "channel_pa")
            switches.on_resistance(resistance, corner["name"], kind, size, 0.0)


def test_diffusion_is_in_the_kits_units():
    area, perimeter = switchtables.diffusion(0.265, 0.42)
    assert area == pytest.approx(0.1113) and perimeter == pytest.approx(1.37)

import math
import pathlib

import pytest

from dolcap import flicker, gmid
from dolcap.switchtables import TableError, corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0}


def spectrum(coefficient, exponent, floor):
    return {hertz: coefficient / hertz ** exponent + floor for hertz in flicker.FREQUENCIES}


def test_the_fit_recovers_a_made_up_law():
    found = flicker.fit(spectrum(8e-10, 0.89, 2e-14), 2.0, 0.5)
    assert found["coefficient_v2_um2"] == pytest.approx(8e-10 * 1.0, rel=1e-6)
    assert found["exponent"] == pytest.approx(0.89, rel=1e-6)
    assert found["floor_v2"] == pytest.approx(2e-14, rel=1e-4)
    assert found["fit_1k_v2"] == pytest.approx(8e-10 / 1000 ** 0.89 + 2e-14, rel=1e-6)


def test_a_spectrum_without_a_slope_fails():
    with pytest.raises(TableError, match="no 1/f slope"):
        flicker.fit(spectrum(0.0, 1.0, 1e-14), 1.0, 1.0)


LOG = """point 0 0.5
Index   frequency       inoise_spectrum
0\t1.000000e+01\t1.0e-05
1\t1.000000e+02\t3.6e-06
2\t1.000000e+03\t1.3e-06
3\t1.000000e+04\t6.0e-07
4\t1.000000e+05\t4.0e-07
5\t1.000000e+06\t3.5e-07
"""


def test_a_log_with_a_missing_point_or_an_error_fails():
    with pytest.raises(TableError, match=f"1 of {len(flicker.DENSITIES)} bias points"):
        flicker.parse(LOG, "made up")
    with pytest.raises(TableError, match="has no noise spectrum"):
        flicker.parse(LOG.replace("5\t1.000000e+06\t3.5e-07\n", ""), "made up")
    with pytest.raises(TableError, match="reported an error"):
        flicker.parse("Error: no such vector\n" + LOG, "made up")


def made_up_table():
    """A table whose coefficient is 1e-9 V2 um2 at the narrow end of the first nfet bin and 2e-9 at its wide end,
    flat in density, with exponent 1."""
    table = {}
    low, high = flicker.widths("nfet")[:2]
    for width, value in ((low, 1e-9), (high, 2e-9)):
        table[("nfet", "tt", 1.0, width)] = {"log_density": [math.log(1e-9), math.log(1e-6)],
                                             "log_coefficient": [math.log(value)] * 2, "exponent": [1.0, 1.0]}
    return table, {"nfet": gmid.bins("nfet")}, low, high


def test_the_coefficient_between_the_ends_of_a_bin_by_hand():
    table, spans, low, high = made_up_table()
    middle = 2 / (1 / low + 1 / high)
    coefficient, exponent = flicker.coefficient(table, spans, TT, "nfet", middle, 1.0, 1e-7 * middle)
    # halfway in 1/W, and the coefficient read in log
    assert coefficient == pytest.approx(math.sqrt(2) * 1e-9 / (middle * 1.0), rel=1e-9)
    assert exponent == pytest.approx(1.0)


@pytest.mark.parametrize("density", [0.9e-9, 1.1e-6])
def test_a_density_past_the_table_fails(density):
    table, spans, low, _ = made_up_table()
    with pytest.raises(TableError, match="outside the flicker table"):
        flicker.coefficient(table, spans, TT, "nfet", low, 1.0, density * low)


def test_a_length_or_width_without_a_table_fails():
    table, spans, low, _ = made_up_table()
    with pytest.raises(TableError, match="no nfet W"):
        flicker.coefficient(table, spans, TT, "nfet", low, 2.0, 1e-7 * low)
    with pytest.raises(TableError, match="outside the searched widths"):
        flicker.coefficient(table, spans, TT, "nfet", 6.0, 1.0, 1e-7 * 6.0)


def test_the_committed_fits_hold_at_1_khz():
    """The law, fitted at 10 Hz, 100 Hz and 1 MHz, against ngspice's density at 1 kHz, over the densities that
    the preamplifier and the latch read (1e-8 A/um and up)."""
    rows = flicker.read_rows(ROOT / flicker.TABLE)
    worst = max(abs(row["fit_1k_v2"] / row["psd_1k_v2"] - 1) for row in rows if row["density_a_um"] >= 1e-8)
    assert worst < 0.02


def test_a_finger_inside_a_bin_against_ngspice(tmp_path, monkeypatch):
    """A finger between the two ends of its bin, at a density between two swept ones, read from the table and
    simulated anew with the table's own deck."""
    corner = [entry for entry in corners(ROOT / "signoff/sar_core.limits.toml") if entry["name"] == "tt"][0]
    table = flicker.read(ROOT / flicker.TABLE)
    w, l = 0.6, 1.0
    density = 5e-8
    coefficient, exponent = flicker.coefficient(table, {kind: gmid.bins(kind) for kind in gmid.KINDS}, corner,
                                                "nfet", w, l, density * w)
    monkeypatch.setattr(flicker, "DENSITIES", (density,))
    rows = flicker.run(("nfet", corner, w, l, gmid.library(), tmp_path))
    simulated = rows[0]["coefficient_v2_um2"] / (w * l)
    assert coefficient == pytest.approx(simulated, rel=0.05)
    assert exponent == pytest.approx(rows[0]["exponent"], abs=0.01)


def test_one_pole_and_two_by_hand():
    # 1/f through one pole from low << pole is ln(pole / low); through two equal poles, half a neper less
    assert flicker.power([(1.0, 1.0)], [1e6], 1e3) == pytest.approx(math.log(1e3), rel=1e-6)
    assert flicker.power([(1.0, 1.0)], [1e6, 1e6], 1e3) == pytest.approx(math.log(1e3) - 0.5, rel=1e-6)
    # white noise through one pole is pi / 2 times the pole
    assert flicker.power([(1.0, 0.0)], [1e6], 1e-3) == pytest.approx(math.pi / 2 * 1e6, rel=1e-4)

import json
import math
import pathlib
import shutil

import numpy as np
import pytest

from dolcap import cli, mismatch
from dolcap.mismatch import MismatchError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/mismatch/nfet_w1_l1"
TABLE = ROOT / mismatch.TABLE
CASE_PAIRS = 3
# the kit's sw_mm_vth0 of one device (V um), from continuous/models_global.spice, for a cross-check only
KIT_SINGLE = {"nfet": 8.2e-3, "pfet": 1.2e-2}


def fails(call, *args, match, **keywords):
    with pytest.raises(MismatchError, match=match) as caught:
        call(*args, **keywords)
    assert "\n" not in str(caught.value)


def synthetic(a_vt, sizes, pairs, seed, own=0.0, coupling=-0.07):
    """Pair figures of made-up devices whose pair sigma(dVt) is a_vt / sqrt(W L), a_vt in V um, with beta
    tied to Vt and, if own is given, a pair current-factor mismatch of that sigma besides."""
    generator = np.random.default_rng(seed)
    results = []
    for index, (w, l, fitted) in enumerate(sizes):
        vt = 0.75 + generator.normal(0, a_vt / math.sqrt(2 * w * l), 2 * pairs)
        beta = 1e-4 * (1 + coupling * (vt - 0.75) + generator.normal(0, own / math.sqrt(2), 2 * pairs))
        results.append({"w": w, "l": l, "seed": index, "fitted": fitted,
                        "sigmas": mismatch.pair_figures({"vt": vt, "beta": beta})})
    return results


def case_run(folder):
    folder.mkdir(parents=True)
    shutil.copy(CASE / "sweep.txt", folder / "sweep.txt")
    shutil.copy(CASE / "mismatch_log.txt", folder / "mismatch.log")
    return folder


def garbled(tmp_path, name, edit):
    run = case_run(tmp_path / "run")
    path = run / name
    path.write_text(edit(path.read_text()))
    return run


def on_line(number, change):
    """An edit of sweep.txt that changes the fields of one line, counted from 1 with the header."""
    def edit(text):
        lines = text.splitlines()
        lines[number - 1] = " ".join(change(lines[number - 1].split()))
        return "\n".join(lines) + "\n"
    return edit


def test_the_fit_returns_the_law_that_made_the_samples():
    a_vt = 12e-3
    results = synthetic(a_vt, [(w, l, True) for w, l in mismatch.FITTED], mismatch.PAIRS, seed=5)
    law = mismatch.fit([(result["w"], result["l"], result["sigmas"]["vt"], mismatch.PAIRS) for result in results])
    assert abs(law["a"] - a_vt) < 3 * law["error"]
    assert law["error"] == pytest.approx(a_vt / math.sqrt(2 * len(results) * (mismatch.PAIRS - 1)), rel=0.05)
    assert all(abs(miss) < 3 for miss in law["misses"])


def test_the_summary_holds_a_left_out_size_of_the_same_law():
    sizes = [(w, l, True) for w, l in mismatch.FITTED] + [(2.655, 2.0, False)]
    entry = mismatch.summary("nfet", synthetic(12e-3, sizes, mismatch.PAIRS, seed=6))
    assert entry["a_vt_single_mv_um"] == pytest.approx(entry["a_vt_pair_mv_um"] / math.sqrt(2), rel=1e-4)
    assert abs(entry["a_vt_pair_mv_um"] - 12) < 3 * entry["a_vt_pair_error_mv_um"]
    assert abs(entry["left_out"]["miss_vt_errors"]) < 3
    assert entry["a_beta_pair_pct_um"] == pytest.approx(0.07 * 12e-3 * 100, rel=0.1)


def test_a_current_factor_with_a_mismatch_of_its_own_fails():
    sizes = [(w, l, True) for w, l in mismatch.FITTED] + [(2.655, 2.0, False)]
    fails(mismatch.summary, "pfet", synthetic(17e-3, sizes, 50, seed=7, own=5e-3), match=r"of its own beside dVt")


def test_a_rigid_shift_moves_vt_alone():
    """A made-up sqrt(ID) with mobility reduction, moved by a shift off the sweep's grid."""
    volts = np.linspace(0, mismatch.VDD, mismatch.steps() + 1)

    def current(threshold):
        overdrive = 2 * 1.3 * 0.0257 * np.log1p(np.exp((volts - threshold) / (2 * 1.3 * 0.0257)))
        return 5e-5 * overdrive ** 2 / (1 + 0.8 * overdrive)

    vt, beta = mismatch.extract(volts, current(0.7))
    shifted_vt, shifted_beta = mismatch.extract(volts, current(0.7073))
    assert shifted_vt - vt == pytest.approx(7.3e-3, abs=1e-4)
    assert shifted_beta / beta == pytest.approx(1, abs=1e-3)


def test_the_committed_case_reads(tmp_path):
    figures = mismatch.measure(case_run(tmp_path / "run"), "nfet", 1.0, 1.0, CASE_PAIRS)
    assert len(figures["vt"]) == 2 * CASE_PAIRS
    assert np.all((figures["vt"] > 0.6) & (figures["vt"] < 0.95))


@pytest.mark.parametrize("name, edit, match", [
    ("sweep.txt", on_line(41, lambda fields: fields[:3] + ["abc"] + fields[4:]), r"line 41: .* abc "),
    ("sweep.txt", on_line(41, lambda fields: fields[:3] + ["nan"] + fields[4:]), r"line 41: .* nan "),
    ("sweep.txt", on_line(41, lambda fields: fields[:-1]), r"line 41: "),
    ("sweep.txt", lambda text: "\n".join(text.splitlines()[:-1]) + "\n", r"330 sweep points, not 331"),
    ("sweep.txt", lambda text: text.replace("xn6", "xn7"), r"no vector @m\.xn6\."),
    ("mismatch.log", lambda text: text + "Error: unknown model\n", r"ngspice: Error: unknown model"),
])
def test_a_garbled_run_fails_in_one_line(tmp_path, name, edit, match):
    fails(mismatch.measure, garbled(tmp_path, name, edit), "nfet", 1.0, 1.0, CASE_PAIRS, match=match)


def test_flat_data_fail(tmp_path):
    def last_point_only(text):
        lines = text.splitlines()
        last = lines[-1].split()[1:]
        return "\n".join([lines[0]] + [" ".join([line.split()[0], *last]) for line in lines[1:]]) + "\n"

    def every_device_the_first(text):
        lines = text.splitlines()
        return "\n".join([lines[0]] + [" ".join([line.split()[0], *[line.split()[1]] * 6]) for line in lines[1:]]) + "\n"

    fails(mismatch.measure, garbled(tmp_path / "last", "sweep.txt", last_point_only), "nfet", 1.0, 1.0, CASE_PAIRS,
          match=r"flat data, device 1")
    fails(mismatch.measure, garbled(tmp_path / "same", "sweep.txt", every_device_the_first), "nfet", 1.0, 1.0,
          CASE_PAIRS, match=r"flat data, every threshold within")


@pytest.mark.parametrize("name", ["mismatch.log", "sweep.txt"])
def test_a_missing_run_file_fails(tmp_path, name):
    run = case_run(tmp_path / "run")
    (run / name).unlink()
    fails(mismatch.measure, run, "nfet", 1.0, 1.0, CASE_PAIRS, match=rf"{name}: file not found")


@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_the_left_out_size_either_side_of_the_allowed_error(share, passes):
    measured, pairs = 10.0, mismatch.PAIRS
    allowed = mismatch.ALLOWED * measured / math.sqrt(2 * (pairs - 1))
    for predicted in (measured + share * allowed, measured - share * allowed):
        if passes:
            assert mismatch.compare("nfet W = 2.655 um L = 2 um", measured, predicted, pairs) == predicted / measured
        else:
            fails(mismatch.compare, "nfet W = 2.655 um L = 2 um", measured, predicted, pairs,
                  match=rf"^nfet W = 2\.655 um L = 2 um: the law predicts {predicted:.4g}, the Monte Carlo gives 10, "
                        rf"more than the allowed 3 x 0\.501 apart$")


def test_the_deck_keeps_to_its_vectors_and_seed(tmp_path):
    library = tmp_path / "nokit/libs.tech/combined/sky130.lib.spice"
    text, names = mismatch.deck("pfet", 1.5, 1.0, 1212, library)
    assert len(names) == 2 * mismatch.PAIRS <= mismatch.VECTORS
    assert f".lib {library} tt_mm" in text and ".option seed=1212" in text and "set num_threads=1" in text
    assert "xp400 d g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1.5 nf=1" in text
    fails(mismatch.deck, "nfet", 1.0, 1.0, 1, library, pairs=mismatch.VECTORS // 2 + 1, match=r"more than the 400")


def test_runs_keep_to_the_fingers_and_seed_each_run_apart():
    chosen = mismatch.runs()
    assert len({seed for *_, seed, _ in chosen}) == len(chosen)
    assert len({mismatch.run_folder(kind, w, l) for kind, w, l, _, _ in chosen}) == len(chosen)
    for kind, w, l, _, _ in chosen:
        assert 0.42 <= w <= 5 and 0.5 <= l <= 8
        assert not (kind == "nfet" and 0.75 < w < 0.8)
    assert [(kind, w, l) for kind, w, l, _, fitted in chosen if not fitted] == [("nfet", 2.655, 2.0),
                                                                               ("pfet", 1.5, 1.0)]


def test_sigma_vt_from_the_committed_table():
    for kind in mismatch.KINDS:
        one = mismatch.sigma_vt(kind, 1.0, 1.0)
        assert 3e-3 < one < 3e-2
        assert mismatch.sigma_vt(kind, 4.0, 4.0) == pytest.approx(one / 4)
        assert mismatch.law(kind)["a_vt_mv_um"] == pytest.approx(one * 1e3)


def test_the_committed_table_against_the_kit():
    body = json.loads(TABLE.read_text())
    assert body["generator"] == mismatch.COMMAND and body["note"].startswith("generated")
    assert body["section"] == "tt_mm" and "libs.tech/combined" in body["library"]
    for kind, single in KIT_SINGLE.items():
        entry = body[kind]
        expected = math.sqrt(2) * single * 1e3
        assert abs(entry["a_vt_pair_mv_um"] - expected) < 3 * entry["a_vt_pair_error_mv_um"]
        assert entry["a_beta_pair_pct_um"] < 1


def test_a_missing_table_fails(tmp_path):
    fails(mismatch.sigma_vt, "nfet", 1.0, 1.0, tmp_path / "mismatch.json", match=r"file not found \(run dolcap mismatch\)")


@pytest.mark.parametrize("edit, match", [
    (lambda text: text[:200], r"not JSON"),
    (lambda text: text.replace('"generator": "dolcap mismatch"', '"generator": "by hand"'), r"not a table of"),
    (lambda text: text.replace('"pfet": {', '"pfet_gone": {'), r"no mismatch of device 'pfet'"),
    (lambda text: text.replace('"a_vt_single_mv_um": ', '"a_vt_single_mv_um": "twelve", "stale": '),
     r"pfet a_vt_single_mv_um is 'twelve'"),
    (lambda text: text.replace('"a_beta_single_pct_um": ', '"a_beta_single_pct_um": NaN, "stale": '),
     r"pfet a_beta_single_pct_um is nan"),
])
def test_a_garbled_table_fails(tmp_path, edit, match):
    path = tmp_path / "mismatch.json"
    path.write_text(edit(TABLE.read_text()))
    fails(mismatch.sigma_vt, "pfet", 1.0, 1.0, path, match=match)


def test_an_unknown_device_fails():
    fails(mismatch.law, "nokind", match=r"no mismatch of device 'nokind'")


def test_the_command_without_the_kit_fails_in_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["mismatch", "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert "no kit 'nokit'" in error and error.count("\n") == 1
    assert not (tmp_path / mismatch.TABLE).exists()

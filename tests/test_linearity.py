import numpy as np
import pytest

from dolcap import linearity, sizingfile, weightbench

IDEAL = np.array([2.0 ** (11 - index) for index in range(12)]) / 4095


def write_run(folder, seed, weight, drop=None):
    run = folder / f"tt_sample_{seed}"
    run.mkdir(parents=True)
    lines = [line for line in weightbench.report(weight).splitlines() if not drop or not line.startswith(drop)]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def msb_raised(step):
    weight = IDEAL.copy()
    weight[0] += step * weight[-1]
    return weight


@pytest.mark.parametrize("steps", [(0.3, 1.4), (1.4, 0.3)])
def test_worst_sample_is_the_largest_dnl(tmp_path, steps):
    for seed, step in enumerate(steps, start=1):
        write_run(tmp_path, seed, msb_raised(step))
    facts = linearity.summary(linearity.read_samples(tmp_path))
    assert facts["worst_sample"] == 1 + steps.index(1.4)
    assert facts["worst_dnl_lsb"] == pytest.approx(1.4, abs=0.01)
    assert facts["dnl_yield"] == 0.5
    assert facts["main_carry_sigma_lsb"] == pytest.approx(np.std([0.3, 1.4], ddof=1), abs=0.01)


def test_samples_are_read_in_seed_order(tmp_path):
    for seed in (10, 2, 1):
        write_run(tmp_path, seed, msb_raised(seed / 10))
    samples = linearity.read_samples(tmp_path)
    assert samples["seeds"].tolist() == [1, 2, 10]
    assert samples["main_carry_lsb"] == pytest.approx([0.1, 0.2, 1.0], abs=0.01)


def test_no_runs_fail(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no tt_sample"):
        linearity.read_samples(tmp_path)


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, 1, IDEAL)
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(linearity.LinearityError, match="tt_sample_2/command.log: file not found"):
        linearity.read_samples(tmp_path)


def test_run_without_a_figure_fails(tmp_path):
    write_run(tmp_path, 1, IDEAL, drop="weight_d3")
    with pytest.raises(linearity.LinearityError, match="no 'weight_d3 = number' line"):
        linearity.read_samples(tmp_path)


def test_plots_are_small(tmp_path):
    for seed, step in enumerate((0.2, 0.9, -0.5), start=1):
        write_run(tmp_path / "runs", seed, msb_raised(step))
    for path in linearity.plot(linearity.read_samples(tmp_path / "runs"), tmp_path / "figures"):
        assert 0 < path.stat().st_size < 200_000


def recorded_run(tmp_path, yield_figure=1.0, bridge="XCB Y X sky130_fd_pr__cap_mim_m3_1 W=4.185 L=4.185 m=1"):
    write_run(tmp_path / "runs", 1, msb_raised(0.2))
    (tmp_path / "report.json").write_text(f'{{"version": "1.6c", "figures": {{"spec.dnl_yield": {yield_figure}}}}}')
    (tmp_path / "sar_dac.spice").write_text(f".subckt sar_dac X Y\n{bridge}\n.ends\n")
    return tmp_path / "runs", tmp_path / "report.json", tmp_path / "sar_dac.spice"


def test_record_keeps_the_run(tmp_path):
    record = linearity.record(*recorded_run(tmp_path), "signoff run signoff/sar_core.toml --only spec", "06ba114")
    assert record["dnl_yield"] == 1.0 and record["samples"] == 1
    assert record["bridge_um"] == {"w": 4.185, "l": 4.185}
    assert record["run"]["commit"] == "06ba114"


def test_record_of_another_run_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="the report 0.5"):
        linearity.record(*recorded_run(tmp_path, yield_figure=0.5), "signoff run", "06ba114")


def test_record_without_bridge_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no bridge XCB"):
        linearity.record(*recorded_run(tmp_path, bridge="XC0 X D0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4"), "run", "x")


def test_record_without_report_fails(tmp_path):
    runs, report, netlist = recorded_run(tmp_path)
    report.unlink()
    with pytest.raises(sizingfile.SizingError, match="report.json: file not found"):
        linearity.record(runs, report, netlist, "run", "x")

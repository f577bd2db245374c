import pytest

from dolcap.datasheet import DatasheetError, offset


def write(folder, number, lines):
    run = folder / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.log").write_text("\n".join(lines) + "\n")
    return run / "run.log"


def measured(signed, interval=0.016):
    return [f"low_lsb = {signed - interval / 2}", f"high_lsb = {signed + interval / 2}",
            f"interval_lsb = {interval}", "beyond_span = 0", f"signed_lsb = {signed}", f"offset_lsb = {abs(signed)}"]


def test_a_sample_reads_its_signed_offset(tmp_path):
    sample = offset.read_sample(write(tmp_path, 1, measured(-0.12)))
    assert sample == pytest.approx({"beyond": False, "offset_lsb": 0.12, "signed_lsb": -0.12, "low_lsb": -0.128,
                                    "high_lsb": -0.112, "interval_lsb": 0.016, "beyond_span": 0.0})


def test_a_sample_beyond_the_span_reads_as_its_bound(tmp_path):
    sample = offset.read_sample(write(tmp_path, 1, ["threshold above the span of 32 LSB", "beyond_span = 1",
                                                    "offset_lsb = 32"]))
    assert sample == {"beyond": True, "offset_lsb": 32.0}


@pytest.mark.parametrize("lines, message", [
    (measured(0.1)[:-1], "no 'offset_lsb = number' line"),
    ([line for line in measured(0.1) if not line.startswith("beyond")], "no 'beyond_span = number' line"),
    ([line.replace("signed_lsb = 0.1", "signed_lsb = 0.1x") for line in measured(0.1)],
     "no 'signed_lsb = number' line"),
    ([line.replace("signed_lsb = 0.1", "signed_lsb = 0.3") for line in measured(0.1)], "outside its interval"),
    ([line.replace("beyond_span = 0", "beyond_span = 2") for line in measured(0.1)], "not 0 or 1"),
])
def test_a_missing_or_garbled_line_fails_with_one_line(tmp_path, lines, message):
    with pytest.raises(DatasheetError, match=message) as raised:
        offset.read_sample(write(tmp_path, 1, lines))
    assert "\n" not in str(raised.value)


def test_a_missing_sample_fails(tmp_path):
    write(tmp_path, 1, measured(0.1))
    with pytest.raises(DatasheetError, match="tt_sample_2/run.log: file not found"):
        offset.read_samples(tmp_path, count=2)


@pytest.mark.parametrize("first, second", [(0.1, -0.3), (-0.3, 0.1)])
def test_the_worst_sample_in_both_orders(tmp_path, first, second):
    write(tmp_path, 1, measured(first))
    write(tmp_path, 2, measured(second))
    number, worst = offset.worst_sample(offset.read_samples(tmp_path, count=2))
    assert worst == pytest.approx(0.3)
    assert number == (1 if abs(first) > abs(second) else 2)


def test_a_bound_beyond_the_span_is_the_worst(tmp_path):
    write(tmp_path, 1, measured(0.4))
    write(tmp_path, 2, ["beyond_span = 1", "offset_lsb = 32"])
    assert offset.worst_sample(offset.read_samples(tmp_path, count=2)) == (2, 32.0)


def test_the_histogram_by_hand():
    # bins of 0.025 LSB named by their lower edge: -0.05 holds -0.03, 0 holds 0.01 and 0.02, 0.025 is empty
    bins = offset.histogram([0.01, -0.03, 0.02, 0.06])
    assert [count for _, count in bins] == [1, 0, 2, 0, 1]
    assert [edge for edge, _ in bins] == pytest.approx([-0.05, -0.025, 0.0, 0.025, 0.05])
    with pytest.raises(DatasheetError, match="no values"):
        offset.histogram([])

import pytest

from dolcap.datasheet import DatasheetError, core

GOOD = {"vdd_uw": 1.28663, "vrefp_uw": 0.101341, "vrefn_uw": 0.0, "vcm_uw": 0.0402095, "analog_uw": 1.42818,
        "power_ratio": 0.369258, "code": 2101, "ideal_code": 2100, "code_error": 1}


def write(tmp_path, figures, extra=()):
    path = tmp_path / "run.log"
    path.write_text("\n".join([f"{name} = {number}" for name, number in figures.items()] + list(extra)) + "\n")
    return path


def test_the_power_log_reads_back(tmp_path):
    assert core.read_power(write(tmp_path, GOOD)) == pytest.approx(GOOD)


@pytest.mark.parametrize("change, message", [
    ({"analog_uw": None}, "no 'analog_uw = number' line"),
    ({"vcm_uw": "0.04x"}, "no 'vcm_uw = number' line"),
    ({"vrefp_uw": 0.2}, "the supplies add to"),
    ({"code_error": 0}, "code_error is not code - ideal_code"),
])
def test_a_missing_or_garbled_figure_fails_with_one_line(tmp_path, change, message):
    figures = {name: number for name, number in {**GOOD, **change}.items() if number is not None}
    with pytest.raises(DatasheetError, match=message) as raised:
        core.read_power(write(tmp_path, figures))
    assert "\n" not in str(raised.value)

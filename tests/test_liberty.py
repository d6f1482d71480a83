import math

import pytest

from elkora import liberty
from elkora.liberty import LibertyError


# NUMBERS

@pytest.mark.parametrize("value, text", [(-0.0, "0"), (0.0, "0"), (0, "0"), (-5e-324, "-4.94066e-324"),
                                         (-1.5e-13, "-1.5e-13"), (-0.1234564, "-0.123456"), (2.5, "2.5")])
def test_number_keeps_a_sign_only_on_a_value_that_is_not_zero(value, text):
    assert liberty.number(value) == text


def test_leakage_of_minus_zero_is_written_as_zero(tmp_path):
    path = tmp_path / "case.lib"
    cell = {"name": "elkora__case", "area": 1.0, "leakage": [("!A", -0.0), ("A", -2e-12)]}
    liberty.write(path, {"name": "tt_case", "vdd": 3.3, "temp": 25, "max_transition": 3.0}, [cell])
    values = [group.value("value") for group in liberty.read(path).named("cell", "elkora__case").all("leakage_power")]
    assert values == ["0", "-0.002"]
    assert "-0;" not in path.read_text()


def test_table_row_has_no_minus_zero():
    assert liberty.row([-0.0, -1e-7, 0.0]) == "0, -1e-07, 0"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_number_that_is_not_finite_is_refused(value):
    with pytest.raises(LibertyError, match="cannot be written"):
        liberty.number(value)


def test_number_that_is_missing_is_refused():
    with pytest.raises(TypeError):
        liberty.number(None)

import pytest

from kohtrim import prediction
from kohtrim.equations import DesignError
from kohtrim.prediction import Row


def test_error_sign_and_size():
    assert Row("I1 (uA)", "tt", 2.2, 2.0).error_pct == pytest.approx(10)
    assert Row("I1 (uA)", "tt", 1.8, 2.0).error_pct == pytest.approx(-10)


@pytest.mark.parametrize("rows", [
    [Row("I1 (uA)", "tt", 2.1, 2.0), Row("I2 (uA)", "ss_wcs", 20.0, 23.0)],
    [Row("I2 (uA)", "ss_wcs", 20.0, 23.0), Row("I1 (uA)", "tt", 2.1, 2.0)],
])
def test_worst_is_the_largest_error_in_either_order(rows):
    assert prediction.worst(rows).figure == "I2 (uA)"


@pytest.mark.parametrize("rows", [
    [Row("fall time (us)", "ff_bcs", 0.09, 0.1), Row("rise time (us)", "tt", 1.2, 1.1)],
    [Row("rise time (us)", "tt", 1.2, 1.1), Row("fall time (us)", "ff_bcs", 0.09, 0.1)],
])
def test_worst_takes_magnitude_not_sign(rows):
    assert prediction.worst(rows).figure == "fall time (us)"


def test_empty_table_fails():
    with pytest.raises(DesignError, match="empty"):
        prediction.worst([])


def test_zero_measurement_fails():
    with pytest.raises(DesignError, match="measured as zero"):
        Row("I1 (uA)", "tt", 2.0, 0.0).error_pct


def test_markdown_names_the_worst_row():
    rows = [Row("I1 (uA)", "tt", 2.1, 2.0), Row("I1 (uA)", "ss_wcs", 1.9, 2.0), Row("I2 (uA)", "tt", 23.0, 23.0),
            Row("I2 (uA)", "ss_wcs", 20.0, 23.0)]
    text = prediction.markdown(rows, ["tt", "ss_wcs"], "")
    assert "| I1 (uA) | 2.100 | 1.900 | 2.000 | 2.000 | +5.0 | -5.0 |" in text
    assert "-13.0% (I2 (uA) at ss_wcs)" in text

import tomllib

import pytest

from conftest import ROOT
from kohtrim import config as config_file, design, prediction
from kohtrim.equations import DesignError
from kohtrim.passives import Passives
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


# RAMP CAPACITANCE
class FlatTable:
    """Every device at 1 V of Vgs and without output conductance, so each mirror copies by its widths."""

    def __init__(self):
        self.drains = {1.0: [0.1, 3.0]}

    def at(self, length, vgs, vds):
        return 1e-6, 10.0, 0.0

    def vgs_at_density(self, length, density, vds):
        return 1.0


def predicted_with_wiring(wiring):
    values = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    values["load"].update(ramp_ff=50, comparator_ff=150, wiring_ff=wiring)
    config = config_file.Config(values, "case.toml")
    device = {"w": 1.0, "l": 1.0, "stack": 1}
    sizes = {"vi_ref": {"reference": device, "pair": device}, "pwm800k_osc": {"master": device},
             "ramp_core": {name: device for name in ("unit", "source", "sink", "cascode")}}
    tables = {config.kit.nmos: FlatTable(), config.kit.pmos: FlatTable()}
    # 4 uA of reference, so 4 uA of master and 2 uA of I1
    passives = Passives([0.57 / 4e-6, 1e6], 70.88e-15)
    return prediction.predict(config, design.operating_point(config), sizes, tables, passives)


@pytest.mark.parametrize("wiring, charge_us", [(28, 1.15), (0, 1.15 * 1972 / 2000), (100, 1.15 * 2072 / 2000)])
def test_charge_time_counts_the_wiring(wiring, charge_us):
    # 25 tiles of 70.88 fF with 50 + 150 + 28 fF on RAMP make 2 pF, charged over 1.15 V at 2 uA
    found = predicted_with_wiring(wiring)
    assert found["i1_ua"] == pytest.approx(2.0)
    assert found["charge_us"] == pytest.approx(charge_us)

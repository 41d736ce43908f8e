import tomllib

import pytest

from conftest import ROOT
from kohtrim import comparators, config as config_file, design, prediction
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


def predicted_with(wiring=28, **budget):
    values = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    values["load"].update(ramp_ff=50, comparator_ff=150, wiring_ff=wiring)
    clk = budget.pop("clk_ff", None)
    if clk is not None:
        values["load"]["clk_ff"] = clk
    values["budget"].update(budget)
    config = config_file.Config(values, "case.toml")
    device = {"w": 1.0, "l": 1.0, "stack": 1}
    sizes = {"vi_ref": {"reference": device, "pair": device}, "pwm800k_osc": {"master": device},
             "ramp_core": {name: device for name in ("unit", "source", "sink", "cascode")}}
    tables = {config.kit.nmos: FlatTable(), config.kit.pmos: FlatTable()}
    # 4 uA of reference, so 4 uA of master, 2 uA of I1 and 23 uA of I2
    passives = Passives([0.57 / 4e-6, 1e6], 70.88e-15)
    return prediction.predict(config, design.operating_point(config), sizes, tables, passives)


# Past VH, I1 runs on for 20 ns (40 fC); past VL, I2 for 4 ns (92 fC): 66 mV more swing on 2 pF,
# 66 ns more rise at 2 uA.
@pytest.mark.parametrize("wiring, charge_us", [(28, 1.15 + 0.066), (0, 1.15 * 1972 / 2000 + 0.066),
                                               (100, 1.15 * 2072 / 2000 + 0.066)])
def test_charge_time_counts_the_wiring(wiring, charge_us):
    # 25 tiles of 70.88 fF with 50 + 150 + 28 fF on RAMP make 2 pF, charged over 1.15 V at 2 uA
    found = predicted_with(wiring)
    assert found["i1_ua"] == pytest.approx(2.0)
    assert found["charge_us"] == pytest.approx(charge_us)


def test_overshoot_by_hand():
    found = predicted_with()
    swing = 1.15 + (2e-6 * 20e-9 + 23e-6 * 4e-9) / 2e-12
    assert found["charge_us"] == pytest.approx(2e-12 * swing / 2e-6 * 1e6)
    assert found["discharge_us"] == pytest.approx(2e-12 * swing / 23e-6 * 1e6)
    assert found["discharge_us"] == pytest.approx(0.10574, abs=1e-5)


@pytest.mark.parametrize("high, low", [(20.0, 4.0), (4.0, 20.0)])
def test_each_delay_moves_its_own_edge(high, low):
    # The delay at VH adds itself to the rise and I1/I2 of itself to the fall; the one at VL the other way.
    base = predicted_with(loop_delay_high_ns=0.001, loop_delay_low_ns=0.001)
    found = predicted_with(loop_delay_high_ns=high, loop_delay_low_ns=low)
    assert found["charge_us"] - base["charge_us"] == pytest.approx((high + low * 23 / 2 - 0.001 * 12.5) * 1e-3, rel=1e-6)
    assert found["discharge_us"] - base["discharge_us"] == pytest.approx((low + high * 2 / 23 - 0.001 * 25 / 23) * 1e-3,
                                                                         rel=1e-6)


def test_supply_by_hand():
    found = predicted_with()
    rise, fall = found["charge_us"] * 1e-6, found["discharge_us"] * 1e-6
    period = rise + fall
    steady = 4 + (3.3 - 0.57 - 1.0) + 4 + 2 + 2 + 2 + 23 * rise / period   # uA: reference, amplifier, master, leg, level, I1, I2
    comparators = 0.25 + 16 * 0.25 + 0.5 + 0.5 + 38 * fall / period
    # comp_high: 2 x 3 copies of its 4 uA tail while RAMP rises 1/20 V at 1 V/us; comp_low: 2 x 2 copies
    # of 38.5 uA while RAMP falls 1/12 V at 11.5 V/us; CLK: 100 fF over 3.3 V
    charge = 2 * 3 * 4e-6 * 0.05 / 1e6 + 2 * 2 * 38.5e-6 / 12 / 11.5e6 + 100e-15 * 3.3
    assert found["supply_ua"] == pytest.approx(steady + comparators + charge / period * 1e6, rel=1e-9)
    assert charge / period * 1e6 == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("clk, more_ua", [(200, 100e-15 * 3.3), (0, -100e-15 * 3.3)])
def test_clk_load_is_drawn_once_a_cycle(clk, more_ua):
    base, found = predicted_with(), predicted_with(clk_ff=clk)
    period = (base["charge_us"] + base["discharge_us"]) * 1e-6
    assert found["supply_ua"] - base["supply_ua"] == pytest.approx(more_ua / period * 1e6)


def test_bias_follows_the_master_current():
    # 10% more reference current moves every comparator current by 10%.
    values = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    config = config_file.Config(values, "case.toml")
    plans = {plan.cell: plan for plan in comparators.plans(config)}
    assert comparators.crossing_charge(plans["comp_high"], 2e-12, 2e-6, 1.1) == pytest.approx(
        1.1 * comparators.crossing_charge(plans["comp_high"], 2e-12, 2e-6))


@pytest.mark.parametrize("capacitance, current", [(2e-12, 0.0), (0.0, 2e-6), (2e-12, -2e-6)])
def test_crossing_without_a_slope_fails(capacitance, current):
    config = config_file.Config(tomllib.loads((ROOT / "configs/pwm800k.toml").read_text()), "case.toml")
    with pytest.raises(DesignError, match="positive RAMP current"):
        comparators.crossing_charge(comparators.plans(config)[0], capacitance, current)

import pytest

from kohtrim import equations
from kohtrim.equations import DesignError


# PERIOD EQUATION AT THE REPORT'S VALUES
def test_report_values_give_2_and_23_ua():
    charge, discharge = equations.ramp_currents(2e-12, 1.72 - 0.57, 1.15e-6, 0.1e-6)
    assert charge == pytest.approx(2.0e-6, rel=1e-9)
    assert discharge == pytest.approx(23.0e-6, rel=1e-9)


def test_period_of_the_report_currents_is_1p25_us():
    assert equations.period(2e-12, 1.15, 2e-6, 23e-6) == pytest.approx(1.25e-6, rel=1e-9)


def test_period_falls_as_either_current_rises():
    base = equations.period(2e-12, 1.15, 2e-6, 23e-6)
    assert equations.period(2e-12, 1.15, 2.2e-6, 23e-6) < base
    assert equations.period(2e-12, 1.15, 2e-6, 25e-6) < base


@pytest.mark.parametrize("arguments", [(2e-12, 1.15, 0.0, 0.1e-6), (2e-12, 0.0, 1.15e-6, 0.1e-6), (-2e-12, 1.15, 1.15e-6, 0.1e-6)])
def test_zero_or_negative_inputs_fail(arguments):
    with pytest.raises(DesignError):
        equations.ramp_currents(*arguments)


def test_period_with_no_current_fails():
    with pytest.raises(DesignError):
        equations.period(2e-12, 1.15, 2e-6, 0.0)


# SQUARE LAW AGAINST A HAND CALCULATION
def test_saturated_ratio_by_hand():
    # 2 uA at K' = 100 uA/V2 and 0.2 V of overdrive: W/L = 2 * 2 / (100 * 0.04) = 1
    assert equations.saturated_ratio(2e-6, 100e-6, 0.2) == pytest.approx(1.0)


def test_current_factor_by_hand():
    # 200 uA in 10/1 at 0.6 V of overdrive: K' = 2 * 200 * 1 / (10 * 0.36) = 111.1 uA/V2
    assert equations.current_factor(200e-6, 10, 1, 1.2, 0.6) == pytest.approx(111.11e-6, rel=1e-4)


def test_current_factor_below_threshold_fails():
    with pytest.raises(DesignError, match="threshold"):
        equations.current_factor(1e-6, 10, 1, 0.5, 0.6)


def test_triode_ratio_by_hand():
    # 23 uA, K' = 100 uA/V2, 2.7 V drive, 20 mV drop: W/L = 23 / (100 * 2.69 * 0.02) = 4.275
    assert equations.triode_ratio(23e-6, 100e-6, 2.7, 0.02) == pytest.approx(4.2751, rel=1e-4)


def test_triode_drop_past_the_overdrive_fails():
    with pytest.raises(DesignError):
        equations.triode_ratio(1e-6, 100e-6, 0.1, 0.1)


# MISMATCH
def test_mirror_density_by_hand():
    # gm/ID 5, AVT 7 mV um, Abeta 0.5% um, 0.5%: sigma^2 / ((0.035)^2 + 0.005^2) = 0.02 per um2 of 1/uA,
    # and a 4 uA to 2 uA stage has 1/4 + 1/2 = 0.75 per uA, so 0.02667 uA/um2.
    limit = equations.mirror_density(0.005, 5, 7e-3, 0.005, [(4e-6, 2e-6)])
    assert limit * 1e6 == pytest.approx(0.02 / 0.75, rel=1e-9)


@pytest.mark.parametrize("stages", [[(4e-6, 2e-6), (4e-6, 23e-6)], [(4e-6, 23e-6), (4e-6, 2e-6)]])
def test_mirror_density_takes_the_tighter_stage_in_either_order(stages):
    limit = equations.mirror_density(0.005, 5, 7e-3, 0.005, stages)
    assert limit * 1e6 == pytest.approx(0.02 / 0.75, rel=1e-9)


def test_mirror_without_stages_fails():
    with pytest.raises(DesignError):
        equations.mirror_density(0.005, 5, 7e-3, 0.005, [])


def test_pair_area_by_hand():
    # 1.414 mV from AVT 4.5 mV um: 2 (4.5 / 1.414)^2 = 20.25 um2
    assert equations.pair_area(1.41421356e-3, 4.5e-3) == pytest.approx(20.25, rel=1e-6)


# CAPACITOR AND RESISTOR
def test_tile_of_80_ff_by_hand():
    side = equations.tile_side(80, 1.5, 0.04)
    assert equations.tile_capacitance(side, 1.5, 0.04) == pytest.approx(80, rel=1e-12)
    assert side == pytest.approx(7.2498, abs=1e-4)


def test_resistor_of_111_kohm_in_20_um_segments():
    segment, bends = equations.resistor_length(111.4e3, 260, 0.5, 20)
    assert bends == 10
    assert segment * (bends + 1) == pytest.approx(111.4e3 / 260 * 0.5)
    assert segment <= 20


def test_resistor_that_fits_one_segment_has_no_bend():
    assert equations.resistor_length(1e3, 260, 0.5, 20)[1] == 0


# DAC SHARE
def test_nominal_code_share():
    assert equations.dac_fraction(47, 14, 5) == pytest.approx(61 / 78)


@pytest.mark.parametrize("code", [-1, 32])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(DesignError):
        equations.dac_fraction(47, code, 5)


def test_snap_to_the_5_nm_grid():
    assert equations.snap(2.7951) == 2.795
    assert equations.snap(2.7976) == 2.8

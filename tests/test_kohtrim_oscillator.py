import tomllib

import pytest

from conftest import ROOT
from kohtrim import config as config_file, oscillator
from kohtrim.oscillator import MeasureError, Waveform

VH, VL = 1.72, 0.57


def triangle(charge=1.15e-6, discharge=0.1e-6, peak=1.74, trough=0.55, stop=6.2e-6, step=1e-9, start=0.3e-6):
    """RAMP held at the trough until start, then whole triangles; one sample a step."""
    time, ramp = [], []
    count = int(round(stop / step))
    period = charge + discharge
    for index in range(count + 1):
        moment = index * step
        if moment <= start:
            value = trough
        else:
            phase = (moment - start) % period
            if phase <= charge:
                value = trough + (peak - trough) * phase / charge
            else:
                value = peak - (peak - trough) * (phase - charge) / discharge
        time.append(moment)
        ramp.append(value)
    return time, ramp


def waveform(time, ramp, supply=-60e-6):
    currents = {"i1": [[-2e-6] * len(time)], "i2": [[23e-6] * len(time)],
                "amplifier": [[1.5e-6] * len(time), [-0.1e-6] * len(time)]}
    return Waveform(time, ramp, [supply] * len(time), currents)


def test_triangle_figures():
    figures = oscillator.measure(waveform(*triangle()), VH, VL)
    assert figures.period_us == pytest.approx(1.25, rel=1e-3)
    assert figures.charge_us == pytest.approx(1.15, rel=1e-3)
    assert figures.discharge_us == pytest.approx(0.1, rel=1e-2)
    assert (figures.peak_v, figures.trough_v) == (pytest.approx(1.74, abs=1e-3), pytest.approx(0.55, abs=1e-3))
    assert figures.supply_ua == pytest.approx(60)
    assert (figures.i1_ua, figures.i2_ua) == (pytest.approx(2), pytest.approx(23))
    assert figures.amplifier_ua == pytest.approx(1.6)
    assert figures.cycles == 3
    assert figures.first_us == pytest.approx(1.25, rel=1e-3)


def test_charge_and_discharge_are_not_swapped():
    figures = oscillator.measure(waveform(*triangle(charge=1.0e-6, discharge=0.25e-6)), VH, VL)
    assert figures.charge_us == pytest.approx(1.0, rel=2e-3)
    assert figures.discharge_us == pytest.approx(0.25, rel=1e-2)


def test_period_of_a_slower_ramp():
    figures = oscillator.measure(waveform(*triangle(charge=1.2e-6, stop=6.5e-6)), VH, VL)
    assert figures.period_us == pytest.approx(1.3, rel=1e-3)


def test_run_with_one_cycle_fails():
    with pytest.raises(MeasureError, match="no whole cycle"):
        oscillator.measure(waveform(*triangle(stop=2.0e-6)), VH, VL)


@pytest.mark.parametrize("stop, whole", [(5.5e-6, 3), (4.2e-6, 2)])
def test_run_without_three_settled_cycles_fails(stop, whole):
    with pytest.raises(MeasureError, match=f"gives {whole} whole cycles after the release; the first and 3 settled"):
        oscillator.measure(waveform(*triangle(stop=stop)), VH, VL)


def piecewise(points, step=1e-9):
    """RAMP through the (moment, value) corners given, one sample a step."""
    time, ramp = [], []
    for (start, low), (stop, high) in zip(points, points[1:]):
        count = int(round((stop - start) / step))
        for index in range(count):
            time.append(start + index * step)
            ramp.append(low + (high - low) * index / count)
    time.append(points[-1][0])
    ramp.append(points[-1][1])
    return time, ramp


def test_first_cycle_is_left_out_of_the_figures():
    # The first discharge takes 0.3 us, the later ones 0.1 us.
    points = [(0.0, 0.55), (0.3e-6, 0.55), (1.45e-6, 1.74), (1.75e-6, 0.55)]
    moment = 1.75e-6
    for _ in range(4):
        points += [(moment + 1.15e-6, 1.74), (moment + 1.25e-6, 0.55)]
        moment += 1.25e-6
    figures = oscillator.measure(waveform(*piecewise(points)), VH, VL)
    assert figures.first_us == pytest.approx(1.45, rel=1e-3)
    assert figures.period_us == pytest.approx(1.25, rel=1e-3)
    assert figures.discharge_us == pytest.approx(0.1, rel=1e-2)


def test_ramp_that_never_crosses_fails():
    time = [index * 1e-9 for index in range(4000)]
    with pytest.raises(MeasureError, match="0 times"):
        oscillator.measure(waveform(time, [0.3] * len(time)), VH, VL)


def test_vectors_of_unequal_length_fail():
    time, ramp = triangle()
    with pytest.raises(MeasureError, match="differ in length"):
        oscillator.measure(waveform(time, ramp[:-1]), VH, VL)


def test_time_that_does_not_rise_fails():
    time, ramp = triangle()
    time[100] = time[99]
    with pytest.raises(MeasureError, match="does not rise"):
        oscillator.measure(waveform(time, ramp), VH, VL)


def test_missing_switch_current_fails():
    shape = waveform(*triangle())
    del shape.currents["i2"]
    with pytest.raises(MeasureError, match="i2"):
        oscillator.measure(shape, VH, VL)


# PICKS AND AVERAGES
@pytest.mark.parametrize("values, moment", [([1.0, 3.0, 2.0], 1.0), ([2.0, 1.0, 3.0], 2.0), ([3.0, 1.0, 2.0], 0.0)])
def test_extreme_picks_the_greatest_wherever_it_lies(values, moment):
    assert oscillator.extreme([0.0, 1.0, 2.0], values, 0.0, 2.0, max) == (moment, 3.0)


@pytest.mark.parametrize("values, moment", [([2.0, 0.5, 1.0], 1.0), ([1.0, 2.0, 0.5], 2.0)])
def test_extreme_picks_the_least_wherever_it_lies(values, moment):
    assert oscillator.extreme([0.0, 1.0, 2.0], values, 0.0, 2.0, min) == (moment, 0.5)


def test_average_of_a_ramp_by_hand():
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 1.0]
    assert oscillator.average(time, values, 0.0, 2.0) == pytest.approx(0.75)
    assert oscillator.average(time, values, 0.5, 1.5) == pytest.approx((0.375 + 0.5) / 1.0)


def test_average_past_the_waveform_fails():
    with pytest.raises(MeasureError, match="past the waveform"):
        oscillator.average([0.0, 1.0], [0.0, 1.0], 0.0, 1.5)


@pytest.mark.parametrize("rising, expected", [(True, [0.5]), (False, [1.5])])
def test_crossings_by_direction(rising, expected):
    assert oscillator.crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, rising) == pytest.approx(expected)


# DECK
def deck_with_wiring(wiring):
    values = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    values["load"]["wiring_ff"] = wiring
    config = config_file.Config(values, "case.toml")
    return oscillator.deck(config, [], ["cells.spice"], "pwm800k_osc", {"i1": ["@n.xosc.xcore.xsw1.nsg13_hv_pmos[ids]"]}, 1.25)


@pytest.mark.parametrize("wiring, line", [(31.5, "CWIRE RAMP 0 31.5f"), (0, "CWIRE RAMP 0 0f")])
def test_deck_holds_the_configured_wiring_on_ramp(wiring, line):
    lines = deck_with_wiring(wiring).splitlines()
    assert [text for text in lines if text.startswith("CWIRE")] == [line]
    assert "CRAMP RAMP 0 50f" in lines


# LENGTH OF THE TRANSIENT
@pytest.mark.parametrize("period, stop", [(1.25, 0.3 + 4.6 * 1.25), (2.5, 0.3 + 4.6 * 2.5), (0.5, 0.3 + 4.6 * 0.5)])
def test_transient_length_follows_the_period(period, stop):
    assert oscillator.stop_us(period) == pytest.approx(stop)
    config = config_file.load(ROOT / "configs/pwm800k.toml")
    lines = oscillator.deck(config, [], ["cells.spice"], "pwm800k_osc", {}, period).splitlines()
    assert [line for line in lines if line.startswith("tran")] == [f"tran 0.5n {stop:.4g}u 0 0.5n"]


@pytest.mark.parametrize("period", [0, -1.25, float("nan")])
def test_transient_without_a_period_fails(period):
    with pytest.raises(MeasureError, match="positive period"):
        oscillator.stop_us(period)


def test_transient_holds_the_first_and_three_settled_cycles():
    # A triangle just as long as the transient of its own period still gives the figures.
    period = 1.25e-6
    figures = oscillator.measure(waveform(*triangle(stop=oscillator.stop_us(1.25) * 1e-6)), VH, VL)
    assert figures.cycles == oscillator.SETTLED_CYCLES
    assert figures.period_us == pytest.approx(period * 1e6, rel=1e-3)

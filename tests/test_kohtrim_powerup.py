import pytest

from conftest import ROOT
from kohtrim import powerup
from kohtrim.oscillator import MeasureError
from kohtrim.raw import RawError
from test_kohtrim_osc import sample, write_raw

VDD, VH, VL = 3.3, 1.72, 0.57
FB = 0.57
SPAN = 1.242
LIMITS = ROOT / "signoff/pwm800k.limits.toml"
STOP_NS = 7000
RAMP = [(0, 0.0), (1950, 0.1), (3540, 1.74), (3640, 0.52), (4790, 1.74), (4890, 0.52), (6040, 1.74),
        (6140, 0.52), (7000, 1.38)]
CLK = [(0, 0.0), (499, 0.0), (501, VDD), (559, VDD), (561, 0.0), (1949, 0.0), (1951, VDD), (3559, VDD),
       (3561, 0.0), (3649, 0.0), (3651, VDD), (7000, VDD)]
FEEDBACK = [(0, 0.0), (500, FB), (600, FB), (650, 0.62), (700, FB), (7000, FB)]


def folder_of(tmp_path, ramp=RAMP, clk=CLK, feedback=FEEDBACK, fb_op=FB, drop=None):
    times = list(range(STOP_NS + 1))
    supply = sample([(0, 0.0), (1000, VDD), (STOP_NS, VDD)], times)
    vectors = {"time": [moment * 1e-9 for moment in times], "v(ramp)": sample(ramp, times),
               "v(clk)": sample(clk, times), "v(fb)": sample(feedback, times), "fb_op": [fb_op] * len(times),
               "v(vdd)": supply, "v(vh)": [value * VH / VDD for value in supply],
               "v(vl)": [value * VL / VDD for value in supply]}
    if drop:
        del vectors[drop]
    write_raw(tmp_path / powerup.RAW, vectors)
    return tmp_path


def figures_of(tmp_path, **changes):
    return powerup.figures(powerup.read_run(folder_of(tmp_path, **changes)), SPAN)


# FIGURES BY HAND
def test_figures_of_a_known_start(tmp_path):
    found, missing = figures_of(tmp_path)
    assert missing == {}
    # FB falls at 1 mV/ns from 0.62 V at 650 ns and is back within 2% (0.5814 V) at 688.6 ns.
    assert found["reference_us"] == pytest.approx((650 + 38.6) * 1e-3, abs=1.5e-3)
    assert found["reference_error_pct"] == pytest.approx(0, abs=1e-9)
    assert found["clk_us"] == pytest.approx(3.56, abs=1e-3)
    assert found["cycle_us"] == pytest.approx(3.64, abs=1e-3)


def test_clk_pulse_during_the_supply_ramp_is_left_out(tmp_path):
    clk = [(0, 0.0), (1949, 0.0), (1951, VDD), (3559, VDD), (3561, 0.0), (3649, 0.0), (3651, VDD), (7000, VDD)]
    assert figures_of(tmp_path, clk=clk)[0]["clk_us"] == figures_of(tmp_path)[0]["clk_us"]


def test_clk_high_when_the_supply_is_up_takes_its_fall_and_rise(tmp_path):
    clk = [(0, 0.0), (499, 0.0), (501, VDD), (3559, VDD), (3561, 0.0), (3649, 0.0), (3651, VDD), (7000, VDD)]
    assert figures_of(tmp_path, clk=clk)[0]["clk_us"] == pytest.approx(3.65, abs=1e-3)


def test_clk_with_one_edge_after_the_supply_is_up_gives_no_figure(tmp_path):
    clk = [(0, 0.0), (1949, 0.0), (1951, VDD), (7000, VDD)]
    found, missing = figures_of(tmp_path, clk=clk)
    assert "clk_us" not in found
    assert "1 times" in missing["clk_us"]


@pytest.mark.parametrize("ratio, settled", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_reference_must_end_within_two_percent(tmp_path, ratio, settled):
    feedback = FEEDBACK[:-1] + [(STOP_NS, FB * ratio)]
    found, missing = figures_of(tmp_path, feedback=feedback)
    assert found["reference_error_pct"] == pytest.approx(abs(ratio - 1) * 100, rel=1e-6)
    assert ("reference_us" in found) == settled
    assert ("reference_us" in missing) != settled


def test_first_trough_past_its_limit_takes_the_next_cycle(tmp_path):
    ramp = RAMP[:3] + [(3640, VH - SPAN - 0.002)] + RAMP[4:]
    assert figures_of(tmp_path, ramp=ramp)[0]["cycle_us"] == pytest.approx(4.89, abs=1e-3)


def test_no_cycle_inside_the_limits_gives_no_figure(tmp_path):
    ramp = [(moment, value if value < 1 else VL + SPAN + 0.01) for moment, value in RAMP]
    found, missing = figures_of(tmp_path, ramp=ramp)
    assert "cycle_us" not in found
    assert "no discharge" in missing["cycle_us"]


# INPUTS THAT MUST FAIL
def test_run_not_from_zero_current_fails(tmp_path):
    with pytest.raises(MeasureError, match="not from zero reference current"):
        figures_of(tmp_path, feedback=[(0, 0.1)] + FEEDBACK[1:])


def test_run_not_from_zero_supply_fails(tmp_path):
    path = folder_of(tmp_path) / powerup.RAW
    lines = path.read_text().splitlines()
    start = lines.index("Values:") + 1
    lines[start + 5] = "\t3.300000000000000e+00"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not from 0 V on every node"):
        powerup.read_run(tmp_path)


@pytest.mark.parametrize("fb_op", [0.0, -0.57])
def test_operating_point_must_be_positive(tmp_path, fb_op):
    with pytest.raises(MeasureError, match="one positive value"):
        figures_of(tmp_path, fb_op=fb_op)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match="no vector fb_op"):
        powerup.read_run(folder_of(tmp_path, drop="fb_op"))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        powerup.read_run(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    path = folder_of(tmp_path) / powerup.RAW
    path.write_text(path.read_text().replace("\t3.300000000000000e+00\n", "\t3.3x0e+00\n", 1))
    with pytest.raises(RawError, match="not a number"):
        powerup.read_run(tmp_path)


# COMMAND
def test_command_prints_every_figure(tmp_path, capsys):
    assert powerup.main([str(folder_of(tmp_path)), "--limits", str(LIMITS)]) == 0
    printed = capsys.readouterr()
    names = [line.split(" = ")[0] for line in printed.out.splitlines()]
    assert names == ["reference_error_pct", "reference_us", "clk_us", "cycle_us"]
    assert printed.err == ""


def test_command_names_a_figure_it_cannot_give(tmp_path, capsys):
    clk = [(0, 0.0), (7000, 0.0)]
    assert powerup.main([str(folder_of(tmp_path, clk=clk)), "--limits", str(LIMITS)]) == 0
    printed = capsys.readouterr()
    assert "clk_us" not in printed.out
    assert "no clk_us" in printed.err


def test_command_fails_on_a_garbled_run(tmp_path, capsys):
    assert powerup.main([str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "missing" in capsys.readouterr().err


# RELEASE FROM A HELD ZERO-CURRENT STATE
def held_folder(tmp_path, feedback):
    times = list(range(3001))
    write_raw(tmp_path / powerup.HELD_RAW, {"time": [moment * 1e-9 for moment in times],
                                            "v(fb)": sample(feedback, times), "fb_op": [FB] * len(times)})
    return tmp_path


def test_released_reference_settles_by_hand(tmp_path):
    found, missing = powerup.held_figures(held_folder(tmp_path, [(0, 0.0), (100, FB), (3000, FB)]))
    assert missing == {}
    # FB rises at 5.7 mV/ns and passes 98% of FB_OP at 98 ns.
    assert found["reference_us"] == pytest.approx(0.098, abs=1.5e-3)


def test_reference_that_stays_at_zero_gives_no_figure(tmp_path):
    found, missing = powerup.held_figures(held_folder(tmp_path, [(0, 0.0), (3000, 7e-9)]))
    assert "reference_us" not in found
    assert found["reference_error_pct"] == pytest.approx(100, rel=1e-6)
    assert "100.00%" in missing["reference_us"]


def test_release_not_from_zero_fails(tmp_path):
    with pytest.raises(MeasureError, match="not from zero reference current"):
        powerup.held_figures(held_folder(tmp_path, [(0, 0.3), (3000, FB)]))


def test_held_command_needs_no_limits(tmp_path, capsys):
    held_folder(tmp_path, [(0, 0.0), (100, FB), (3000, FB)])
    assert powerup.main([str(tmp_path), "--held"]) == 0
    assert "reference_us = " in capsys.readouterr().out


def test_powerup_command_without_limits_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        powerup.main([str(folder_of(tmp_path))])
    assert stop.value.code == 2

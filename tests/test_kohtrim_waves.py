import os
import subprocess
import sys

import pytest

from kohtrim.waves import WaveError, Waves, comp_low_cycle, comp_low_reset
from conftest import ROOT

VDD = 3.3
NS = 1e-9


def waves_of(columns):
    return Waves({name.lower(): list(values) for name, values in columns.items()}, "case")


def cycle(s_levels, clk_end=VDD, dis_end=0.0, glitch=0.0):
    """One discharge: DIS rises at 10 ns and falls to dis_end at 60 ns, RAMP falls through VL (0.57 V)
    at 50 ns and CLK rises to clk_end at 60 ns; S follows s_levels, (ns, V) corners, with a glitch
    held from 20 to 30 ns."""
    time = [step * NS for step in range(0, 201)]
    ramp = [0.57 + (50 - step) * 0.0115 for step in range(0, 201)]
    dis = [0.0 if step < 10 else VDD for step in range(0, 201)]
    for index, step in enumerate(range(0, 201)):
        if step >= 60:
            dis[index] = dis_end
    s = []
    for step in range(0, 201):
        level = 0.0
        for corner, volts in s_levels:
            if step >= corner:
                level = volts
        if 20 <= step <= 30:
            level = max(level, glitch)
        s.append(level)
    clk = [0.0 if step < 60 else clk_end for step in range(0, 201)]
    return waves_of({"time": time, "ramp": ramp, "vl": [0.57] * 201, "s": s, "dis": dis, "clk": clk, "chgb": [0.0] * 201})


ONE_PULSE = [(55, VDD), (100, 0.0)]
TWO_PULSES = [(55, VDD), (70, 0.0), (80, VDD), (100, 0.0)]


# S PULSES
def test_one_pulse_is_counted_once():
    figures = comp_low_cycle(cycle(ONE_PULSE), VDD)
    assert figures["s_pulses"] == 1
    assert figures["set_done"] == 1


def test_two_pulses_are_counted():
    assert comp_low_cycle(cycle(TWO_PULSES), VDD)["s_pulses"] == 2


def test_no_pulse_is_zero_and_no_set():
    figures = comp_low_cycle(cycle([]), VDD)
    assert (figures["s_pulses"], figures["set_done"]) == (0, 0)


# GLITCH WHILE THE BOOST TAIL TURNS ON
@pytest.mark.parametrize("glitch", [0.32, 0.34])
def test_glitch_is_the_highest_s_before_the_crossing(glitch):
    assert comp_low_cycle(cycle(ONE_PULSE, glitch=glitch), VDD)["s_glitch_v"] == pytest.approx(glitch)


def test_pulse_after_the_crossing_is_no_glitch():
    assert comp_low_cycle(cycle(ONE_PULSE), VDD)["s_glitch_v"] == pytest.approx(0.0)


# SET COMPLETED
@pytest.mark.parametrize("clk_end, dis_end, done", [
    (VDD, 0.0, 1),
    (0.89 * VDD, 0.0, 0),
    (0.91 * VDD, 0.0, 1),
    (VDD, 0.11 * VDD, 0),
    (VDD, 0.09 * VDD, 1),
])
def test_set_done_limits(clk_end, dis_end, done):
    assert comp_low_cycle(cycle(ONE_PULSE, clk_end=clk_end, dis_end=dis_end), VDD)["set_done"] == done


def test_pulse_still_high_at_the_end_is_no_set():
    assert comp_low_cycle(cycle([(55, VDD)]), VDD)["set_done"] == 0


# PEAK AND CROSSINGS
@pytest.mark.parametrize("values", [[0.0, 1.0, 2.0, 0.5], [0.5, 2.0, 1.0, 0.0]])
def test_peak_takes_the_greatest_in_either_order(values):
    waves = waves_of({"time": [0, 1, 2, 3], "x": values})
    assert waves.peak("x", 0, 3) == 2.0


def test_crossings_are_interpolated_and_keep_their_edge():
    waves = waves_of({"time": [0, 1, 2, 3], "x": [0.0, 2.0, 0.0, 2.0]})
    assert waves.crossings("x", 1.0, "rise") == [0.5, 2.5]
    assert waves.crossings("x", 1.0, "fall") == [1.5]


# RST CASE
def reset_case(dis_edges=0, chgb_end=0.0):
    time = [step * 10 * NS for step in range(0, 251)]
    rst = [VDD if step * 10 < 2000 else 0.0 for step in range(0, 251)]
    dis = [0.0] * 251
    for pulse in range(dis_edges // 2):
        dis[20 + 10 * pulse] = VDD
    chgb = [VDD if step * 10 < 2010 else chgb_end for step in range(0, 251)]
    clk = [0.0 if step * 10 < 2010 else VDD for step in range(0, 251)]
    return waves_of({"time": time, "rst": rst, "dis": dis, "clk": clk, "chgb": chgb, "s": [VDD] * 251})


def test_quiet_reset_and_release():
    assert comp_low_reset(reset_case(), VDD, 2e-6) == {"dis_edges": 0, "release_ok": 1}


def test_dis_pulse_under_reset_counts_both_edges():
    assert comp_low_reset(reset_case(dis_edges=2), VDD, 2e-6)["dis_edges"] == 2


def test_release_without_a_charge_fails_the_figure():
    assert comp_low_reset(reset_case(chgb_end=VDD), VDD, 2e-6)["release_ok"] == 0


def test_reset_falling_elsewhere_is_refused():
    with pytest.raises(WaveError, match="RST falls"):
        comp_low_reset(reset_case(), VDD, 1e-6)


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        Waves.read(tmp_path / "waves.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(S)\n 0 0\n 1e-9 x\n")
    with pytest.raises(WaveError, match="numbers"):
        Waves.read(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(S) v(DIS)\n 0 0 0\n 1e-9 1\n")
    with pytest.raises(WaveError, match="columns"):
        Waves.read(path)


def test_missing_column_fails():
    columns = dict(cycle(ONE_PULSE).columns)
    del columns["clk"]
    with pytest.raises(WaveError, match="no column clk"):
        comp_low_cycle(waves_of(columns), VDD)


def test_time_that_does_not_rise_fails():
    with pytest.raises(WaveError, match="time"):
        waves_of({"time": [0, 1, 1], "x": [0, 1, 2]})


def test_wrdata_header_names_are_read(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time            v(S)            v(DIS)\n 0 0 0\n 1e-9 3.3 0\n")
    waves = Waves.read(path)
    assert waves["S"] == [0.0, 3.3]


# POST SCRIPT
def post(tmp_path, *arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "benches/comp_low_post.py"), *arguments], capture_output=True,
                          text=True, env=dict(os.environ, **(environment or {})), cwd=ROOT)


def test_post_prints_the_figures(tmp_path):
    path = tmp_path / "waves.txt"
    waves = cycle(ONE_PULSE)
    names = ["time", "ramp", "vl", "s", "dis", "clk", "chgb"]
    rows = [" ".join(names)] + [" ".join(f"{waves[name][index]:.6e}" for name in names) for index in range(len(waves.time))]
    path.write_text("\n".join(rows) + "\n")
    result = post(tmp_path, "cycle", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert result.returncode == 0, result.stderr
    assert "s_pulses = 1" in result.stdout and "set_done = 1" in result.stdout


def test_post_without_its_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/comp_low_post.py"), "cycle"], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode == 1
    assert result.stdout == ""


def test_post_without_waves_fails(tmp_path):
    result = post(tmp_path, "cycle", environment={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert result.returncode == 1 and "missing" in result.stderr


def test_post_with_an_unknown_case_fails(tmp_path):
    assert post(tmp_path, "other").returncode == 2

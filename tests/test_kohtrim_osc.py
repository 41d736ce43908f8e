import os
import subprocess
import sys
from dataclasses import dataclass, replace

import pytest

from conftest import ROOT
from kohtrim import osc
from kohtrim.oscillator import MeasureError
from kohtrim.raw import RawError

VDD, VH, VL = 3.3, 1.72, 0.57
SPAN = 1.242
LIMITS = ROOT / "signoff/pwm800k.limits.toml"
RELEASE_NS = 200
STOP_NS = 3400
CHARGE_UA, DISCHARGE_UA = 50.0, 80.0


@dataclass(frozen=True)
class Cycle:
    charge_ns: int = 1150
    peak: float = 1.74
    step: float = 0.0
    discharge_ns: int = 100
    trough: float = 0.55


NOMINAL = Cycle()


# SYNTHETIC RUNS
def corners(cycles, start=0.55):
    """(ns, value) corners of RAMP and DIS: RAMP held at start until the release, then one cycle after
    another, the last repeated. DIS crosses VDD/2 at each peak and trough, before a step."""
    ramp, dis = [(0, start), (RELEASE_NS, start)], [(0, 0.0)]
    moment, index = RELEASE_NS, 0
    while moment <= STOP_NS:
        cycle = cycles[min(index, len(cycles) - 1)]
        peak_at = moment + cycle.charge_ns
        ramp.append((peak_at, cycle.peak))
        if cycle.step:
            ramp.append((peak_at + 1, cycle.peak + cycle.step))
        moment = peak_at + cycle.discharge_ns
        ramp.append((moment, cycle.trough))
        dis += [(peak_at - 1, 0.0), (peak_at + 1, VDD), (moment - 1, VDD), (moment + 1, 0.0)]
        index += 1
    return ramp, dis


def sample(points, times):
    values, index = [], 0
    for moment in times:
        while index + 1 < len(points) and points[index + 1][0] <= moment:
            index += 1
        (before, low), (after, high) = points[index], points[min(index + 1, len(points) - 1)]
        values.append(low if after == before else low + (high - low) * (moment - before) / (after - before))
    return values


def columns(cycles, stop_ns=STOP_NS):
    times = list(range(stop_ns + 1))
    ramp, dis = (sample(points, times) for points in corners(cycles))
    rst = sample([(0, VDD), (RELEASE_NS - 1, VDD), (RELEASE_NS + 1, 0.0)], times)
    clk = [0.0 if moment < RELEASE_NS else VDD - value for moment, value in zip(times, dis)]
    supply = [-(CHARGE_UA + (DISCHARGE_UA - CHARGE_UA) * value / VDD) * 1e-6 for value in dis]
    levels = {"v(vdd)": VDD, "v(vh)": VH, "v(vl)": VL}
    return {"time": [moment * 1e-9 for moment in times], "v(ramp)": ramp, "v(clk)": clk, "v(xosc.dis)": dis,
            "i(vdd)": supply, **{name: [level] * len(times) for name, level in levels.items()}, "v(rst)": rst}


def write_raw(path, vectors):
    names = list(vectors)
    count = len(vectors["time"])
    lines = ["Title: osc case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def folder_of(tmp_path, cycles=(NOMINAL,), stop_ns=STOP_NS, meas_us=1.25, drop=None):
    vectors = columns(list(cycles), stop_ns)
    if drop:
        del vectors[drop]
    write_raw(tmp_path / osc.RAW, vectors)
    (tmp_path / osc.MEASURED).write_text(f"period_meas_us = {meas_us}\n")
    return tmp_path


def figures_of(tmp_path, *cycles, stop_ns=STOP_NS):
    return osc.figures(osc.read_run(folder_of(tmp_path, cycles or (NOMINAL,), stop_ns)), SPAN)


# PERIOD FROM THE CROSSINGS
def test_period_of_a_known_triangle(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["period_us"] == pytest.approx(1.25, rel=1e-4)
    assert figures["period_intervals"] == 2
    assert figures["period_settle_pct"] == pytest.approx(0, abs=1e-6)


def test_longer_first_interval_is_reported(tmp_path):
    figures = figures_of(tmp_path, replace(NOMINAL, discharge_ns=150), NOMINAL)
    assert figures["period_first_us"] == pytest.approx(1.30, rel=1e-4)
    assert figures["period_last_us"] == pytest.approx(1.25, rel=1e-4)
    assert figures["period_settle_pct"] == pytest.approx(4.0, rel=1e-3)
    assert figures["period_us"] == pytest.approx(1.25, rel=1e-4)


def test_shorter_first_interval_is_reported_and_left_out(tmp_path):
    figures = figures_of(tmp_path, replace(NOMINAL, discharge_ns=60), NOMINAL)
    assert figures["period_first_us"] == pytest.approx(1.21, rel=1e-4)
    assert figures["period_settle_pct"] == pytest.approx(-3.2, rel=1e-3)
    assert figures["period_us"] == pytest.approx(1.25, rel=1e-4)


def test_single_cycle_takes_its_charge_from_the_last_peak(tmp_path):
    slow = replace(NOMINAL, charge_ns=1400)
    figures = figures_of(tmp_path, slow)
    assert figures["period_intervals"] == 1
    assert figures["period_us"] == pytest.approx(1.5, rel=1e-4)
    assert figures["charge_us"] == pytest.approx(1.4, rel=1e-4)


@pytest.mark.parametrize("stop_ns, count", [(1900, 1), (700, 0)])
def test_fewer_than_two_rising_crossings_fail(tmp_path, stop_ns, count):
    with pytest.raises(MeasureError, match=f"upward {count} times after release"):
        figures_of(tmp_path, stop_ns=stop_ns)


# FIGURES AGAINST HAND VALUES
def test_supply_and_segment_times_by_hand(tmp_path):
    figures = figures_of(tmp_path)
    assert figures["supply_ua"] == pytest.approx((CHARGE_UA * 1150 + DISCHARGE_UA * 100) / 1250, rel=1e-4)
    assert figures["charge_us"] == pytest.approx(1.15, rel=1e-4)
    assert figures["discharge_us"] == pytest.approx(0.10, rel=1e-4)
    assert figures["first_cycle_us"] == pytest.approx(1.25, rel=1e-4)


def test_step_is_the_rise_after_dis(tmp_path):
    figures = figures_of(tmp_path, replace(NOMINAL, step=0.012))
    assert figures["step_mv"] == pytest.approx(12, rel=1e-4)
    assert figures["ramp_peak_v"] == pytest.approx(1.752, rel=1e-6)


def test_no_step_is_zero(tmp_path):
    assert figures_of(tmp_path)["step_mv"] == pytest.approx(0, abs=1e-9)


# WORST OVER THE CYCLES
@pytest.mark.parametrize("field, first, second, figure, expected", [
    ("peak", 1.74, 1.76, "ramp_peak_v", 1.76),
    ("peak", 1.76, 1.74, "ramp_peak_v", 1.76),
    ("trough", 0.55, 0.52, "ramp_trough_v", 0.52),
    ("trough", 0.52, 0.55, "ramp_trough_v", 0.52),
    ("discharge_ns", 100, 120, "discharge_us", 0.12),
    ("discharge_ns", 120, 100, "discharge_us", 0.12),
    ("step", 0.005, 0.02, "step_mv", 20),
    ("step", 0.02, 0.005, "step_mv", 20),
])
def test_worst_of_two_cycles_in_either_order(tmp_path, field, first, second, figure, expected):
    figures = figures_of(tmp_path, replace(NOMINAL, **{field: first}), replace(NOMINAL, **{field: second}))
    assert figures[figure] == pytest.approx(expected, rel=1e-4)


def test_peak_to_peak_is_greatest_peak_less_least_trough(tmp_path):
    figures = figures_of(tmp_path, replace(NOMINAL, peak=1.76), replace(NOMINAL, trough=0.52))
    assert figures["ramp_pp_v"] == pytest.approx(1.76 - 0.52, rel=1e-6)


# FIRST CYCLE AT THE RAMP LIMITS
@pytest.mark.parametrize("field, value, first_cycle_us", [
    ("peak", VH - 0.001, 2.5),
    ("peak", VH + 0.001, 1.25),
    ("peak", VL + SPAN + 0.001, 2.5),
    ("peak", VL + SPAN - 0.001, 1.25),
    ("trough", VH - SPAN - 0.001, 2.5),
    ("trough", VH - SPAN + 0.001, 1.25),
    ("trough", VL + 0.001, 2.5),
    ("trough", VL - 0.001, 1.25),
])
def test_first_cycle_skips_a_discharge_past_a_limit(tmp_path, field, value, first_cycle_us):
    figures = figures_of(tmp_path, replace(NOMINAL, **{field: value}), NOMINAL)
    assert figures["first_cycle_us"] == pytest.approx(first_cycle_us, rel=1e-4)


def test_no_discharge_inside_the_limits_fails(tmp_path):
    with pytest.raises(MeasureError, match="no discharge"):
        figures_of(tmp_path, replace(NOMINAL, trough=VL + 0.01))


# INPUTS THAT MUST FAIL
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(RawError, match="missing"):
        osc.read_run(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    path = folder_of(tmp_path) / osc.RAW
    text = path.read_text()
    path.write_text(text.replace("\t3.300000000000000e+00\n", "\t3.3000x0e+00\n", 1))
    with pytest.raises(RawError, match="not a number"):
        osc.read_run(tmp_path)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"no vector v\(xosc.dis\)"):
        osc.read_run(folder_of(tmp_path, drop="v(xosc.dis)"))


def test_missing_meas_period_fails(tmp_path):
    (folder_of(tmp_path) / osc.MEASURED).unlink()
    with pytest.raises(MeasureError, match="missing"):
        osc.measured_period(tmp_path)


def test_garbled_meas_period_fails(tmp_path):
    (folder_of(tmp_path) / osc.MEASURED).write_text("period_meas_us\n")
    with pytest.raises(MeasureError, match="name = number"):
        osc.measured_period(tmp_path)


def test_limits_without_the_ramp_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(MeasureError, match="0 rows"):
        osc.ramp_span(path)


def test_ramp_span_is_the_row_of_the_limits():
    assert osc.ramp_span(LIMITS) == SPAN


# PERIOD AGAINST THE .MEAS PERIOD
@pytest.mark.parametrize("ratio, agrees", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_periods_agree_within_one_percent_of_the_meas_period(ratio, agrees):
    if agrees:
        assert osc.agreement(1.25 * ratio, 1.25) == pytest.approx((ratio - 1) * 100)
    else:
        with pytest.raises(MeasureError, match="differ"):
            osc.agreement(1.25 * ratio, 1.25)


# COMMAND
def test_command_prints_every_figure_and_draws(tmp_path, capsys):
    assert osc.main([str(folder_of(tmp_path)), "--limits", str(LIMITS)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names[:2] == ["period_us", "period_meas_us"]
    assert {"ramp_pp_v", "discharge_us", "supply_ua", "step_mv", "first_cycle_us"} <= set(names)
    assert "period_error_pct" not in names
    assert (tmp_path / osc.PICTURE).stat().st_size > 10000


def test_command_fails_when_the_periods_disagree(tmp_path, capsys):
    assert osc.main([str(folder_of(tmp_path, meas_us=1.3)), "--limits", str(LIMITS)]) == 1
    printed = capsys.readouterr()
    assert printed.out == "" and "differ" in printed.err


def test_command_reads_the_folder_that_signoff_gives(tmp_path):
    folder_of(tmp_path)
    result = subprocess.run([sys.executable, "-m", "kohtrim.osc", "--limits", str(LIMITS)], capture_output=True,
                            text=True, cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "ramp_pp_v = 1.19" in result.stdout


def test_command_without_a_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "kohtrim.osc", "--limits", str(LIMITS)], capture_output=True,
                            text=True, cwd=ROOT, env=environment)
    assert result.returncode == 2 and result.stdout == ""

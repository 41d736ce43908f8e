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
    chgb = [VDD - value for value in clk]
    levels = {"v(vdd)": VDD, "v(vh)": VH, "v(vl)": VL}
    return {"time": [moment * 1e-9 for moment in times], "v(ramp)": ramp, "v(clk)": clk, "v(xosc.dis)": dis,
            "v(xosc.chgb)": chgb, "i(vdd)": supply, **{name: [level] * len(times) for name, level in levels.items()},
            "v(rst)": rst}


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


# RUNS HELD BY RST
HELD_UA = 45.0
LEVEL = VL - 0.05


@dataclass(frozen=True)
class Segment:
    """RAMP runs linearly to ramp over ns; the logic levels and the supply hold for the whole segment."""
    ns: int
    ramp: float
    dis: float = 0.0
    chgb: float = VDD
    clk: float = 0.0
    rst: float = 0.0
    supply_ua: float = HELD_UA


def charge(ns, to):
    return Segment(ns, to, chgb=0.0, clk=VDD, supply_ua=CHARGE_UA)


def discharge(ns, to):
    return Segment(ns, to, dis=VDD, supply_ua=DISCHARGE_UA)


def cycle(charge_ns=1150, discharge_ns=100, peak=1.74, trough=0.55):
    return [charge(charge_ns, peak), discharge(discharge_ns, trough)]


def hold(settle_ns=40, level=LEVEL, ns=2000, supply_ua=HELD_UA, inside=()):
    """RST high: RAMP falls to level with DIS high, then both switch drives stay off; inside holds
    segments of the held part, with their own logic levels."""
    settle = Segment(settle_ns, level, dis=VDD, rst=VDD, supply_ua=DISCHARGE_UA)
    spent = sum(segment.ns for segment in inside)
    held = Segment(ns - settle_ns - spent, level, rst=VDD, supply_ua=supply_ua)
    return [settle, *[replace(segment, rst=VDD) for segment in inside], held]


def held_run(tmp_path, *parts, meas_us=1.25):
    """A run from 200 ns of RST at 0.55 V through the parts, each a segment or a list of them."""
    segments = [Segment(RELEASE_NS, 0.55, rst=VDD)]
    for part in parts:
        segments += part if isinstance(part, list) else [part]
    names = ("ramp", "dis", "chgb", "clk", "rst", "supply_ua")
    points = {name: [(0, getattr(segments[0], name) if name != "ramp" else 0.55)] for name in names}
    moment = 0
    for before, segment in zip([None, *segments], segments):
        for name in names[1:]:
            if before is not None and getattr(before, name) != getattr(segment, name):
                points[name] += [(moment - 1, getattr(before, name)), (moment + 1, getattr(segment, name))]
        moment += segment.ns
        points["ramp"].append((moment, segment.ramp))
    for name in names[1:]:
        points[name].append((moment, getattr(segments[-1], name)))
    times = list(range(moment + 1))
    values = {name: sample(corners, times) for name, corners in points.items()}
    vectors = {"time": [value * 1e-9 for value in times], "v(ramp)": values["ramp"], "v(clk)": values["clk"],
               "v(xosc.dis)": values["dis"], "v(xosc.chgb)": values["chgb"],
               "i(vdd)": [-value * 1e-6 for value in values["supply_ua"]],
               **{name: [level] * len(times) for name, level in (("v(vdd)", VDD), ("v(vh)", VH), ("v(vl)", VL))},
               "v(rst)": values["rst"]}
    write_raw(tmp_path / osc.RAW, vectors)
    (tmp_path / osc.MEASURED).write_text(f"period_meas_us = {meas_us}\n")
    return osc.read_run(tmp_path)


def bench_like(tmp_path, first=None, second=None, after_first=(), after_second=()):
    """The shape of the osc bench: a hold 450 ns into the first charge, three cycles, a hold 35 ns into
    the fourth discharge, then two cycles."""
    first, second = first or hold(), second or hold()
    return held_run(tmp_path, charge(450, 1.0), first, *(after_first or [cycle()] * 3), charge(1150, 1.74),
                    discharge(35, 1.3), second, *(after_second or [cycle()] * 2), charge(700, 1.3))


def test_hold_figures_by_hand(tmp_path):
    figures = osc.figures(bench_like(tmp_path, hold(settle_ns=40), hold(settle_ns=30, level=VL - 0.045)), SPAN)
    assert figures["rst_holds"] == 2
    assert figures["rst_settle_us"] == pytest.approx(0.040, abs=1e-6)
    assert figures["rst_edges"] == 0
    assert figures["rst_switches_off"] == 1
    assert figures["rst_below_vl_least_mv"] == pytest.approx(45, rel=1e-6)
    assert figures["rst_below_vl_most_mv"] == pytest.approx(50, rel=1e-6)
    assert figures["rst_supply_ua"] == pytest.approx(HELD_UA, rel=1e-6)
    assert figures["first_cycle_us"] == pytest.approx(1.25, rel=1e-4)
    assert figures["period_us"] == pytest.approx(1.25, rel=1e-4)
    assert figures["period_intervals"] == 3


@pytest.mark.parametrize("field, first, second, figure, expected", [
    ("settle_ns", 40, 60, "rst_settle_us", 0.060),
    ("settle_ns", 60, 40, "rst_settle_us", 0.060),
    ("supply_ua", 45.0, 48.0, "rst_supply_ua", 48.0),
    ("supply_ua", 48.0, 45.0, "rst_supply_ua", 48.0),
    ("level", VL - 0.04, VL - 0.06, "rst_below_vl_least_mv", 40),
    ("level", VL - 0.06, VL - 0.04, "rst_below_vl_least_mv", 40),
    ("level", VL - 0.04, VL - 0.06, "rst_below_vl_most_mv", 60),
    ("level", VL - 0.06, VL - 0.04, "rst_below_vl_most_mv", 60),
])
def test_worst_of_two_holds_in_either_order(tmp_path, field, first, second, figure, expected):
    figures = osc.figures(bench_like(tmp_path, hold(**{field: first}), hold(**{field: second})), SPAN)
    assert figures[figure] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("slow_after", ["first", "second"])
def test_first_cycle_is_the_longest_after_any_hold(tmp_path, slow_after):
    slow = [cycle(charge_ns=1300)] + [cycle()] * 2
    parts = {"after_first": slow} if slow_after == "first" else {"after_second": slow[:2]}
    assert osc.figures(bench_like(tmp_path, **parts), SPAN)["first_cycle_us"] == pytest.approx(1.40, rel=1e-4)


def test_held_level_above_vl_is_a_negative_margin(tmp_path):
    figures = osc.figures(bench_like(tmp_path, second=hold(level=VL + 0.002)), SPAN)
    assert figures["rst_below_vl_least_mv"] == pytest.approx(-2, rel=1e-6)


def test_dis_pulse_under_rst_is_two_edges(tmp_path):
    pulse = [Segment(300, LEVEL), Segment(20, LEVEL, dis=VDD)]
    figures = osc.figures(bench_like(tmp_path, hold(inside=pulse)), SPAN)
    assert figures["rst_edges"] == 2
    assert figures["rst_switches_off"] == 0


@pytest.mark.parametrize("chgb, switches_off", [(0.9 * VDD - 0.01, 0), (0.9 * VDD + 0.01, 1)])
def test_chgb_dip_past_a_tenth_of_vdd_turns_the_switch_on(tmp_path, chgb, switches_off):
    dip = [Segment(300, LEVEL), Segment(20, LEVEL, chgb=chgb)]
    figures = osc.figures(bench_like(tmp_path, second=hold(inside=dip)), SPAN)
    assert figures["rst_edges"] == 0
    assert figures["rst_switches_off"] == switches_off


@pytest.mark.parametrize("dis, switches_off", [(0.1 * VDD + 0.01, 0), (0.1 * VDD - 0.01, 1)])
def test_dis_rise_past_a_tenth_of_vdd_turns_the_switch_on(tmp_path, dis, switches_off):
    bump = [Segment(300, LEVEL), Segment(20, LEVEL, dis=dis)]
    assert osc.figures(bench_like(tmp_path, hold(inside=bump)), SPAN)["rst_switches_off"] == switches_off


@pytest.mark.parametrize("more_after", ["first", "second"])
def test_cycle_figures_come_from_the_window_with_most_cycles(tmp_path, more_after):
    long, short = [cycle(discharge_ns=120)] * 3, [cycle(discharge_ns=100)] * 2
    parts = {"after_first": long, "after_second": short} if more_after == "first" else \
        {"after_first": [cycle(discharge_ns=100)] * 2, "after_second": [cycle(discharge_ns=120)] * 4}
    assert osc.figures(bench_like(tmp_path, **parts), SPAN)["discharge_us"] == pytest.approx(0.12, rel=1e-4)


def test_equal_windows_take_the_earlier(tmp_path):
    parts = {"after_first": [cycle(discharge_ns=120)] * 3, "after_second": [cycle(discharge_ns=100)] * 3}
    assert osc.figures(bench_like(tmp_path, **parts), SPAN)["discharge_us"] == pytest.approx(0.12, rel=1e-4)


def test_run_without_holds_prints_no_hold_figures(tmp_path):
    figures = figures_of(tmp_path)
    assert not [name for name in figures if name.startswith("rst_")]


def test_hold_where_dis_never_falls_fails(tmp_path):
    stuck = [Segment(40, 1.0, dis=VDD, rst=VDD, supply_ua=DISCHARGE_UA),
             Segment(1960, 1.0, dis=VDD, rst=VDD, supply_ua=DISCHARGE_UA)]
    with pytest.raises(MeasureError, match="DIS does not fall"):
        osc.figures(bench_like(tmp_path, second=stuck), SPAN)


def test_hold_that_ends_as_dis_falls_fails(tmp_path):
    with pytest.raises(MeasureError, match="no held state"):
        osc.figures(bench_like(tmp_path, second=hold(settle_ns=1985)), SPAN)


def test_hold_still_on_at_the_end_fails(tmp_path):
    run = held_run(tmp_path, *[cycle()] * 3, hold())
    with pytest.raises(MeasureError, match="still high at the end"):
        osc.figures(run, SPAN)


def test_run_that_starts_released_fails(tmp_path):
    folder_of(tmp_path)
    path = tmp_path / osc.RAW
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    start = lines.index("Values:") + 1
    lines[start + count - 1] = "\t0.000000000000000e+00"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="RST starts low"):
        osc.read_run(tmp_path)


def test_missing_chgb_vector_fails(tmp_path):
    with pytest.raises(MeasureError, match=r"no vector v\(xosc.chgb\)"):
        osc.read_run(folder_of(tmp_path, drop="v(xosc.chgb)"))


def test_command_prints_the_hold_figures(tmp_path, capsys):
    bench_like(tmp_path)
    assert osc.main([str(tmp_path), "--limits", str(LIMITS)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert {"rst_settle_us", "rst_edges", "rst_switches_off", "rst_below_vl_least_mv", "rst_below_vl_most_mv",
            "rst_supply_ua"} <= set(names)

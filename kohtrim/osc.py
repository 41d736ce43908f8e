"""Figures of the osc bench from the raw waveform of one run."""
import argparse
import os
import sys
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .oscillator import MeasureError, average, charge_times, check_vectors, crossings, cycles, extreme, value_at
from .raw import RawError, read_raw

RAW = "osc.raw"
MEASURED = "osc_meas.txt"
PICTURE = "osc.png"
RAMP_ROW = "osc.ramp_pp_v"
AGREEMENT_PCT = 1.0
STEP_WINDOW_S = 5e-9  # after DIS crosses VDD/2 upward
HELD_AFTER_S = 20e-9  # from DIS falling under RST to the held state
RELEASE_EDGE_S = 2e-9  # before RST falls through VDD/2: the held state ends, the 1 ns edge starts
OFF_FRACTION = 0.1  # of VDD: a switch drive this far from its off level is turning on
VECTORS = {"ramp": "v(ramp)", "clk": "v(clk)", "dis": "v(xosc.dis)", "chgb": "v(xosc.chgb)", "supply": "i(vdd)",
           "vdd": "v(vdd)", "vh": "v(vh)", "vl": "v(vl)", "rst": "v(rst)"}


@dataclass
class Transient:
    """One run. RST is high from the start to the first release; each later rise starts a hold, which
    ends at the next fall."""
    time: list
    ramp: list
    clk: list
    dis: list
    chgb: list
    supply: list
    rst: list
    vdd: float
    vh: float
    vl: float
    name: str = "osc"

    @property
    def middle(self):
        return (self.vh + self.vl) / 2

    @property
    def release(self):
        return self.releases[0]

    @cached_property
    def releases(self):
        return crossings(self.time, self.rst, self.vdd / 2, False)

    @cached_property
    def holds(self):
        """(RST rising, RST falling) of each hold; a hold still on at the end of the run fails."""
        found = []
        for rise in crossings(self.time, self.rst, self.vdd / 2, True):
            falls = [moment for moment in self.releases if moment > rise]
            if not falls:
                raise MeasureError(f"RST rises at {rise * 1e6:.4f} us and is still high at the end of the run")
            found.append((rise, falls[0]))
        return found

    def window(self, release):
        """From a release to the next rise of RST, or to the end of the run."""
        later = [rise for rise, _ in self.holds if rise > release]
        return release, later[0] if later else self.time[-1]


# READING A RUN
def transient(path, names):
    """Time and the vectors of the one transient plot in path, by the keys of names (key: vector)."""
    plots = [vectors for name, vectors in read_raw(path) if name.lower().startswith("transient")]
    if len(plots) != 1:
        raise MeasureError(f"{path} holds {len(plots)} transient plots, not one")
    vectors = plots[0]
    missing = [name for name in ("time", *names.values()) if name not in vectors]
    if missing:
        raise MeasureError(f"{path} has no vector {', '.join(missing)}")
    values = {key: vectors[name] for key, name in names.items()}
    check_vectors(vectors["time"], *values.values())
    return vectors["time"], values


def read_run(folder):
    """The transient that the deck wrote into folder; the levels and the release are read from the run itself."""
    path = Path(folder) / RAW
    time, values = transient(path, VECTORS)
    vdd = values["vdd"][0]
    if values["rst"][0] < vdd / 2:
        raise MeasureError(f"{path}: RST starts low; the run must start held")
    if not crossings(time, values["rst"], vdd / 2, False):
        raise MeasureError(f"{path}: RST never falls through {vdd / 2:.3f} V")
    return Transient(time, values["ramp"], values["clk"], values["dis"], values["chgb"], values["supply"],
                     values["rst"], vdd, values["vh"][0], values["vl"][0], Path(folder).name)


def measured_period(folder):
    """The .meas period of the same run, in us, as the deck wrote it."""
    path = Path(folder) / MEASURED
    if not path.is_file():
        raise MeasureError(f"the .meas period file {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            if not equals:
                raise ValueError(line)
            found[name.strip()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line 'name = number': {line!r}") from None
    if "period_meas_us" not in found:
        raise MeasureError(f"{path} holds no period_meas_us")
    return found["period_meas_us"]


def ramp_span(path):
    """Upper bound of the ramp peak-to-peak row in a limits file."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"limits {path}: {error}") from None
    bounds = [row["max"] for row in rows if row.get("figure") == RAMP_ROW and "max" in row]
    if len(bounds) != 1:
        raise MeasureError(f"{path} holds {len(bounds)} rows with a maximum on {RAMP_ROW}, not one")
    return float(bounds[0])


# MEASUREMENTS
def ramp_limits(vh, vl, span):
    """Peak and trough windows, (least, greatest) each, of a cycle whose ramp can meet the span."""
    return (vh, vl + span), (vh - span, vl)


def figures(run, span):
    """Every figure of the run by name, in the order printed. The cycle figures come from the window after
    a release that holds the most rising crossings, the earliest of equals; the ramp extremes, the segment
    times and the step are the worst of its cycles, and each hold figure is the worst of the holds.

    The period is the last whole interval between rising crossings: the first one after the release runs
    about 0.1% long at tt and ff_bcs in ten-cycle runs, where every later one agrees with cycles 5 to 10.
    """
    found = cycles_after(run, busiest_release(run))
    periods = found.periods
    windows = peak_windows(found)
    peaks = [extreme(run.time, run.ramp, up, down, max) for up, down in windows]
    peak = max(value for _, value in peaks)
    trough = min(value for _, value in found.troughs)
    values = {
        "period_us": periods[-1] * 1e6,
        "period_first_us": periods[0] * 1e6,
        "period_last_us": periods[-1] * 1e6,
        "period_settle_pct": (periods[0] / periods[-1] - 1) * 100,
        "period_intervals": len(periods),
        "ramp_peak_v": peak,
        "ramp_trough_v": trough,
        "ramp_pp_v": peak - trough,
        "charge_us": max(charge_times(found.troughs, peaks[1:])) * 1e6,
        "discharge_us": max(found.discharges) * 1e6,
        "supply_ua": -average(run.time, run.supply, found.rising[0], found.rising[-1]) * 1e6,
        "step_mv": step(run, windows) * 1e3,
        "first_cycle_us": first_cycle(run, span) * 1e6,
    }
    holds = run.holds
    if holds:
        values.update(hold_figures(run, holds))
    return values


def cycles_after(run, release):
    return cycles(run.time, run.ramp, run.middle, *run.window(release))


def busiest_release(run):
    def count(release):
        begin, end = run.window(release)
        return sum(1 for moment in crossings(run.time, run.ramp, run.middle, True) if begin < moment < end)
    return max(run.releases, key=lambda release: (count(release), -release))


def first_cycle(run, span):
    """Longest time from a release to the end of its first cycle inside the ramp limits, over the release of
    every hold; a run without holds takes its first release."""
    releases = [fall for _, fall in run.holds] or run.releases[:1]
    return max(first_cycle_end(run, cycles_after(run, release), span) - release for release in releases)


def hold_figures(run, holds):
    """Under each hold RAMP must fall to VL, DIS must then fall and both switch drives stay off to the
    release. The held state runs from HELD_AFTER_S after DIS falls to RELEASE_EDGE_S before the release."""
    half, off = run.vdd / 2, OFF_FRACTION * run.vdd
    settles, edges, switches_off, highest, lowest, supplies = [], 0, True, [], [], []
    for rise, fall in holds:
        ends = [moment for moment in crossings(run.time, run.dis, half, False) if rise < moment < fall]
        if not ends:
            raise MeasureError(f"DIS does not fall in the hold from {rise * 1e6:.4f} us; RAMP never reaches VL")
        settle = ends[0]
        held, last = settle + HELD_AFTER_S, fall - RELEASE_EDGE_S
        if held >= last:
            raise MeasureError(f"the hold from {rise * 1e6:.4f} us leaves no held state after DIS falls")
        settles.append(settle - rise)
        edges += sum(1 for vector in (run.dis, run.chgb) for upward in (True, False)
                     for moment in crossings(run.time, vector, half, upward) if settle < moment < fall)
        dis_high = extreme(run.time, run.dis, held, last, max)[1]
        chgb_low = extreme(run.time, run.chgb, held, last, min)[1]
        switches_off = switches_off and dis_high <= off and chgb_low >= run.vdd - off
        highest.append(extreme(run.time, run.ramp, held, last, max)[1])
        lowest.append(extreme(run.time, run.ramp, held, last, min)[1])
        supplies.append(-average(run.time, run.supply, held, last))
    return {
        "rst_holds": len(holds),
        "rst_settle_us": max(settles) * 1e6,
        "rst_edges": edges,
        "rst_switches_off": int(switches_off),
        "rst_below_vl_least_mv": (run.vl - max(highest)) * 1e3,
        "rst_below_vl_most_mv": (run.vl - min(lowest)) * 1e3,
        "rst_supply_ua": max(supplies) * 1e6,
    }


def peak_windows(found):
    """(upward, downward) crossings around each peak. A run at a slow corner holds a single whole cycle, and
    the peak after its last upward crossing ends the only charge, so that peak counts wherever RAMP falls
    back through the middle before the run ends."""
    windows = []
    for up in found.rising:
        down = [moment for moment in found.falling if moment > up]
        if down:
            windows.append((up, down[0]))
    return windows


def step(run, windows):
    """Largest rise of RAMP from DIS crossing VDD/2 upward to the highest RAMP in the next STEP_WINDOW_S."""
    rises = crossings(run.time, run.dis, run.vdd / 2, True)
    steps = []
    for up, down in windows:
        inside = [moment for moment in rises if up <= moment <= down]
        if not inside:
            raise MeasureError(f"DIS does not rise between {up * 1e6:.4f} and {down * 1e6:.4f} us")
        for moment in inside:
            if moment + STEP_WINDOW_S > run.time[-1]:
                raise MeasureError(f"the run ends within {STEP_WINDOW_S * 1e9:g} ns of DIS rising")
            before = value_at(run.time, run.ramp, moment)
            _, highest = extreme(run.time, run.ramp, moment, moment + STEP_WINDOW_S, max)
            steps.append(max(highest, before) - before)
    return max(steps)


def first_cycle_end(run, found, span):
    """End of the first discharge after the release whose peak and trough lie inside the ramp limits."""
    (peak_low, peak_high), (trough_low, trough_high) = ramp_limits(run.vh, run.vl, span)
    for (_, peak), (moment, trough) in zip(found.peaks, found.troughs):
        if peak_low <= peak <= peak_high and trough_low <= trough <= trough_high:
            return moment
    raise MeasureError(f"no discharge after the release runs from {peak_low:.3f} to {peak_high:.3f} V "
                       f"down to {trough_low:.3f} to {trough_high:.3f} V")


def agreement(period_us, meas_us):
    """Crossing period against the .meas period, in %; beyond AGREEMENT_PCT one of them is wrong."""
    if meas_us <= 0:
        raise MeasureError(f"the .meas period is {meas_us:g} us")
    difference = (period_us / meas_us - 1) * 100
    if abs(difference) > AGREEMENT_PCT:
        raise MeasureError(f"the crossing period {period_us:.5f} us and the .meas period {meas_us:.5f} us "
                           f"differ by {difference:.2f}%, more than {AGREEMENT_PCT:g}%")
    return difference


# PICTURE
def draw(run, path):
    """RAMP with VH, VL and the rising crossings of the middle level, CLK and DIS against time, the
    first release marked and the holds shaded."""
    figure = Figure(figsize=(10, 7))
    FigureCanvasAgg(figure)
    axes = figure.subplots(3, 1, sharex=True)
    micro = [moment * 1e6 for moment in run.time]
    for axis, values, label in zip(axes, (run.ramp, run.clk, run.dis), ("RAMP (V)", "CLK (V)", "DIS (V)")):
        axis.plot(micro, values, linewidth=0.8)
        axis.axvline(run.release * 1e6, color="grey", linestyle=":", linewidth=0.8)
        for rise, fall in run.holds:
            axis.axvspan(rise * 1e6, fall * 1e6, color="grey", alpha=0.15, linewidth=0)
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    for level, name in ((run.vh, "VH"), (run.vl, "VL")):
        axes[0].axhline(level, color="grey", linestyle="--", linewidth=0.8)
        axes[0].annotate(name, (micro[-1], level), textcoords="offset points", xytext=(4, -3), fontsize=8)
    rising = [moment * 1e6 for moment in crossings(run.time, run.ramp, run.middle, True) if moment > run.release]
    axes[0].plot(rising, [run.middle] * len(rising), "x", color="tab:red", label="rising crossings")
    axes[0].legend(loc="upper left", fontsize=8)
    axes[0].set_title(f"osc bench, {run.name}: RST released at "
                      f"{', '.join(f'{moment * 1e6:.2f}' for moment in run.releases)} us, holds shaded")
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# COMMAND
def parse_run(parser, argv):
    """Options of a post command, with the run folder from $SIGNOFF_DIR where none is given."""
    parser.add_argument("folder", type=Path, nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if options.folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("give the run folder or set SIGNOFF_DIR")
        options.folder = Path(os.environ["SIGNOFF_DIR"])
    return options


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kohtrim.osc",
                                     description="figures of an osc bench run from its raw waveform")
    parser.add_argument("--limits", type=Path, required=True, help="limits file with the ramp peak-to-peak row")
    return parse_run(parser, argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        span = ramp_span(options.limits)
        run = read_run(options.folder)
        values = figures(run, span)
        meas_us = measured_period(options.folder)
        agreement(values["period_us"], meas_us)
        draw(run, options.folder / PICTURE)
    except (MeasureError, RawError) as error:
        print(f"kohtrim.osc: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
        if name == "period_us":
            print(f"period_meas_us = {meas_us:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

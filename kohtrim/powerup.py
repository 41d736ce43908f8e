"""Figures of the powerup bench from the raw waveform of one run."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from .osc import first_cycle_end, parse_run, ramp_span, transient
from .oscillator import MeasureError, crossings, cycles
from .raw import RawError

RAW = "powerup.raw"
HELD_RAW = "zero_start.raw"
SETTLED_PCT = 2.0
START_PCT = 1.0  # of the operating-point FB: the run must start from 0 V
FULL_FRACTION = 0.999  # of the last VDD: the supply is up
VECTORS = {"ramp": "v(ramp)", "clk": "v(clk)", "fb": "v(fb)", "fb_op": "fb_op", "vdd": "v(vdd)",
           "vh": "v(vh)", "vl": "v(vl)"}


@dataclass
class PowerUp:
    time: list
    ramp: list
    clk: list
    fb: list
    fb_op: float
    vdd: list
    vh: float
    vl: float

    @property
    def supply_up(self):
        """First moment at which VDD reaches its last value."""
        full = FULL_FRACTION * self.vdd[-1]
        return next(moment for moment, value in zip(self.time, self.vdd) if value >= full)


def read_vectors(path, names):
    """The named vectors of the one transient plot in path, with FB starting at 0 V and a positive
    operating-point FB."""
    time, values = transient(path, names)
    fb_op = values["fb_op"][0]
    if not fb_op > 0 or any(value != fb_op for value in values["fb_op"]):
        raise MeasureError(f"{path}: the operating-point FB must be one positive value, not {fb_op:g}")
    if abs(values["fb"][0]) > START_PCT / 100 * fb_op:
        raise MeasureError(f"{path}: the run starts at FB {values['fb'][0]:g} V, not from zero reference current")
    return time, values


def read_run(folder):
    path = Path(folder) / RAW
    time, values = read_vectors(path, VECTORS)
    if abs(values["vdd"][0]) > START_PCT / 100 * values["vdd"][-1]:
        raise MeasureError(f"{path}: the run starts at VDD {values['vdd'][0]:g} V, not from 0 V on every node")
    return PowerUp(time, values["ramp"], values["clk"], values["fb"], values["fb_op"][0], values["vdd"],
                   values["vh"][-1], values["vl"][-1])


# MEASUREMENTS
def reference(time, fb, fb_op):
    """FB against its operating point at the end of the run, in %, and the moment from which it stays
    within SETTLED_PCT, or the reason there is none."""
    errors = [abs(value / fb_op - 1) * 100 for value in fb]
    found, missing = {"reference_error_pct": errors[-1]}, {}
    outside = [index for index, error in enumerate(errors) if error >= SETTLED_PCT]
    if errors[-1] >= SETTLED_PCT:
        missing["reference_us"] = f"FB ends {errors[-1]:.2f}% from its operating point"
    else:
        found["reference_us"] = time[outside[-1] + 1 if outside else 0] * 1e6
    return found, missing


def held_figures(folder):
    """The reference of the zero_start bench, released from a held state with no current in it."""
    time, values = read_vectors(Path(folder) / HELD_RAW, {"fb": "v(fb)", "fb_op": "fb_op"})
    return reference(time, values["fb"], values["fb_op"][0])


def figures(run, span):
    """Figures by name, each from the start of the ramp, and the reasons for those that the run does not give."""
    found, missing = reference(run.time, run.fb, run.fb_op)
    up = run.supply_up
    half = run.vdd[-1] / 2
    edges = sorted(moment for rising in (True, False) for moment in crossings(run.time, run.clk, half, rising)
                   if moment > up)
    if len(edges) < 2:
        missing["clk_us"] = f"CLK crosses {half:.2f} V {len(edges)} times after VDD is up"
    else:
        found["clk_us"] = edges[1] * 1e6

    try:
        swing = cycles(run.time, run.ramp, (run.vh + run.vl) / 2, up)
        found["cycle_us"] = first_cycle_end(run, swing, span) * 1e6
    except MeasureError as error:
        missing["cycle_us"] = str(error)
    return found, missing


# COMMAND
def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kohtrim.powerup",
                                     description="figures of a powerup bench run from its raw waveform")
    parser.add_argument("--limits", type=Path, help="limits file with the ramp peak-to-peak row")
    parser.add_argument("--held", action="store_true",
                        help="a zero_start run: the reference released from a held zero-current state")
    options = parse_run(parser, argv)
    if not options.held and options.limits is None:
        parser.error("a powerup run needs --limits")
    return options


def main(argv=None):
    """Prints every figure that the run gives; a figure it cannot give is named on stderr, and its row then
    has no value and fails."""
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        if options.held:
            found, missing = held_figures(options.folder)
        else:
            found, missing = figures(read_run(options.folder), ramp_span(options.limits))
    except (MeasureError, RawError) as error:
        print(f"kohtrim.powerup: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    for name, reason in missing.items():
        print(f"kohtrim.powerup: no {name}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

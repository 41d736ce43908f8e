from dataclasses import dataclass

from .spice import Run, SimulationError

RELEASE_NS = 300
STEP_NS = 0.5
SETTLED_CYCLES = 3
# The release leaves RAMP under VL, so the first upward crossing of the middle comes about half a
# period after it; the first cycle and the settled ones then need four periods and that half.
SPAN_PERIODS = SETTLED_CYCLES + 1.6


class MeasureError(ValueError):
    pass


def stop_us(longest_us):
    """Length of a transient whose period is at most longest_us: the release, the first cycle and the settled ones."""
    if not longest_us > 0:
        raise MeasureError(f"a transient needs a positive period, not {longest_us!r} us")
    return RELEASE_NS * 1e-3 + SPAN_PERIODS * longest_us


def deck(config, corner_lines, netlists, top, probes, longest_us, vdd=None, title="oscillator at schematic level"):
    """A transient of the whole oscillator: RST holds RAMP 20 mV under VL, then releases it for the first
    cycle and the settled ones at a period of up to longest_us.

    probes maps a branch name to the device current vectors whose sum is that branch.
    """
    vdd = config.vdd if vdd is None else vdd
    probes = " ".join(vector for vectors in probes.values() for vector in vectors)
    return "\n".join([
        title,
        *corner_lines,
        *[f".include {path}" for path in netlists],
        f"VDD VDD 0 {vdd:g}",
        f"VVH VH 0 {config.vh:g}",
        f"VVL VL 0 {config.vl:g}",
        f"VRST RST 0 pwl(0 {vdd:g} {RELEASE_NS}n {vdd:g} {RELEASE_NS + 1}n 0)",
        f"XOSC VDD 0 VH VL RST RAMP CLK {top}",
        f"CRAMP RAMP 0 {config.ramp_load_ff:g}f",
        # The schematic has no routing, so CWIRE stands in for the RAMP wiring that extraction of the top
        # gives, which the tiles are sized to leave room for.
        f"CWIRE RAMP 0 {config.wiring_load_ff:g}f",
        f"CCLK CLK 0 {config.clk_load_ff:g}f",
        # RAMP floats under RST with both switches off, and at ss_wcs the operating point then failed to
        # converge and left RAMP near 0 V; a switch holds it 20 mV under VL until RST falls.
        f".model hold sw vt={vdd / 2:g} vh=0.1 ron=1k roff=1e12",
        f"VHOLD HOLD 0 {config.vl - 0.02:g}",
        "SHOLD RAMP HOLD RST 0 hold",
        # With the default tolerances about one run in five stalled (timestep too small) where the latch
        # switches; Gear steps with reltol 1e-4 ran 24 perturbed runs out of 24.
        ".options method=gear reltol=1e-4",
        ".control",
        f"save v(ramp) v(clk) i(vdd) {probes}",
        f"tran {STEP_NS:g}n {stop_us(longest_us):.4g}u 0 {STEP_NS:g}n",
        f"write out.raw v(ramp) v(clk) i(vdd) {probes}",
        ".endc",
        ".end",
    ]) + "\n"


def run(config, key, corner_lines, netlists, top, probes, longest_us, vdd=None):
    return Run(key, deck(config, corner_lines, netlists, top, probes, longest_us, vdd))


@dataclass
class Waveform:
    time: list
    ramp: list
    supply: list
    currents: dict


def crossings(time, values, level, rising):
    """Times where the waveform crosses the level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            weight = (level - before) / (after - before)
            found.append(time[index - 1] + weight * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index - 1] <= moment <= time[index]:
            span = time[index] - time[index - 1]
            weight = (moment - time[index - 1]) / span if span else 0.0
            return values[index - 1] + weight * (values[index] - values[index - 1])
    raise MeasureError(f"{moment:.4e} s is outside the waveform")


def average(time, values, start, stop):
    """Time average by the trapezoid rule over [start, stop]."""
    if stop <= start:
        raise MeasureError("an average needs a window of positive length")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the averaging window runs past the waveform")
    total = 0.0
    for index in range(1, len(time)):
        begin, end = time[index - 1], time[index]
        low, high = max(begin, start), min(end, stop)
        if high <= low:
            continue
        slope = (values[index] - values[index - 1]) / (end - begin)
        first = values[index - 1] + slope * (low - begin)
        last = values[index - 1] + slope * (high - begin)
        total += (first + last) / 2 * (high - low)
    return total / (stop - start)


@dataclass
class Figures:
    period_us: float
    charge_us: float
    discharge_us: float
    supply_ua: float
    peak_v: float
    trough_v: float
    i1_ua: float
    i2_ua: float
    branches_ua: dict
    cycles: int
    first_us: float

    @property
    def amplifier_ua(self):
        return self.branches_ua["amplifier"]


def check_vectors(time, *vectors):
    if len(time) < 3 or any(len(values) != len(time) for values in vectors):
        raise MeasureError("the waveform is empty or its vectors differ in length")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("the time vector does not rise")


@dataclass
class Cycles:
    """Crossings of the middle level after the release, and the peak and trough of each whole cycle as
    (moment, value); a cycle runs from one upward crossing to the next."""
    rising: list
    falling: list
    peaks: list
    troughs: list

    @property
    def periods(self):
        return [later - earlier for earlier, later in zip(self.rising, self.rising[1:])]

    @property
    def discharges(self):
        return [trough[0] - peak[0] for peak, trough in zip(self.peaks, self.troughs)]

    @property
    def charges(self):
        return charge_times(self.troughs, self.peaks[1:])


def charge_times(troughs, peaks):
    """Each trough to the peak after it; a run of a single cycle has none, and fails."""
    charges = [peak[0] - trough[0] for trough, peak in zip(troughs, peaks)]
    if not charges:
        raise MeasureError("no trough is followed by a peak; the run is too short for a charge time")
    return charges


def cycles(time, ramp, middle, settle_s, end_s=None):
    """Whole cycles between settle_s and end_s (the end of the waveform by default)."""
    end_s = time[-1] if end_s is None else end_s
    rising = [moment for moment in crossings(time, ramp, middle, True) if settle_s < moment < end_s]
    falling = [moment for moment in crossings(time, ramp, middle, False) if settle_s < moment < end_s]
    if len(rising) < 2:
        raise MeasureError(f"RAMP crosses {middle:.3f} V upward {len(rising)} times after release; no whole cycle")
    peaks, troughs = [], []
    for start, stop in zip(rising, rising[1:]):
        down = [moment for moment in falling if start < moment < stop]
        if len(down) != 1:
            raise MeasureError(f"{len(down)} downward crossings between two upward ones")
        peaks.append(extreme(time, ramp, start, down[0], max))
        troughs.append(extreme(time, ramp, down[0], stop, min))
    return Cycles(rising, falling, peaks, troughs)


def measure(waveform, vh, vl, settle_s=RELEASE_NS * 1e-9):
    """Period, charge and discharge times, supply and ramp currents over the cycles after the first."""
    time, ramp = waveform.time, waveform.ramp
    check_vectors(time, ramp, waveform.supply)
    found = cycles(time, ramp, (vh + vl) / 2, settle_s)
    if len(found.periods) < SETTLED_CYCLES + 1:
        raise MeasureError(f"RAMP gives {len(found.periods)} whole cycles after the release; the first and "
                           f"{SETTLED_CYCLES} settled ones are needed, so the transient is too short for this period")
    rising, falling = found.rising[1:], found.falling
    peaks, troughs = found.peaks[1:], found.troughs[1:]
    periods, charges, discharges = found.periods[1:], found.charges[1:], found.discharges[1:]

    supply = -average(time, waveform.supply, rising[0], rising[-1])
    for name in ("i1", "i2"):
        if len(waveform.currents.get(name, ())) != 1:
            raise MeasureError(f"the waveform needs one {name} current")
    i1 = abs(value_at(time, waveform.currents["i1"][0], rising[-1]))
    i2 = abs(value_at(time, waveform.currents["i2"][0], falling[-1]))
    # The bias branches are steady: each is read where the last cycle crosses the middle upward.
    branches = {name: sum(abs(value_at(time, values, rising[-1])) for values in vectors) * 1e6
                for name, vectors in waveform.currents.items() if name not in ("i1", "i2")}
    return Figures(
        period_us=sum(periods) / len(periods) * 1e6,
        charge_us=sum(charges) / len(charges) * 1e6,
        discharge_us=sum(discharges) / len(discharges) * 1e6,
        supply_ua=supply * 1e6,
        peak_v=sum(value for _, value in peaks) / len(peaks),
        trough_v=sum(value for _, value in troughs) / len(troughs),
        i1_ua=i1 * 1e6, i2_ua=i2 * 1e6, branches_ua=branches, cycles=len(periods),
        first_us=found.periods[0] * 1e6,
    )


def extreme(time, values, start, stop, pick):
    window = [(moment, value) for moment, value in zip(time, values) if start <= moment <= stop]
    if not window:
        raise MeasureError("an empty window between two crossings")
    return pick(window, key=lambda point: point[1])


def waveform(result, probes):
    # ngspice writes a device current [ids] as i(@...[ids]).
    def current(name):
        return result.vectors[name] if name in result.vectors else result.vector(f"i({name})")
    try:
        return Waveform(result.vector("time"), result.vector("v(ramp)"), result.vector("i(vdd)"),
                        {key: [current(name) for name in names] for key, names in probes.items()})
    except SimulationError as error:
        raise MeasureError(str(error)) from None

"""Edge and level measurements on waveforms that a bench writes with wrdata."""
import math
from pathlib import Path


class WaveError(ValueError):
    pass


def plain(name):
    """A column name as the measurements use it: v(RAMP) is ramp."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class Waves:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""

    def __init__(self, columns, name="waves"):
        self.name = name
        if "time" not in columns:
            raise WaveError(f"{name}: no time column")
        self.columns = columns
        self.time = columns["time"]
        if len(self.time) < 2 or any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise WaveError(f"{name}: time does not rise through two or more points")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise WaveError(f"waveform file {path} is missing")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if not lines:
            raise WaveError(f"{path}: empty")
        names = [plain(name) for name in lines[0]]
        if len(set(names)) != len(names):
            raise WaveError(f"{path}: a column name repeats")
        columns = {name: [] for name in names}
        for number, fields in enumerate(lines[1:], 2):
            if len(fields) != len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a row of numbers") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveError(f"{path}:{number}: a value is not finite")
            for name, value in zip(names, values):
                columns[name].append(value)
        return cls(columns, path.name)

    def __getitem__(self, name):
        key = plain(name)
        if key not in self.columns:
            raise WaveError(f"{self.name}: no column {name}")
        return self.columns[key]

    def window(self, start, stop):
        if not self.time[0] <= start < stop <= self.time[-1]:
            raise WaveError(f"{self.name}: window {start:g} to {stop:g} s lies outside {self.time[0]:g} to {self.time[-1]:g} s")
        return [index for index, moment in enumerate(self.time) if start <= moment <= stop]

    def at(self, name, moment):
        values = self[name]
        if not self.time[0] <= moment <= self.time[-1]:
            raise WaveError(f"{self.name}: {moment:g} s lies outside the run")
        for index in range(1, len(self.time)):
            if self.time[index] >= moment:
                earlier, later = self.time[index - 1], self.time[index]
                weight = (moment - earlier) / (later - earlier)
                return values[index - 1] + weight * (values[index] - values[index - 1])
        return values[-1]

    def crossings(self, name, level, edge, start=None, stop=None):
        """Times where the signal crosses the level upward (edge "rise") or downward ("fall")."""
        if edge not in ("rise", "fall"):
            raise WaveError(f"edge must be rise or fall, not {edge!r}")
        values = self[name]
        start = self.time[0] if start is None else start
        stop = self.time[-1] if stop is None else stop
        indices = self.window(start, stop)
        found = []
        for first, second in zip(indices, indices[1:]):
            low, high = values[first], values[second]
            upward = low < level <= high
            downward = low > level >= high
            if (edge == "rise" and upward) or (edge == "fall" and downward):
                weight = (level - low) / (high - low)
                found.append(self.time[first] + weight * (self.time[second] - self.time[first]))
        return found

    def first(self, name, level, edge, start=None, stop=None):
        found = self.crossings(name, level, edge, start, stop)
        if not found:
            raise WaveError(f"{self.name}: {name} never crosses {level:g} ({edge})")
        return found[0]

    def peak(self, name, start, stop):
        """Greatest sample of the signal in the window, its ends read in between samples."""
        values = self[name]
        inside = [values[index] for index in self.window(start, stop)]
        return max(inside + [self.at(name, start), self.at(name, stop)])


# COMP_LOW BENCHES
def comp_low_cycle(waves, vdd):
    """Figures of one discharge with the loop closed through rs_latch.

    s_glitch_v: the highest S from DIS rising (boost tail on) until RAMP falls through VL.
    s_pulses: S pulses from DIS rising to the end of the run; one VL crossing must give one.
    set_done: 1 when CLK is high and DIS low 5 ns after the S pulse has ended, else 0.
    """
    half = vdd / 2
    start = waves.first("dis", half, "rise")
    crossing = waves.first("ramp", waves.at("vl", start), "fall", start)
    rises = waves.crossings("s", half, "rise", start, waves.time[-1])
    falls = waves.crossings("s", half, "fall", start, waves.time[-1])
    figures = {"s_glitch_v": waves.peak("s", start, crossing), "s_pulses": len(rises)}
    done = 0
    if rises and falls and falls[-1] > rises[-1] and falls[-1] + 5e-9 <= waves.time[-1]:
        after = falls[-1] + 5e-9
        done = int(waves.at("clk", after) > 0.9 * vdd and waves.at("dis", after) < 0.1 * vdd)
    figures["set_done"] = done
    return figures


def comp_low_reset(waves, vdd, release):
    """Figures of the RST case: DIS edges while RST is high, and the charge that its release starts.

    dis_edges counts DIS crossings of VDD/2 either way from the start until RST falls; release_ok is 1
    when, 50 ns after RST falls, CHGB is low, CLK high and DIS low, else 0.
    """
    half = vdd / 2
    end = waves.first("rst", half, "fall")
    if abs(end - release) > 5e-9:
        raise WaveError(f"{waves.name}: RST falls at {end:g} s, not at {release:g} s")
    edges = len(waves.crossings("dis", half, "rise", waves.time[0], end)) + \
        len(waves.crossings("dis", half, "fall", waves.time[0], end))
    after = end + 50e-9
    if after > waves.time[-1]:
        raise WaveError(f"{waves.name}: the run ends before 50 ns after RST falls")
    ok = waves.at("chgb", after) < 0.1 * vdd and waves.at("clk", after) > 0.9 * vdd and waves.at("dis", after) < 0.1 * vdd
    return {"dis_edges": edges, "release_ok": int(ok)}

import csv
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from .spice import Run, SimulationError

COLUMNS = ("l_um", "vgs", "vds", "id_a_um", "gm_id", "gds_id")


class TableError(ValueError):
    pass


def sweep_deck(kit, model, corner_lines, width_um, length_um, vdd, vgs_step, vds_step):
    """A nested DC sweep of one device: Vgs over the supply for each Vds, source and bulk at 0 V."""
    sign = -1 if model == kit.pmos else 1
    return "\n".join([
        f"gm/ID sweep {model} l={length_um}u",
        *corner_lines,
        f"XM1 D G 0 0 {model} w={width_um:g}u l={length_um:g}u ng=1",
        "VG G 0 0",
        "VD D 0 0",
        ".control",
        f"dc VG 0 {sign * vdd:g} {sign * vgs_step:g} VD {sign * vds_step:g} {sign * vdd:g} {sign * vds_step:g}",
        "write out.raw v(g) v(d) i(vd)",
        ".endc",
        ".end",
    ]) + "\n"


def sweep_runs(kit, corner_lines, process, settings, vdd):
    runs = []
    for model in (kit.nmos, kit.pmos):
        for length in settings["lengths_um"]:
            length = max(length, kit.least_length_um[model])
            deck = sweep_deck(kit, model, corner_lines, settings["width_um"], length, vdd,
                              settings["vgs_step"], settings["vds_step"])
            runs.append(Run(f"{model}_{process}_l{length:g}", deck))
    return runs


def rows_from_sweep(result, width_um, length_um, sign):
    """Table rows of one sweep: current density, gm/ID from the Vgs slope, and gds/ID from the Vds slope."""
    vgs = [sign * value for value in result.vector("v(g)")]
    vds = [sign * value for value in result.vector("v(d)")]
    current = [sign * -value for value in result.vector("i(vd)")]
    if not (len(vgs) == len(vds) == len(current)):
        raise SimulationError(f"run {result.key}: vectors of unequal length")
    grid = {}
    for gate, drain, drain_current in zip(vgs, vds, current):
        grid.setdefault(round(drain, 6), []).append((round(gate, 6), drain_current))
    drains = sorted(grid)
    if len(drains) < 3 or any(len(grid[drain]) != len(grid[drains[0]]) for drain in drains):
        raise SimulationError(f"run {result.key}: the sweep is not a full grid")
    rows = []
    for column, drain in enumerate(drains):
        points = sorted(grid[drain])
        for index, (gate, drain_current) in enumerate(points):
            if drain_current <= 0:
                continue
            # Central differences inside the sweep, one-sided at its two ends.
            low, high = points[max(index - 1, 0)], points[min(index + 1, len(points) - 1)]
            gm = (high[1] - low[1]) / (high[0] - low[0])
            neighbours = [drains[max(column - 1, 0)], drains[min(column + 1, len(drains) - 1)]]
            currents = [dict(grid[value])[gate] for value in neighbours]
            gds = (currents[1] - currents[0]) / (neighbours[1] - neighbours[0])
            rows.append((length_um, gate, drain, drain_current / width_um, gm / drain_current, gds / drain_current))
    return rows


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:.4f}", f"{row[2]:.4f}"] + [f"{value:.6e}" for value in row[3:]])


@dataclass
class Curve:
    """One Vds column at one length: values against Vgs, Vgs ascending."""
    vgs: list
    density: list
    gm_id: list
    gds_id: list


class Table:
    def __init__(self, rows, name="table"):
        self.name = name
        curves = {}
        for length, gate, drain, density, gm_id, gds_id in rows:
            curves.setdefault((length, drain), []).append((gate, density, gm_id, gds_id))
        if not curves:
            raise TableError(f"{name} holds no rows")
        self.curves = {}
        for key, points in curves.items():
            points.sort()
            self.curves[key] = Curve(*map(list, zip(*points)))
        self.lengths = sorted({key[0] for key in self.curves})
        self.drains = {length: sorted(drain for (each, drain) in self.curves if each == length) for length in self.lengths}

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"gm/ID table {path} is missing")
        rows = []
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            if tuple(next(reader, ())) != COLUMNS:
                raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
            for number, row in enumerate(reader, 2):
                try:
                    values = tuple(float(value) for value in row)
                except ValueError:
                    raise TableError(f"{path}:{number}: not a row of numbers: {row}") from None
                if len(values) != len(COLUMNS):
                    raise TableError(f"{path}:{number}: {len(values)} values, not {len(COLUMNS)}")
                rows.append(values)
        return cls(rows, path.name)

    def bracket(self, length, vds):
        if length not in self.drains:
            raise TableError(f"{self.name} has no length {length:g} um (it has {self.lengths})")
        drains = self.drains[length]
        if not drains[0] <= vds <= drains[-1]:
            raise TableError(f"{self.name}: Vds {vds:.3f} V is outside {drains[0]:g} to {drains[-1]:g} V")
        index = min(max(bisect_left(drains, vds), 1), len(drains) - 1)
        low, high = drains[index - 1], drains[index]
        return low, high, (vds - low) / (high - low)

    def along_vds(self, length, vds, pick):
        low, high, weight = self.bracket(length, vds)
        return pick(self.curves[(length, low)]) * (1 - weight) + pick(self.curves[(length, high)]) * weight

    def at(self, length, vgs, vds):
        """(ID/W in A/um, gm/ID, gds/ID) at a bias, linear between grid points."""
        def pick_from(curve):
            if not curve.vgs[0] <= vgs <= curve.vgs[-1]:
                raise TableError(f"{self.name}: Vgs {vgs:.3f} V is outside the sweep")
            index = min(max(bisect_left(curve.vgs, vgs), 1), len(curve.vgs) - 1)
            weight = (vgs - curve.vgs[index - 1]) / (curve.vgs[index] - curve.vgs[index - 1])
            return [series[index - 1] * (1 - weight) + series[index] * weight
                    for series in (curve.density, curve.gm_id, curve.gds_id)]
        return tuple(self.along_vds(length, vds, lambda curve, n=n: pick_from(curve)[n]) for n in range(3))

    def vgs_at_gm_id(self, length, gm_id, vds):
        """Vgs where gm/ID falls to the value given, above the weak-inversion plateau."""
        def vgs_of(curve):
            peak = max(range(len(curve.gm_id)), key=curve.gm_id.__getitem__)
            for index in range(peak, len(curve.gm_id) - 1):
                high, low = curve.gm_id[index], curve.gm_id[index + 1]
                if high >= gm_id >= low:
                    weight = (high - gm_id) / (high - low) if high != low else 0.0
                    return curve.vgs[index] + weight * (curve.vgs[index + 1] - curve.vgs[index])
            raise TableError(f"{self.name}: gm/ID {gm_id:g} is not reached at l={length:g} um")
        return self.along_vds(length, vds, vgs_of)

    def vgs_at_density(self, length, density, vds):
        """Vgs that gives the current density (A/um) asked for."""
        def vgs_of(curve):
            for index in range(len(curve.density) - 1):
                low, high = curve.density[index], curve.density[index + 1]
                if low <= density <= high and high > low:
                    weight = (density - low) / (high - low)
                    return curve.vgs[index] + weight * (curve.vgs[index + 1] - curve.vgs[index])
            raise TableError(f"{self.name}: {density:.3e} A/um is out of the sweep at l={length:g} um")
        return self.along_vds(length, vds, vgs_of)

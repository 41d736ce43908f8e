import copy

import numpy
from scipy.optimize import least_squares

from .equations import DesignError, snap

# VARIABLES
# Each settled size is one field of one group.
VARIABLES = (
    ("vi_ref.resistor", "l"),
    ("ramp_core.sink", "w"),
    ("vi_ref.tail_resistor", "l"),
)
STEP = 0.02
MAX_EVALUATIONS = 12


def bounds(config, start, figures):
    """Bounds of each variable from the budgets and the figures at the start point.

    The reference current falls as its resistor grows and may lie within the branch margin of its
    budget either way; the amplifier current falls as its resistor grows and may not pass its
    budget; the sink stays within half and twice its first width.
    """
    margin = 1 + config.budget["branch_margin_pct"] / 100
    reference = figures.branches_ua["reference"]
    reference_budget = config.supply_budget["vi_ref_resistor"]
    amplifier = figures.branches_ua["amplifier"]
    amplifier_budget = config.supply_budget["vi_ref_amplifier"]
    resistor = (start[0] * reference / (margin * reference_budget), start[0] * reference * margin / reference_budget)
    sink = (start[1] * 0.5, start[1] * 2.0)
    tail = (start[2] * amplifier / amplifier_budget, start[2] * 4.0)
    low, high = zip(resistor, sink, tail)
    return numpy.array(low), numpy.array(high)


def apply(sizes, point):
    settled = copy.deepcopy(sizes)
    for (key, field), value in zip(VARIABLES, point):
        cell, group = key.split(".")
        settled[cell][group][field] = snap(value)
    return settled


def start_point(sizes):
    point = []
    for key, field in VARIABLES:
        cell, group = key.split(".")
        point.append(sizes[cell][group][field])
    return numpy.array(point, dtype=float)


class Settle:
    """Least squares on the period, the charge and discharge times and the amplifier current at tt.

    evaluate(list of sizes) simulates each in one batch and returns the oscillator figures.
    """

    def __init__(self, config, sizes, evaluate):
        self.config, self.sizes, self.evaluate = config, sizes, evaluate
        self.cache = {}
        self.history = []

    def key(self, point):
        return tuple(snap(value) for value in point)

    def residuals_of(self, figures):
        config = self.config
        return numpy.array([
            figures.period_us / config.period_us - 1,
            figures.charge_us / config.charge_us - 1,
            figures.discharge_us / config.discharge_us - 1,
            figures.amplifier_ua / config.amplifier_ua - 1,
        ])

    def points(self, points):
        fresh = [point for point in points if self.key(point) not in self.cache]
        unique = list({self.key(point): point for point in fresh}.values())
        if unique:
            figures = self.evaluate([apply(self.sizes, point) for point in unique])
            for point, result in zip(unique, figures):
                self.cache[self.key(point)] = result
                self.history.append((self.key(point), result))
        return [self.cache[self.key(point)] for point in points]

    def residuals(self, point):
        return self.residuals_of(self.points([point])[0])

    def jacobian(self, point):
        steps = [max(abs(value) * STEP, 0.05) for value in point]
        shifted = []
        for index, step in enumerate(steps):
            moved = numpy.array(point, dtype=float)
            moved[index] += step
            shifted.append(moved)
        base, *others = self.points([point] + shifted)
        base = self.residuals_of(base)
        columns = [(self.residuals_of(figures) - base) / step for figures, step in zip(others, steps)]
        return numpy.array(columns).T

    def run(self):
        start = start_point(self.sizes)
        low, high = bounds(self.config, start, self.points([start])[0])
        start = numpy.clip(start, low, high)
        result = least_squares(self.residuals, start, jac=self.jacobian, bounds=(low, high), x_scale=start,
                               xtol=1e-4, ftol=1e-6, max_nfev=MAX_EVALUATIONS, method="trf")
        if not numpy.all(numpy.isfinite(result.x)):
            raise DesignError("the settle ended on a point that is not finite")
        point = self.key(result.x)
        figures = self.points([numpy.array(point)])[0]
        return apply(self.sizes, point), figures, result

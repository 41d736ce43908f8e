import copy
from dataclasses import dataclass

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
SINK_RANGE = 2.0
TAIL_RANGE = 4.0
AT_BOUND = 0.005


@dataclass(frozen=True)
class Bound:
    low: float
    high: float
    below: str          # what stops the variable at its low end, with the key that sets it
    above: str


def bounds(config, op, start, figures):
    """Bounds of each variable from the step 1 currents, the budgets and the figures at the start point.

    The reference current falls as its resistor grows and may lie within the branch margin of its
    step 1 value either way; the amplifier current falls as its resistor grows and may not pass its
    budget; the sink and the tail resistor stay within a range of their step 4 sizes.
    """
    margin_pct = config.budget["branch_margin_pct"]
    margin = 1 + margin_pct / 100
    reference, wanted = figures.branches_ua["reference"], op.reference * 1e6
    amplifier = figures.branches_ua["amplifier"]
    amplifier_budget = config.supply_budget["vi_ref_amplifier"]
    step1 = f"the {wanted:.3f} uA of step 1 (budget.branch_margin_pct = {margin_pct:g})"
    units = f", a range that the tool sets; its {op.sink_units} units come from timing.charge_us and timing.discharge_us"
    return [
        Bound(start[0] * reference / (margin * wanted), start[0] * reference * margin / wanted,
              f"the reference current may lie at most {margin_pct:g}% above {step1}",
              f"the reference current may lie at most {margin_pct:g}% below {step1}"),
        Bound(start[1] / SINK_RANGE, start[1] * SINK_RANGE,
              f"the sink may be {SINK_RANGE:g} times narrower than its step 4 width{units}",
              f"the sink may be {SINK_RANGE:g} times wider than its step 4 width{units}"),
        Bound(start[2] * amplifier / amplifier_budget, start[2] * TAIL_RANGE,
              f"the amplifier current may not pass budget.supply_ua.vi_ref_amplifier ({amplifier_budget:g} uA)",
              f"the tail resistor may be {TAIL_RANGE:g} times its step 4 length, a range that the tool sets, "
              f"for the amplifier current reference.amplifier_ua ({config.amplifier_ua:g} uA)"),
    ]


def limits(found):
    return numpy.array([bound.low for bound in found]), numpy.array([bound.high for bound in found])


def stops(found, point):
    """What holds each variable that the search left at a bound.

    The trust-region search keeps its points strictly inside the bounds, so a variable within
    AT_BOUND of a bound counts as stopped there.
    """
    texts = []
    for (key, field), bound, value in zip(VARIABLES, found, point):
        if value <= bound.low * (1 + AT_BOUND):
            texts.append(f"{key}.{field} stopped at its lower bound {bound.low:.4g} um: {bound.below}")
        elif value >= bound.high * (1 - AT_BOUND):
            texts.append(f"{key}.{field} stopped at its upper bound {bound.high:.4g} um: {bound.above}")
    return texts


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

    def __init__(self, config, op, sizes, evaluate):
        self.config, self.op, self.sizes, self.evaluate = config, op, sizes, evaluate
        self.cache = {}
        self.history = []
        self.stops = []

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
        found = bounds(self.config, self.op, start, self.points([start])[0])
        low, high = limits(found)
        if numpy.any(low >= high):
            raise DesignError("the settle has no room: " + "; ".join(
                f"{key}.{field} must lie from {bound.low:.4g} to {bound.high:.4g} um, where {bound.below} and {bound.above}"
                for (key, field), bound in zip(VARIABLES, found) if bound.low >= bound.high))
        start = numpy.clip(start, low, high)
        result = least_squares(self.residuals, start, jac=self.jacobian, bounds=(low, high), x_scale=start,
                               xtol=1e-4, ftol=1e-6, max_nfev=MAX_EVALUATIONS, method="trf")
        if not numpy.all(numpy.isfinite(result.x)):
            raise DesignError("the settle ended on a point that is not finite")
        self.stops = stops(found, result.x)
        point = self.key(result.x)
        figures = self.points([numpy.array(point)])[0]
        return apply(self.sizes, point), figures, result

"""Comparator sizes from the offset budget.

One side of the pair reaches O2 through a copy of its load, the other through a copy and the second
mirror, and O2 flips where the two are equal.  So the offset is the pair's threshold spread plus the
ratio errors of the two load copies and the second mirror over the pair's gm/ID; the loads are never
compared with each other.
"""
import math
from dataclasses import dataclass

from . import equations
from .design import Group, mos_size
from .equations import DesignError

CELLS = ("comp_high", "comp_low")
SHARES = ("pair", "copy", "second")


@dataclass(frozen=True)
class Plan:
    """What the configuration asks of one comparator."""
    cell: str
    input_kind: str     # nmos for comp_high, pmos for comp_low
    bias: float         # A into the bias diode
    tail_units: int     # standing tail units, each a copy of the bias diode
    boost: float        # A of the switched boost tail, 0 where there is none
    boost_devices: int
    copy_units: int     # copies of each load onto the output node
    bias_length: float  # um
    bias_gm_id: float
    pair_gm_id: float
    load_gm_id: float
    second_gm_id: float

    @property
    def load_kind(self):
        return "pmos" if self.input_kind == "nmos" else "nmos"

    @property
    def sink_units(self):
        """Bias units that load the first output stage: comp_high's PMOS on O2 works against two."""
        return 2 if self.input_kind == "nmos" else 0

    @property
    def standing(self):
        return self.bias * self.tail_units

    @property
    def side(self):
        """Current of each side of the pair at balance with every tail on."""
        return (self.standing + self.boost) / 2


def groups(plan):
    """The biased groups of a comparator at balance with every tail on, for the tables of the tool."""
    found = [Group(plan.cell, "bias", plan.input_kind, "mirror", 1 + plan.tail_units + plan.sink_units, plan.bias),
             Group(plan.cell, "pair", plan.input_kind, "pair", 4, plan.side / 2),
             Group(plan.cell, "load", plan.load_kind, "load", 2 + 2 * plan.copy_units, plan.side),
             Group(plan.cell, "second", plan.input_kind, "mirror", 2, plan.copy_units * plan.side)]
    if plan.boost > 0:
        found.insert(1, Group(plan.cell, "boost", plan.input_kind, "mirror", plan.boost_devices, plan.boost / plan.boost_devices))
    return found


def resting_current(plan):
    """Supply of a comparator at rest: its bias diode and standing tail.  The side that carries the
    tail at rest is copied straight onto O2, whose other side is off, so no copy draws current."""
    return plan.bias + plan.standing


def crossing_charge(plan, capacitance, slope_current, scale=1.0):
    """Charge (C) that a comparator draws from the supply while RAMP crosses its threshold.

    Over about 1/(gm/ID) of input, both sides of the pair carry current, so the load copy on one side
    and the second mirror behind it carry up to copy_units times the tail each; RAMP moves through
    that range at slope_current / capacitance.  The tail is the standing one with the boost on top,
    both scaled with the bias.
    """
    if slope_current <= 0 or capacitance <= 0:
        raise DesignError(f"{plan.cell}: a crossing needs a positive RAMP current and capacitance")
    tail = (plan.standing + plan.boost) * scale
    return 2 * plan.copy_units * tail * capacitance / (slope_current * plan.pair_gm_id)


def plans(config):
    found = []
    for cell, input_kind, bias in (("comp_high", "nmos", config.comp_high_bias_ua), ("comp_low", "pmos", config.comp_low_bias_ua)):
        entry = config.comparators[cell]
        found.append(Plan(cell, input_kind, bias * 1e-6, entry["tail_units"], entry["boost_ua"] * 1e-6, entry["boost_devices"],
                          entry["copy_units"], entry["bias_length_um"], entry["bias_gm_id"], entry["pair_gm_id"], entry["load_gm_id"],
                          entry["second_gm_id"]))
    return found


# THE PELGROM RULE
def copy_area(sigma, gm_id, avt, abeta, copies):
    """Gate area of the input device of a mirror whose ratio error is sigma (a fraction).

    The output is `copies` devices of the input's size.  The ratio error of one stage is
    sqrt((gm/ID AVT)^2 + Abeta^2) sqrt(1/A + 1/(copies A)); avt in V um, abeta a fraction um.
    """
    if sigma <= 0 or copies < 1:
        raise DesignError("a mirror needs a positive ratio error and at least one copy")
    return ((gm_id * avt) ** 2 + abeta ** 2) * (1 + 1 / copies) / sigma ** 2


def pair_sigma(area, avt):
    """Offset sigma (V) of a pair whose sides have this gate area (um2) each."""
    return avt * math.sqrt(2 / area)


def mirror_areas(plan, rest, shares, mismatch, kit):
    """Least gate areas (um2) of a load unit and of a second-mirror device for the offset variance
    that the pair leaves, rest (V2), split between them by their shares."""
    if rest <= 0:
        raise DesignError(f"{plan.cell}: the pair alone uses the whole offset budget")
    if any(shares[name] <= 0 for name in SHARES) or abs(sum(shares[name] for name in SHARES) - 1) > 1e-9:
        raise DesignError(f"{plan.cell}: the offset shares must be positive and add up to 1")
    model_in = kit.nmos if plan.input_kind == "nmos" else kit.pmos
    model_load = kit.nmos if plan.load_kind == "nmos" else kit.pmos
    mirrors = shares["copy"] + shares["second"]
    # An offset dV at the input moves each side by gm/ID dV of its current, so a ratio error of
    # delta stands for delta / (gm/ID) of offset.  The two load copies take the copy share between them.
    copy = math.sqrt(rest * shares["copy"] / mirrors / 2) * plan.pair_gm_id
    second = math.sqrt(rest * shares["second"] / mirrors) * plan.pair_gm_id
    return {"load": copy_area(copy, plan.load_gm_id, mismatch[model_load]["avt_mv_um"] * 1e-3,
                              mismatch[model_load]["abeta_pct_um"] / 100, plan.copy_units),
            "second": copy_area(second, plan.second_gm_id, mismatch[model_in]["avt_mv_um"] * 1e-3,
                                mismatch[model_in]["abeta_pct_um"] / 100, 1)}


def mismatch_area(size):
    """Gate area (um2) of one device, all its fingers and stacked parts together."""
    return size["w"] * size["l"] * size.get("stack", 1)


def offset(plan, sizes, mismatch, kit):
    """Input-referred sigma (V) of the offset that the sizes give, by the same law, with the kit's
    length and width spread (dl, dw) of each device added as a current error.

    At 0.5 um the length spread also moves the threshold: operating points of 150 single PMOS devices
    of 7.42/0.5 um gave 2.97 mV against 2.34 mV by the area law, and of 11.13/1 um 1.41 mV against
    1.35 mV.  This sum leaves that out, so the matched devices are kept at matched_length_um or more.
    """
    model_in = kit.nmos if plan.input_kind == "nmos" else kit.pmos
    model_load = kit.nmos if plan.load_kind == "nmos" else kit.pmos
    group = lambda name: sizes[plan.cell][name]

    def ratio(model, gm_id, name, copies):
        coefficients = mismatch[model]
        size = group(name)
        per_area = (gm_id * coefficients["avt_mv_um"] * 1e-3) ** 2 + (coefficients["abeta_pct_um"] / 100) ** 2
        geometry = (coefficients.get("dl_um", 0) / (size["l"] * size.get("stack", 1))) ** 2 + \
            (coefficients.get("dw_um", 0) / size["w"]) ** 2
        return math.sqrt((per_area / mismatch_area(size) + geometry) * (1 + 1 / copies))

    # Two devices a side: the threshold spread of a side falls by sqrt(2), and its current spread
    # from dl and dw as well; the latter refers to the input through the pair's gm/ID.
    pair = group("pair")
    pair_vt = pair_sigma(2 * mismatch_area(pair), mismatch[model_in]["avt_mv_um"] * 1e-3)
    pair_geometry = math.sqrt((mismatch[model_in].get("dl_um", 0) / pair["l"]) ** 2 +
                              (mismatch[model_in].get("dw_um", 0) / pair["w"]) ** 2) / plan.pair_gm_id
    copy = ratio(model_load, plan.load_gm_id, "load", plan.copy_units)
    second = ratio(model_in, plan.second_gm_id, "second", 1)
    return math.sqrt(pair_vt ** 2 + pair_geometry ** 2 + (2 * copy ** 2 + second ** 2) / plan.pair_gm_id ** 2)


def shortest(table, gm_id, vds, current, area, least, narrowest=0.0):
    """(length, width) of the shortest table length at which the device at this gm/ID has the area
    and is at least the narrowest width wide."""
    for length in table.lengths:
        if length < least:
            continue
        vgs = table.vgs_at_gm_id(length, gm_id, vds)
        width = current / table.at(length, vgs, vds)[0]
        if width * length >= area and width >= narrowest:
            return length, width
    raise DesignError(f"no length of {table.name} reaches {area:.2f} um2 and {narrowest:g} um at gm/ID {gm_id:g}")


def size(plan, sigma, shares, tables, mismatch, kit, vds, matched_length, matched_width):
    """Sizes of the biased groups of one comparator; the logic keeps its drawn sizes.

    The pair is sized first, for its share of the variance; at its gm/ID it may carry more area
    than its share asks, and the variance that it leaves goes to the mirrors by their shares.
    """
    if sigma <= 0:
        raise DesignError(f"{plan.cell}: the offset target must be positive")
    model_in = kit.nmos if plan.input_kind == "nmos" else kit.pmos
    model_load = kit.nmos if plan.load_kind == "nmos" else kit.pmos
    avt_in = mismatch[model_in]["avt_mv_um"] * 1e-3
    pair_area = equations.pair_area(sigma * math.sqrt(shares["pair"]), avt_in)
    found = {}
    # Each side of the pair is two devices, interleaved in the layout.
    length, width = shortest(tables[model_in], plan.pair_gm_id, vds, plan.side / 2, pair_area / 2,
                             max(kit.least_length_um[model_in], matched_length), matched_width)
    found["pair"] = mos_size(width, length, note=f"gm/ID {plan.pair_gm_id:g}, {pair_area:.2f} um2 a side asked")
    drawn = 2 * mismatch_area(found["pair"].as_table("nmos"))
    need = mirror_areas(plan, sigma ** 2 - pair_sigma(drawn, avt_in) ** 2, shares, mismatch, kit)
    length, width = shortest(tables[model_load], plan.load_gm_id, vds, plan.side, need["load"],
                             max(kit.least_length_um[model_load], matched_length), matched_width)
    found["load"] = mos_size(width, length, note=f"gm/ID {plan.load_gm_id:g}, {need['load']:.2f} um2, {plan.copy_units} copies")
    length, width = shortest(tables[model_in], plan.second_gm_id, vds, plan.copy_units * plan.side, need["second"],
                             max(kit.least_length_um[model_in], matched_length), matched_width)
    found["second"] = mos_size(width, length, note=f"gm/ID {plan.second_gm_id:g}, {need['second']:.2f} um2")
    # The bias diode and the tail units only set currents, so they take the bias length and gm/ID of
    # the plan, of the input's type.
    table = tables[model_in]
    vgs = table.vgs_at_gm_id(plan.bias_length, plan.bias_gm_id, vds)
    bias_width = plan.bias / table.at(plan.bias_length, vgs, vds)[0]
    found["bias"] = mos_size(bias_width, plan.bias_length, note=f"gm/ID {plan.bias_gm_id:g} at {plan.bias * 1e6:g} uA")
    if plan.boost > 0:
        each = plan.boost / plan.boost_devices
        found["boost"] = mos_size(bias_width * each / plan.bias, plan.bias_length,
                                  note=f"{plan.boost_devices} devices of {each * 1e6:g} uA")
    return found

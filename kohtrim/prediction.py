from dataclasses import dataclass

from . import comparators, design
from .equations import DesignError

FIGURES = (
    ("i1_ua", "I1 (uA)"),
    ("i2_ua", "I2 (uA)"),
    ("charge_us", "rise time (us)"),
    ("discharge_us", "fall time (us)"),
    ("supply_ua", "supply (uA)"),
)


@dataclass
class Row:
    figure: str
    corner: str
    predicted: float
    measured: float

    @property
    def error_pct(self):
        if self.measured == 0:
            raise DesignError(f"{self.figure} at {self.corner} was measured as zero")
        return (self.predicted / self.measured - 1) * 100


def worst(rows):
    """The row whose prediction lies furthest from its measurement, the first of equals."""
    if not rows:
        raise DesignError("the prediction table is empty")
    return max(rows, key=lambda row: abs(row.error_pct))


def diode_vgs(table, length, per_width):
    """Vgs of a diode: Vds equals Vgs, found by two passes over the table."""
    vgs = table.vgs_at_density(length, per_width, 1.0)
    return table.vgs_at_density(length, per_width, max(vgs, min(table.drains[length])))


def predict(config, op, sizes, tables, passives):
    """I1, I2, rise and fall times and supply by hand from the sizes, the tables and the passive values.

    The amplifier is taken as ideal, mirrors copy by their width ratios with gds/ID from the tables
    for the drain voltages, and the ramp runs into the tiles, the RAMP loads and the wiring from one
    loop delay of I2 under VL to one loop delay of I1 over VH, with the delays of the budget.
    """
    kit = config.kit
    nmos, pmos = tables[kit.nmos], tables[kit.pmos]
    reference = config.vl / passives.resistances[0]

    ref = sizes["vi_ref"]["reference"]
    master = sizes[design.top_cell(config)]["master"]
    ref_vgs = diode_vgs(pmos, ref["l"], reference / (design.REFERENCE_UNITS * ref["w"]))
    unit = sizes["ramp_core"]["unit"]
    stack = unit["stack"]
    master_current = reference * master["w"] / ref["w"]
    im_vgs = diode_vgs(nmos, unit["l"], master_current / (design.MASTER_UNITS * unit["w"]) * stack)
    lambda_p = pmos.at(ref["l"], ref_vgs, ref_vgs)[2]
    master_current *= 1 + lambda_p * ((config.vdd - im_vgs) - ref_vgs)

    lambda_n = nmos.at(unit["l"], im_vgs, im_vgs)[2] / stack
    source = sizes["ramp_core"]["source"]
    leg = master_current * design.LEG_UNITS / design.MASTER_UNITS
    pd_vgs = diode_vgs(pmos, source["l"], leg / (design.PMOS_UNITS * source["w"]))
    leg *= 1 + lambda_n * ((config.vdd - pd_vgs) - im_vgs)
    middle = (config.vh + config.vl) / 2
    lambda_source = pmos.at(source["l"], pd_vgs, pd_vgs)[2]
    i1 = leg * (1 + lambda_source * ((config.vdd - middle) - pd_vgs))

    sink = sizes["ramp_core"]["sink"]
    i2 = master_current * op.sink_units * sink["w"] / (design.MASTER_UNITS * unit["w"])
    # The cascode holds the sink drains a cascode Vgs under VCAS.
    cascode = sizes["ramp_core"]["cascode"]
    drains = config.design["cascode_gate_v"] - nmos.vgs_at_density(cascode["l"], i2 / cascode["w"], config.design["design_vds"])
    i2 *= 1 + lambda_n * (drains - im_vgs)

    capacitance = config.tiles * passives.tile_farad + config.ramp_loads_ff * 1e-15
    # I1 and I2 each flow for one loop delay past their threshold, and trough to peak is that much wider.
    swing = op.swing + (i1 * config.budget["loop_delay_high_ns"] + i2 * config.budget["loop_delay_low_ns"]) * 1e-9 / capacitance
    rise = capacitance * swing / i1
    fall = capacitance * swing / i2
    period = rise + fall

    pair = sizes["vi_ref"]["pair"]
    tail_vgs = pmos.vgs_at_density(pair["l"], config.amplifier_ua * 0.5e-6 / pair["w"], 1.0)
    amplifier = (config.vdd - config.vl - tail_vgs) / passives.resistances[1]
    # The comparator biases are copies of the master current, so they follow it over the corners.
    scale = master_current / op.master
    plans = {plan.cell: plan for plan in comparators.plans(config)}
    resting = sum(comparators.resting_current(plan) for plan in plans.values()) * scale
    # The boost tail of comp_low flows from the VH crossing to the VL crossing, the fall time.
    boost = sum(plan.boost for plan in plans.values()) * scale * fall / period
    # Charge drawn once a cycle: comp_high crossing VH on I1, comp_low crossing VL on I2 with its
    # boost on, and the CLK load swung across the supply.
    switched = (comparators.crossing_charge(plans["comp_high"], capacitance, i1, scale) +
                comparators.crossing_charge(plans["comp_low"], capacitance, i2, scale) +
                config.clk_load_ff * 1e-15 * config.vdd)
    # I1 is steered into RAMP or its dump for the whole cycle, I2 comes from the level follower while RAMP charges.
    duty = rise / period
    # The level stack and the LV bias sink each carry one source unit.
    level = 2 * leg / design.PMOS_UNITS
    supply = reference + amplifier + master_current + leg + level + i1 + i2 * duty + resting + boost + switched / period
    return {"i1_ua": i1 * 1e6, "i2_ua": i2 * 1e6, "charge_us": rise * 1e6, "discharge_us": fall * 1e6,
            "supply_ua": supply * 1e6}


def rows(predicted, measured, corners):
    found = []
    for key, label in FIGURES:
        for corner in corners:
            found.append(Row(label, corner, predicted[corner][key], getattr(measured[corner], key)))
    return found


def markdown(rows_found, corners, command):
    header = ["figure"] + [f"{corner} predicted" for corner in corners] + [f"{corner} simulated" for corner in corners] + \
        [f"{corner} error %" for corner in corners]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    by_figure = {}
    for row in rows_found:
        by_figure.setdefault(row.figure, {})[row.corner] = row
    for figure, entries in by_figure.items():
        cells = [figure] + [f"{entries[corner].predicted:.3f}" for corner in corners] + \
            [f"{entries[corner].measured:.3f}" for corner in corners] + [f"{entries[corner].error_pct:+.1f}" for corner in corners]
        lines.append("| " + " | ".join(cells) + " |")
    far = worst(rows_found)
    return "\n".join(lines) + f"\n\nThe largest error is {far.error_pct:+.1f}% ({far.figure} at {far.corner}).\n"

import math
from dataclasses import dataclass

from . import equations
from .equations import DesignError
from .spice import Run

# RAMP_CORE UNITS
# The NMOS mirror is built of equal units: two carry I1 into the PMOS diode and four carry the
# master current, so the master is twice I1 and the I2 sink is I2 / I1 times two units.
LEG_UNITS = 2
MASTER_UNITS = 4
PMOS_UNITS = 2
REFERENCE_UNITS = 4
LONGEST_STACK = 4
FINGER_UM = 10.0
LEAST_WIDTH_UM = 0.3
BIAS_WIDTH_UM = 0.5


@dataclass
class OperatingPoint:
    capacitance: float
    swing: float
    i1: float
    i2: float
    unit: float
    master: float
    reference: float
    resistor: float
    amplifier: float
    sink_units: int
    fraction: float

    def rows(self):
        return [
            ("C", f"{self.capacitance * 1e12:.3f} pF"),
            ("VH - VL", f"{self.swing:.3f} V"),
            ("I1 = C (VH - VL) / t_charge", f"{self.i1 * 1e6:.3f} uA"),
            ("I2 = C (VH - VL) / t_discharge", f"{self.i2 * 1e6:.3f} uA"),
            ("mirror unit", f"{self.unit * 1e6:.3f} uA"),
            ("I2 sink units", f"{self.sink_units}"),
            ("master current (nominal code)", f"{self.master * 1e6:.3f} uA"),
            ("master share of full scale", f"{self.fraction:.4f}"),
            ("reference current", f"{self.reference * 1e6:.3f} uA"),
            ("reference resistor VL / Iref", f"{self.resistor / 1e3:.1f} kOhm"),
            ("amplifier tail", f"{self.amplifier * 1e6:.3f} uA"),
        ]


def code_factor(config, code):
    """Master current at a trim code over that at the nominal code."""
    return (config.base_units + code) / (config.base_units + config.nominal_code)


def top_code(config):
    return 2 ** config.bits - 1


def top_cell(config):
    return f"{config.name}_osc"


def operating_point(config):
    capacitance = config.capacitance_pf * 1e-12
    swing = config.vh - config.vl
    i1, i2 = equations.ramp_currents(capacitance, swing, config.charge_us * 1e-6, config.discharge_us * 1e-6)
    unit = i1 / LEG_UNITS
    master = unit * MASTER_UNITS
    fraction = equations.dac_fraction(config.base_units, config.nominal_code, config.bits)
    reference = master / fraction
    return OperatingPoint(capacitance, swing, i1, i2, unit, master, reference, config.vl / reference,
                          config.amplifier_ua * 1e-6, max(1, round(i2 / unit)), fraction)


@dataclass
class Group:
    """Devices of one size in one cell, with what sets that size."""
    cell: str
    name: str
    kind: str          # nmos, pmos, rppd, cmim
    role: str
    count: int
    current: float = 0.0
    resistance: float = 0.0
    capacitance: float = 0.0

    @property
    def key(self):
        return f"{self.cell}.{self.name}"


def groups(config, op):
    """Every sized group of the cells that the tool designs.

    The I2 path below the switch carries the steered I2 at every code, so it is sized for the
    current of the top code; the bias stack carries one source unit.
    """
    # The configuration refuses loads that leave the tiles nothing.
    tile = (op.capacitance - config.ramp_loads_ff * 1e-15) / config.tiles
    i2_top = op.i2 * code_factor(config, top_code(config))
    stack_current = op.i1 / PMOS_UNITS
    return [
        Group("vi_ref", "resistor", "rppd", "resistor", 1, resistance=op.resistor),
        Group("vi_ref", "tail_resistor", "rppd", "resistor", 1, current=op.amplifier),
        Group("vi_ref", "pair", "pmos", "pair", 2, op.amplifier / 2),
        Group("vi_ref", "load", "nmos", "load", 2, op.amplifier / 2),
        Group("vi_ref", "follower", "nmos", "follower", 1, op.reference),
        Group("vi_ref", "reference", "pmos", "mirror", REFERENCE_UNITS, op.reference / REFERENCE_UNITS),
        Group(top_cell(config), "master", "pmos", "mirror", REFERENCE_UNITS, op.master / REFERENCE_UNITS),
        Group("ramp_core", "unit", "nmos", "mirror", MASTER_UNITS + LEG_UNITS, op.unit),
        Group("ramp_core", "sink", "nmos", "mirror", op.sink_units, op.unit),
        Group("ramp_core", "bias_low", "nmos", "mirror", 1, config.comp_low_bias_ua * 1e-6),
        Group("ramp_core", "source", "pmos", "mirror", 2 * PMOS_UNITS + 1, op.i1 / PMOS_UNITS),
        Group("ramp_core", "bias_high", "pmos", "mirror", 1, config.comp_high_bias_ua * 1e-6),
        Group("ramp_core", "charge_switch", "pmos", "switch", 1, op.i1),
        Group("ramp_core", "discharge_switch", "nmos", "switch", 1, op.i2),
        Group("ramp_core", "charge_dump", "nmos", "dump", 1, op.i1),
        Group("ramp_core", "cascode", "nmos", "cascode", 1, i2_top),
        Group("ramp_core", "discharge_dump", "pmos", "level_dump", 1, i2_top),
        Group("ramp_core", "level_follower", "nmos", "level_follower", 1, i2_top),
        Group("ramp_core", "level_replica", "nmos", "level_replica", 1, stack_current),
        Group("ramp_core", "cascode_bias", "nmos", "cascode_bias", 2, stack_current),
        Group("ramp_core", "cascode_decap", "nmos", "decap", 1),
        Group("cap_array", "tile", "cmim", "capacitor", config.tiles, capacitance=tile),
    ]


# MIRRORS
# Each mirror is the groups that share one gate: its input group and the stages that copy it.
def mirrors(op, config):
    sigma = config.budget["mirror_sigma_pct"] / 100
    reference_sigma = config.budget["reference_sigma_pct"] / 100
    return {
        "reference": (("vi_ref.reference", f"{top_cell(config)}.master"), reference_sigma, [(op.reference, op.master)]),
        "nmos": (("ramp_core.unit", "ramp_core.sink", "ramp_core.bias_low"), sigma,
                 [(op.master, op.unit * LEG_UNITS), (op.master, op.unit * op.sink_units)]),
        "pmos": (("ramp_core.source", "ramp_core.bias_high"), sigma, [(op.i1, op.i1)]),
    }


# STEP 2: SQUARE LAW
@dataclass
class DeviceParameters:
    k_prime: float
    vth: float


def operating_point_run(kit, model, corner_lines, vdd):
    sign = -1 if model == kit.pmos else 1
    deck = "\n".join([
        f"square-law operating point of {model}",
        *corner_lines,
        f"XM1 D G 0 0 {model} w=10u l=1u ng=1",
        f"VG G 0 {sign * 1.2:g}",
        f"VD D 0 {sign * vdd:g}",
        ".control",
        "op",
        f"write out.raw i(vd) @n.xm1.n{model}[vth]",
        ".endc",
        ".end",
    ]) + "\n"
    return Run(f"op_{model}", deck)


def device_parameters(kit, model, result):
    sign = -1 if model == kit.pmos else 1
    current = sign * -result.value("i(vd)")
    vth = abs(result.value(f"@n.xm1.n{model}[vth]"))
    return DeviceParameters(equations.current_factor(current, 10, 1, 1.2, vth), vth)


@dataclass
class Proposal:
    ratio: float
    width: float
    length: float
    note: str = ""


def square_law(config, op, group, parameters, kit):
    """A first W/L of a MOS group, with L at the kit's least length for switches and 1 um elsewhere."""
    model = kit.nmos if group.kind == "nmos" else kit.pmos
    device = parameters[model]
    if group.role in SWITCHES:
        drive, drop = switch_drive(config, group)
        ratio = equations.triode_ratio(group.current, device.k_prime, drive - device.vth, drop)
        length = max(kit.least_length_um.values())
        return Proposal(ratio, ratio * length, length, f"linear, {drop * 1e3:g} mV drop")
    if group.role == "decap":
        side = math.sqrt(config.design["cascode_decap_um2"])
        return Proposal(1.0, side, side, "gate area of the VCAS decoupling")
    if group.role in DIODES:
        vgs = diode_target(config, group, device.vth + 2 / config.design["follower_gm_id"])
        ratio = equations.saturated_ratio(group.current, device.k_prime, vgs - device.vth)
        return Proposal(ratio, ratio * 1.0, 1.0, f"diode at {vgs:.2f} V")
    gm_id = gm_id_target(config, group)
    overdrive = 2 / gm_id
    ratio = equations.saturated_ratio(group.current, device.k_prime, overdrive)
    return Proposal(ratio, ratio * 1.0, 1.0, f"Vov {overdrive * 1e3:.0f} mV from gm/ID {gm_id:g}")


SWITCHES = ("switch", "dump", "level_dump")
DIODES = ("level_replica", "cascode_bias")


def switch_drive(config, group):
    """Gate drive and drop of a switch: a ramp switch passes its current with a small drop, a dump
    switch only has to hold its source far from the rail that stops it, and the I2 dump passes the
    whole steered I2 from LV with its well on LV, so its gate drive is LV itself."""
    if group.role == "dump":
        return config.vdd, config.design["dump_drop_v"]
    if group.role == "level_dump":
        return config.design["level_v"], config.design["level_drop_mv"] * 1e-3
    drive = config.vdd if group.kind == "nmos" else config.vh
    return drive, config.design["switch_drop_mv"] * 1e-3


def diode_target(config, group, follower_vgs):
    """Gate voltage of a bias diode: VCAS for the cascode bias, and for the follower's replica the
    follower's Vgs plus the step from VCAS up to the dump level."""
    if group.role == "cascode_bias":
        return config.design["cascode_gate_v"]
    return follower_vgs + config.design["level_v"] - config.design["cascode_gate_v"]


def gm_id_target(config, group):
    return {"mirror": config.design["mirror_gm_id"], "pair": config.design["pair_gm_id"],
            "load": config.design["load_gm_id"], "follower": config.design["follower_gm_id"],
            "level_follower": config.design["follower_gm_id"], "cascode": config.design["cascode_gm_id"]}[group.role]


# STEP 4: REFINEMENT FROM THE TABLES
@dataclass
class Size:
    w: float
    l: float
    ng: int = 1
    stack: int = 1
    bends: int = 0
    note: str = ""

    def as_table(self, kind):
        if kind in ("nmos", "pmos"):
            return {"w": self.w, "l": self.l, "ng": self.ng, "stack": self.stack}
        if kind == "rppd":
            return {"w": self.w, "l": self.l, "bends": self.bends}
        return {"w": self.w, "l": self.l}


def mos_size(width, length, stack=1, note=""):
    fingers = max(1, math.ceil(round(width / FINGER_UM, 6)))
    grid = 0.005 * fingers
    width = round(max(round(width / grid), 1) * grid, 6)
    return Size(width, equations.snap(length), fingers, stack, note=note)


def shortest_length(table, gm_id, vds, current, area, kit_least):
    """The least table length whose device at this gm/ID has the gate area asked for."""
    for length in table.lengths:
        if length < kit_least:
            continue
        vgs = table.vgs_at_gm_id(length, gm_id, vds)
        density = table.at(length, vgs, vds)[0]
        width = current / density
        if width * length >= area:
            return length, width
    raise DesignError(f"no length of {table.name} reaches {area:.1f} um2 at gm/ID {gm_id:g}")


def mirror_length(table, gm_id, vds, density_limit, kit_least):
    """(length, stack, ID/W of the stack) of the shortest mirror device within the density limit.

    Past the longest length of the table, devices are stacked in series, and a stack of k behaves
    as one device k times as long: ID/W falls by k and the gate area grows by k.
    """
    longest = table.lengths[-1]
    for length in table.lengths:
        if length < kit_least:
            continue
        vgs = table.vgs_at_gm_id(length, gm_id, vds)
        per_width = table.at(length, vgs, vds)[0]
        stacks = range(1, LONGEST_STACK + 1) if length == longest else (1,)
        for stack in stacks:
            if per_width / stack / (length * stack) <= density_limit:
                return length, stack, per_width / stack
    raise DesignError(f"{table.name}: no length or stack of up to {LONGEST_STACK} meets "
                      f"{density_limit * 1e6:.4f} uA/um2 at gm/ID {gm_id:g}")


def gm_id_size(table, current, gm_id, least_length, vds, reason=""):
    """A device at the shortest table length of at least least_length that carries the current at gm_id."""
    length = min(value for value in table.lengths if value >= least_length)
    vgs = table.vgs_at_gm_id(length, gm_id, vds)
    return mos_size(current / table.at(length, vgs, vds)[0], length, note=f"gm/ID {gm_id:g}{reason}")


def diode_size(table, current, vgs, kit_least):
    """(length, width, stack) of the shortest diode that carries the current at this Vgs and is at
    least BIAS_WIDTH_UM wide; past the longest length of the table, devices are stacked."""
    longest = table.lengths[-1]
    for length in table.lengths:
        if length < kit_least:
            continue
        drain = min(max(vgs, min(table.drains[length])), max(table.drains[length]))
        per_width = table.at(length, vgs, drain)[0]
        stacks = range(1, LONGEST_STACK + 1) if length == longest else (1,)
        for stack in stacks:
            width = current / (per_width / stack)
            if width >= BIAS_WIDTH_UM:
                return length, width, stack
    raise DesignError(f"{table.name}: no diode of up to {LONGEST_STACK} x {longest:g} um reaches {vgs:.3f} V "
                      f"at {current * 1e6:.3f} uA")


def refine(config, op, tables, mismatch, kit):
    """Sizes of every group from the gm/ID tables and the mismatch budgets."""
    vds = config.design["design_vds"]
    found = {}
    by_key = {group.key: group for group in groups(config, op)}

    for name, (members, sigma, stages) in mirrors(op, config).items():
        first = by_key[members[0]]
        model = kit.nmos if first.kind == "nmos" else kit.pmos
        table = tables[model]
        gm_id = config.design["mirror_gm_id"]
        coefficients = mismatch[model]
        limit = equations.mirror_density(sigma, gm_id, coefficients["avt_mv_um"] * 1e-3,
                                         coefficients["abeta_pct_um"] / 100, stages)
        length, stack, per_width = mirror_length(table, gm_id, vds, limit, kit.least_length_um[model])
        for key in members:
            group = by_key[key]
            note = f"gm/ID {gm_id:g}, within {limit * 1e6:.4f} uA/um2 for {sigma * 100:g}% a stage"
            found[key] = mos_size(group.current / per_width, length, stack, note)

    offset = config.budget["amplifier_offset_mv"] * 1e-3 / math.sqrt(2)
    pair, load = by_key["vi_ref.pair"], by_key["vi_ref.load"]
    pair_gm_id, load_gm_id = config.design["pair_gm_id"], config.design["load_gm_id"]
    area = equations.pair_area(offset, mismatch[kit.pmos]["avt_mv_um"] * 1e-3)
    length, width = shortest_length(tables[kit.pmos], pair_gm_id, vds, pair.current, area, kit.least_length_um[kit.pmos])
    found[pair.key] = mos_size(width, length, note=f"gm/ID {pair_gm_id:g}, {area:.1f} um2 for the offset")
    area = equations.pair_area(offset * pair_gm_id / load_gm_id, mismatch[kit.nmos]["avt_mv_um"] * 1e-3)
    length, width = shortest_length(tables[kit.nmos], load_gm_id, vds, load.current, area, kit.least_length_um[kit.nmos])
    found[load.key] = mos_size(width, length, note=f"gm/ID {load_gm_id:g}, {area:.1f} um2 for the offset")

    nmos = tables[kit.nmos]
    follower = by_key["vi_ref.follower"]
    found[follower.key] = gm_id_size(nmos, follower.current, gm_id_target(config, follower), 1.0, vds)

    level_vgs = None
    for group in by_key.values():
        if group.role not in ("cascode", "level_follower"):
            continue
        size = gm_id_size(nmos, group.current, gm_id_target(config, group), kit.least_length_um[kit.nmos], vds,
                          f" at the I2 of code {top_code(config)}")
        found[group.key] = size
        if group.role == "level_follower":
            level_vgs = nmos.vgs_at_density(size.l, op.i2 / size.w, vds)

    for group in by_key.values():
        if group.role not in DIODES:
            continue
        vgs = diode_target(config, group, level_vgs)
        length, width, stack = diode_size(tables[kit.nmos], group.current, vgs, kit.least_length_um[kit.nmos])
        found[group.key] = mos_size(width, length, stack, note=f"diode at {vgs:.3f} V")

    decap = by_key["ramp_core.cascode_decap"]
    side = equations.snap(math.sqrt(config.design["cascode_decap_um2"]))
    found[decap.key] = mos_size(side, side, note=f"{side * side:.0f} um2 of gate on VCAS")

    for group in by_key.values():
        if group.role not in SWITCHES:
            continue
        drive, drop = switch_drive(config, group)
        model = kit.nmos if group.kind == "nmos" else kit.pmos
        table = tables[model]
        length = min(value for value in table.lengths if value >= max(kit.least_length_um.values()))
        first_vds = min(table.drains[length])
        if drop >= first_vds:
            per_width = table.at(length, drive, drop)[0]
        else:
            # Deep in the linear region the current is proportional to Vds, so the first column scales down.
            per_width = table.at(length, drive, first_vds)[0] * drop / first_vds
        # A switch narrower than the kit allows is drawn at the least width, with less drop.
        width = max(group.current / per_width, LEAST_WIDTH_UM)
        found[group.key] = mos_size(width, length, note=f"{drop * 1e3:g} mV drop at {drive:g} V drive")

    width = config.design["resistor_width_um"]
    sheet = kit.sheet_resistance_ohm
    resistor = by_key["vi_ref.resistor"]
    segment, bends = equations.resistor_length(resistor.resistance, sheet, width, config.design["resistor_segment_um"])
    found[resistor.key] = Size(width, equations.snap(segment), bends=bends, note=f"{resistor.resistance / 1e3:.1f} kOhm")

    # The tail node sits a PMOS Vgs above VL; the table has no body effect, so the settle corrects it.
    tail = by_key["vi_ref.tail_resistor"]
    pair_size = found[pair.key]
    tail_vgs = tables[kit.pmos].vgs_at_density(pair_size.l, pair.current / pair_size.w, vds)
    resistance = (config.vdd - config.vl - tail_vgs) / tail.current
    segment, bends = equations.resistor_length(resistance, sheet, width, config.design["tail_resistor_segment_um"])
    found[tail.key] = Size(width, equations.snap(segment), bends=bends, note=f"{resistance / 1e6:.2f} MOhm")

    tile = by_key["cap_array.tile"]
    side = equations.snap(equations.tile_side(tile.capacitance * 1e15, config.area_ff_um2, config.edge_ff_um))
    found[tile.key] = Size(side, side, note=f"{equations.tile_capacitance(side, config.area_ff_um2, config.edge_ff_um):.2f} fF by hand")
    return found

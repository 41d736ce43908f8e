import difflib
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import design
from .kit import KitError, kit as find_kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
CORNER_KEYS = ("name", "process", "res", "cap")
NAME = re.compile(r"[a-z][a-z0-9_]*")
BRANCHES = ("vi_ref_resistor", "vi_ref_amplifier", "trim_dac", "i1", "i2_steered", "comp_low", "comp_high", "latch", "level")


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    temp: float


class Config:
    """A variant's targets and budgets, read from its TOML file and checked key by key."""

    def __init__(self, data, path="config"):
        self.path = str(path)
        self.data = data
        self.seen = set()
        if not isinstance(data, dict):
            raise ConfigError(f"{self.path}: not a table of settings")
        self.name = self.text("name")
        if not NAME.fullmatch(self.name):
            raise ConfigError(f"{self.path}: name {self.name!r} must be lower-case letters, digits and underscores, "
                              f"starting with a letter, because it names the cells and files of the variant")
        try:
            self.kit = find_kit(self.text("kit"))
        except KitError as error:
            raise ConfigError(f"{self.path}: kit: {error}") from None
        # Every file of a variant is named after it, so a copied configuration never writes over another's.
        self.sizes_path = Path(self.path).parent / f"{self.name}.sizes.toml"
        self.netlist_folder = Path("netlist") / self.name
        self.prediction_path = Path("doc/prediction") / f"{self.name}.md"

        self.vh = self.number("thresholds.vh", low=0)
        self.vl = self.number("thresholds.vl", low=0)
        if self.vl >= self.vh:
            raise ConfigError(f"{self.path}: thresholds.vl ({self.vl}) must lie below thresholds.vh ({self.vh})")
        self.period_us = self.number("timing.period_us", low=0)
        self.charge_us = self.number("timing.charge_us", low=0)
        self.discharge_us = self.number("timing.discharge_us", low=0)
        self.tolerance_pct = self.number("timing.tolerance_pct", low=0)
        if abs(self.charge_us + self.discharge_us - self.period_us) > 1e-9 * self.period_us + 1e-12:
            raise ConfigError(f"{self.path}: timing.charge_us + timing.discharge_us must equal timing.period_us")
        if self.discharge_us >= self.charge_us:
            raise ConfigError(f"{self.path}: timing.discharge_us ({self.discharge_us:g} us) must be shorter than "
                              f"timing.charge_us ({self.charge_us:g} us), because the I2 sink is built of at least "
                              f"{design.LEG_UNITS} of the units that carry I1")

        self.capacitance_pf = self.number("capacitor.total_pf", low=0)
        self.tiles = self.whole("capacitor.tiles")
        self.area_ff_um2 = self.number("capacitor.area_ff_um2", low=0)
        self.edge_ff_um = self.number("capacitor.edge_ff_um", low=0, allow_zero=True)

        self.vdd = self.number("supply.vdd", low=0)
        self.vdd_min = self.number("supply.vdd_min", low=0)
        self.vdd_max = self.number("supply.vdd_max", low=0)
        if not self.vdd_min <= self.vdd <= self.vdd_max:
            raise ConfigError(f"{self.path}: supply.vdd must lie within supply.vdd_min and supply.vdd_max")
        if self.vh >= self.vdd_min:
            raise ConfigError(f"{self.path}: thresholds.vh must lie below supply.vdd_min")
        self.temp = self.number("supply.temp")

        self.ramp_load_ff = self.number("load.ramp_ff", low=0, allow_zero=True)
        self.comparator_load_ff = self.number("load.comparator_ff", low=0, allow_zero=True)
        self.wiring_load_ff = self.number("load.wiring_ff", low=0, allow_zero=True)
        self.clk_load_ff = self.number("load.clk_ff", low=0, allow_zero=True)
        self.amplifier_ua = self.number("reference.amplifier_ua", low=0)
        self.comp_high_bias_ua = self.number("bias.comp_high_ua", low=0)
        self.comp_low_bias_ua = self.number("bias.comp_low_ua", low=0)

        self.base_units = self.whole("dac.base_units")
        self.bits = self.whole("dac.bits")
        self.nominal_code = self.whole("dac.nominal_code", allow_zero=True)
        if self.nominal_code >= 2 ** self.bits:
            raise ConfigError(f"{self.path}: dac.nominal_code must be below 2 ** dac.bits")

        self.design = {key: self.number(f"design.{key}", low=0) for key in (
            "mirror_gm_id", "pair_gm_id", "load_gm_id", "follower_gm_id", "switch_drop_mv", "dump_drop_v",
            "resistor_width_um", "resistor_segment_um", "tail_resistor_segment_um", "design_vds",
            "cascode_gm_id", "cascode_gate_v", "level_v", "level_drop_mv", "cascode_decap_um2")}
        if self.design["level_v"] <= self.design["cascode_gate_v"]:
            raise ConfigError(f"{self.path}: design.level_v must lie above design.cascode_gate_v")
        if self.design["level_v"] >= self.vh:
            raise ConfigError(f"{self.path}: design.level_v ({self.design['level_v']:g} V) must lie below thresholds.vh "
                              f"({self.vh:g} V), so that a wrong dump level steps RAMP down at the peak")

        self.comparators = self.read_comparators()

        self.gmid_width_um = self.number("gmid.width_um", low=0)
        self.gmid_lengths_um = self.numbers("gmid.lengths_um")
        self.gmid_vgs_step = self.number("gmid.vgs_step", low=0)
        self.gmid_vds_step = self.number("gmid.vds_step", low=0)

        self.corners = self.read_corners()
        self.prediction_corners = self.names("prediction.corners")
        if "tt" not in self.prediction_corners:
            raise ConfigError(f"{self.path}: prediction.corners must include tt")
        self.prediction_tolerance_pct = self.number("prediction.tolerance_pct", low=0)

        self.budget = {key: self.number(f"budget.{key}", low=0) for key in (
            "loop_delay_low_ns", "loop_delay_high_ns", "delay_spread_ns", "trim_margin_pct",
            "mirror_sigma_pct", "reference_sigma_pct", "amplifier_offset_mv", "supply_limit_ua", "branch_margin_pct")}
        self.supply_budget = {name: self.number(f"budget.supply_ua.{name}", low=0) for name in BRANCHES}
        total = sum(self.supply_budget.values())
        if total > self.budget["supply_limit_ua"]:
            raise ConfigError(f"{self.path}: the branches of budget.supply_ua add up to {total:g} uA, "
                              f"above budget.supply_limit_ua ({self.budget['supply_limit_ua']:g} uA)")

        self.check_unknown(self.data, "")
        self.check_buildable()

    @property
    def ramp_loads_ff(self):
        """Everything on RAMP besides the tiles."""
        return self.ramp_load_ff + self.comparator_load_ff + self.wiring_load_ff

    # WHOLE-CONFIGURATION CHECKS
    def check_unknown(self, table, prefix):
        """Every key of the file is one that a step reads; tables are entered where some key below is read."""
        for key, value in table.items():
            dotted = f"{prefix}{key}"
            if dotted in self.seen:
                continue
            if isinstance(value, dict) and any(path.startswith(dotted + ".") for path in self.seen):
                self.check_unknown(value, dotted + ".")
                continue
            section = f"[{prefix[:-1]}]" if prefix else "the top level"
            raise ConfigError(f"{self.path}: unknown key {dotted} in {section}")

    def check_buildable(self):
        """Step 1 by hand: the currents of the period equation against the limits that the cells put on them."""
        op = design.operating_point(self)
        tile_ff = op.capacitance * 1e15 - self.ramp_loads_ff
        if tile_ff <= 0:
            raise ConfigError(f"{self.path}: load.ramp_ff, load.comparator_ff and load.wiring_ff add up to "
                              f"{self.ramp_loads_ff:g} fF, which leaves no room for the tiles in capacitor.total_pf "
                              f"({self.capacitance_pf:g} pF)")
        margin = 1 + self.budget["branch_margin_pct"] / 100
        duty = self.charge_us / self.period_us
        top = design.code_factor(self, design.top_code(self))
        demands = (
            ("vi_ref_resistor", "the reference current", op.reference),
            ("trim_dac", "the master current at the top code", op.master * top),
            ("i1", "the I1 leg and the steered I1", 2 * op.i1),
            ("i2_steered", "I2 over the charge", op.i2 * duty),
            ("level", "the level stack and its bias", op.i1 * 2 / design.PMOS_UNITS),
        )
        for branch, what, current in demands:
            budget = self.supply_budget[branch]
            if current * 1e6 > budget * margin:
                raise ConfigError(f"{self.path}: {what} is {current * 1e6:.3f} uA by the period equation, past "
                                  f"budget.supply_ua.{branch} ({budget:g} uA) and its budget.branch_margin_pct "
                                  f"({self.budget['branch_margin_pct']:g}%)")

    # READERS
    def get(self, dotted):
        value = self.data
        parts = dotted.split(".")
        for depth, part in enumerate(parts):
            if not isinstance(value, dict) or part not in value:
                raise ConfigError(f"{self.path}: missing key {dotted}{self.near(value, part, parts[:depth])}")
            value = value[part]
        self.seen.add(dotted)
        return value

    @staticmethod
    def near(table, part, parents):
        """A hint at a key of the same table that looks like a misspelling of the missing one."""
        if not isinstance(table, dict):
            return ""
        close = difflib.get_close_matches(part, [str(key) for key in table], n=1, cutoff=0.75)
        if not close:
            return ""
        section = f"[{'.'.join(parents)}]" if parents else "the top level"
        return f" ({section} has {close[0]}, which no step reads)"

    def text(self, dotted):
        value = self.get(dotted)
        if not isinstance(value, str) or not value:
            raise ConfigError(f"{self.path}: {dotted} must be a non-empty string")
        return value

    def number(self, dotted, low=None, allow_zero=False):
        value = self.get(dotted)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{self.path}: {dotted} must be a number, not {value!r}")
        if low is not None and (value < low or (value == low and not allow_zero)):
            raise ConfigError(f"{self.path}: {dotted} must be {'at least' if allow_zero else 'above'} {low}, not {value}")
        return float(value)

    def whole(self, dotted, allow_zero=False):
        value = self.get(dotted)
        if isinstance(value, bool) or not isinstance(value, int) or value < (0 if allow_zero else 1):
            raise ConfigError(f"{self.path}: {dotted} must be a whole number {'of 0 or more' if allow_zero else 'of 1 or more'}")
        return value

    def numbers(self, dotted):
        values = self.get(dotted)
        if not isinstance(values, list) or not values:
            raise ConfigError(f"{self.path}: {dotted} must be a list of numbers")
        checked = []
        for index, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ConfigError(f"{self.path}: {dotted}[{index}] must be a positive number, not {value!r}")
            checked.append(float(value))
        if checked != sorted(set(checked)):
            raise ConfigError(f"{self.path}: {dotted} must rise without repeats")
        return checked

    def names(self, dotted):
        values = self.get(dotted)
        known = {corner.name for corner in self.corners}
        if not isinstance(values, list) or not values:
            raise ConfigError(f"{self.path}: {dotted} must be a list of corner names")
        for value in values:
            if value not in known:
                raise ConfigError(f"{self.path}: {dotted} names {value!r}, which is not a [[corner]]")
        return list(values)

    def read_corners(self):
        entries = self.get("corner")
        if not isinstance(entries, list) or not entries:
            raise ConfigError(f"{self.path}: corner must be a list of [[corner]] tables")
        corners = []
        for index, entry in enumerate(entries):
            where = f"corner[{index}]"
            if not isinstance(entry, dict):
                raise ConfigError(f"{self.path}: {where} must be a table")
            for key in CORNER_KEYS:
                if key not in entry:
                    raise ConfigError(f"{self.path}: missing key {where}.{key}")
            for key in entry:
                if key not in CORNER_KEYS:
                    raise ConfigError(f"{self.path}: unknown key {where}.{key} in [[corner]]")
            if entry["process"] not in PROCESSES:
                raise ConfigError(f"{self.path}: {where}.process must be one of {', '.join(PROCESSES)}")
            for key in ("res", "cap"):
                if entry[key] not in PASSIVE_CORNERS:
                    raise ConfigError(f"{self.path}: {where}.{key} must be one of {', '.join(PASSIVE_CORNERS)}")
            corners.append(Corner(str(entry["name"]), entry["process"], entry["res"], entry["cap"], self.temp))
        names = [corner.name for corner in corners]
        if len(set(names)) != len(names):
            raise ConfigError(f"{self.path}: two corners share a name")
        if "tt" not in names:
            raise ConfigError(f"{self.path}: no corner is named tt")
        return corners

    def read_comparators(self):
        """The offset budget and, for each comparator, its tails, copies and gm/ID targets."""
        found = {"sigma_mv": self.number("comparators.sigma_mv", low=0),
                 "margin_pct": self.number("comparators.margin_pct", low=0, allow_zero=True),
                 "matched_length_um": self.number("comparators.matched_length_um", low=0),
                 "matched_width_um": self.number("comparators.matched_width_um", low=0),
                 "shares": {name: self.number(f"comparators.shares.{name}", low=0) for name in ("pair", "copy", "second")}}
        if found["margin_pct"] >= 100:
            raise ConfigError(f"{self.path}: comparators.margin_pct must lie below 100")
        if abs(sum(found["shares"].values()) - 1) > 1e-9:
            raise ConfigError(f"{self.path}: comparators.shares must add up to 1")
        for cell in ("comp_high", "comp_low"):
            where = f"comparators.{cell}"
            entry = {key: self.whole(f"{where}.{key}") for key in ("tail_units", "copy_units")}
            entry["boost_devices"] = self.whole(f"{where}.boost_devices", allow_zero=True)
            entry["boost_ua"] = self.number(f"{where}.boost_ua", low=0, allow_zero=True)
            if (entry["boost_ua"] > 0) != (entry["boost_devices"] > 0):
                raise ConfigError(f"{self.path}: {where}.boost_ua and {where}.boost_devices must both be zero or both above zero")
            entry.update({key: self.number(f"{where}.{key}", low=0) for key in (
                "bias_length_um", "bias_gm_id", "pair_gm_id", "load_gm_id", "second_gm_id")})
            found[cell] = entry
        return found

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner named {name}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"configuration {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: not readable TOML: {error}") from None
    config = Config(data, path)
    if config.name != path.stem:
        raise ConfigError(f"{path}: name is {config.name!r}; it must be the file's name, {path.stem!r}, "
                          f"which make takes as CONFIG")
    return config

import tomllib

import pytest

from kohtrim import config as config_file
from kohtrim.config import ConfigError
from conftest import ROOT

CONFIG = ROOT / "configs/pwm800k.toml"


def data():
    return tomllib.loads(CONFIG.read_text())


def load_with(change):
    values = data()
    change(values)
    return config_file.Config(values, "case.toml")


def test_committed_configuration_reads():
    config = config_file.load(CONFIG)
    assert (config.vh, config.vl, config.period_us) == (1.72, 0.57, 1.25)
    assert [corner.name for corner in config.corners] == ["tt", "ss_wcs", "ff_bcs", "ss_bcs", "ff_wcs", "sf", "fs"]
    assert config.corner("ss_wcs").res == "wcs"


# LIMITS, JUST INSIDE AND JUST PAST
def set_thresholds(vh, vl):
    def change(values):
        values["thresholds"].update(vh=vh, vl=vl)
    return change


def test_vl_just_below_vh_is_read():
    assert load_with(set_thresholds(1.72, 1.7199)).vl == 1.7199


@pytest.mark.parametrize("vl", [1.72, 1.7201])
def test_vl_at_or_above_vh_fails(vl):
    with pytest.raises(ConfigError, match="thresholds.vl"):
        load_with(set_thresholds(1.72, vl))


def set_times(charge, discharge, period):
    def change(values):
        values["timing"].update(charge_us=charge, discharge_us=discharge, period_us=period)
    return change


def test_longer_positive_times_are_read():
    config = load_with(set_times(2.3, 0.2, 2.5))
    assert config.discharge_us == 0.2


@pytest.mark.parametrize("charge, discharge, key", [
    (-1.15, 0.1, "timing.charge_us"),
    (1.15, -0.1, "timing.discharge_us"),
    (1.15, 0.0, "timing.discharge_us"),
])
def test_negative_or_zero_time_fails(charge, discharge, key):
    with pytest.raises(ConfigError, match=key):
        load_with(set_times(charge, discharge, 1.25))


def test_period_that_is_not_the_sum_fails():
    with pytest.raises(ConfigError, match="timing.period_us"):
        load_with(set_times(1.15, 0.1, 1.26))


def test_nominal_code_at_the_top_is_read_and_past_it_fails():
    assert load_with(lambda values: values["dac"].update(nominal_code=31)).nominal_code == 31
    with pytest.raises(ConfigError, match="dac.nominal_code"):
        load_with(lambda values: values["dac"].update(nominal_code=32))


def test_supply_outside_its_range_fails():
    assert load_with(lambda values: values["supply"].update(vdd=3.6)).vdd == 3.6
    with pytest.raises(ConfigError, match="supply.vdd"):
        load_with(lambda values: values["supply"].update(vdd=3.61))


def test_vh_at_the_lowest_supply_fails():
    with pytest.raises(ConfigError, match="thresholds.vh"):
        load_with(set_thresholds(3.0, 0.57))


def test_dump_level_at_the_cascode_gate_fails():
    with pytest.raises(ConfigError, match="design.level_v must lie above design.cascode_gate_v"):
        load_with(lambda values: values["design"].update(level_v=values["design"]["cascode_gate_v"]))


def test_dump_level_just_above_the_cascode_gate_loads():
    config = load_with(lambda values: values["design"].update(level_v=values["design"]["cascode_gate_v"] + 0.001))
    assert config.design["level_v"] > config.design["cascode_gate_v"]


def set_wiring(value):
    def change(values):
        values["load"]["wiring_ff"] = value
    return change


@pytest.mark.parametrize("value", [0, 0.001, 28])
def test_wiring_of_zero_or_more_is_read(value):
    assert load_with(set_wiring(value)).wiring_load_ff == value


@pytest.mark.parametrize("value", [-0.001, -28])
def test_negative_wiring_fails(value):
    with pytest.raises(ConfigError, match="load.wiring_ff must be at least 0"):
        load_with(set_wiring(value))


def test_wiring_counts_among_the_ramp_loads():
    config = load_with(set_wiring(28))
    assert config.ramp_loads_ff == config.ramp_load_ff + config.comparator_load_ff + 28


# MISSING, GARBLED AND UNKNOWN
@pytest.mark.parametrize("section, key", [("thresholds", "vh"), ("timing", "discharge_us"), ("capacitor", "tiles"),
                                          ("budget", "mirror_sigma_pct"), ("design", "mirror_gm_id"),
                                          ("design", "cascode_gate_v"), ("load", "wiring_ff")])
def test_missing_key_is_named(section, key):
    def change(values):
        del values[section][key]
    with pytest.raises(ConfigError, match=f"missing key {section}.{key}"):
        load_with(change)


def test_text_where_a_number_belongs_fails():
    with pytest.raises(ConfigError, match="thresholds.vh must be a number"):
        load_with(lambda values: values["thresholds"].update(vh="1.72"))


def test_text_for_the_wiring_fails():
    with pytest.raises(ConfigError, match="load.wiring_ff must be a number"):
        load_with(set_wiring("28f"))


def test_unknown_kit_fails_with_its_name():
    with pytest.raises(ConfigError, match="kit: unknown kit 'nokit'"):
        load_with(lambda values: values.update(kit="nokit"))


def test_unknown_corner_process_fails():
    with pytest.raises(ConfigError, match=r"corner\[1\].process"):
        load_with(lambda values: values["corner"][1].update(process="xx"))


def test_prediction_corner_that_is_not_a_corner_fails():
    with pytest.raises(ConfigError, match="prediction.corners"):
        load_with(lambda values: values["prediction"].update(corners=["tt", "hot"]))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(CONFIG.read_text().replace("[thresholds]", "[thresholds"))
    with pytest.raises(ConfigError, match="not readable TOML"):
        config_file.load(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="missing"):
        config_file.load(tmp_path / "none.toml")


# COMPARATORS
def test_boost_without_devices_is_refused():
    def change(values):
        values["comparators"]["comp_low"]["boost_devices"] = 0
    with pytest.raises(ConfigError, match="boost_ua and comparators.comp_low.boost_devices"):
        load_with(change)


def test_devices_without_boost_are_refused():
    def change(values):
        values["comparators"]["comp_high"]["boost_devices"] = 2
    with pytest.raises(ConfigError, match="both be zero"):
        load_with(change)


@pytest.mark.parametrize("pair, ok", [(0.5, True), (0.51, False), (0.49, False)])
def test_offset_shares_add_up_to_one(pair, ok):
    def change(values):
        values["comparators"]["shares"]["pair"] = pair
    if ok:
        assert load_with(change).comparators["shares"]["pair"] == pair
    else:
        with pytest.raises(ConfigError, match="add up to 1"):
            load_with(change)


def test_missing_comparator_key_is_named():
    def change(values):
        del values["comparators"]["comp_low"]["pair_gm_id"]
    with pytest.raises(ConfigError, match="comparators.comp_low.pair_gm_id"):
        load_with(change)


# UNKNOWN KEYS
@pytest.mark.parametrize("change, name, section", [
    (lambda values: values.update(sizes="configs/pwm800k.sizes.toml"), "sizes", "the top level"),
    (lambda values: values["timing"].update(jitter_pct=1), "timing.jitter_pct", r"\[timing\]"),
    (lambda values: values["budget"]["supply_ua"].update(dac=5), "budget.supply_ua.dac", r"\[budget.supply_ua\]"),
    (lambda values: values["comparators"]["comp_low"].update(boost_units=5), "comparators.comp_low.boost_units",
     r"\[comparators.comp_low\]"),
    (lambda values: values.update(extra={"a": 1}), "extra", "the top level"),
    (lambda values: values["corner"][2].update(vdd=3.0), r"corner\[2\].vdd", r"\[\[corner\]\]"),
])
def test_unknown_key_fails_with_its_name_and_section(change, name, section):
    with pytest.raises(ConfigError, match=f"unknown key {name} in {section}"):
        load_with(change)


def test_misspelt_budget_key_is_named_with_the_one_it_resembles():
    def change(values):
        values["budget"]["supply_ua"]["trimdac"] = values["budget"]["supply_ua"].pop("trim_dac")
    with pytest.raises(ConfigError, match=r"missing key budget.supply_ua.trim_dac \(\[budget.supply_ua\] has trimdac"):
        load_with(change)


def test_misspelt_limit_is_named():
    def change(values):
        values["budget"]["supply_limt_ua"] = values["budget"].pop("supply_limit_ua")
    with pytest.raises(ConfigError, match=r"missing key budget.supply_limit_ua \(\[budget\] has supply_limt_ua"):
        load_with(change)


def test_branch_without_a_budget_fails():
    with pytest.raises(ConfigError, match="missing key budget.supply_ua.level$"):
        load_with(lambda values: values["budget"]["supply_ua"].pop("level"))


# WHAT THE CELLS CAN BUILD
@pytest.mark.parametrize("charge, discharge", [(0.625, 0.625), (0.6, 0.65)])
def test_discharge_as_long_as_the_charge_is_refused(charge, discharge):
    with pytest.raises(ConfigError, match=rf"timing.discharge_us \({discharge:g} us\) must be shorter than "
                                          rf"timing.charge_us \({charge:g} us\)"):
        load_with(set_times(charge, discharge, 1.25))


def test_discharge_just_shorter_than_the_charge_is_read():
    config = load_with(set_times(1.2501, 1.2499, 2.5))
    assert config.discharge_us < config.charge_us


def test_dump_level_at_vh_fails():
    with pytest.raises(ConfigError, match=r"design.level_v \(1.72 V\) must lie below thresholds.vh"):
        load_with(lambda values: values["design"].update(level_v=1.72))


@pytest.mark.parametrize("limit, ok", [(55.5, True), (55.4, False)])
def test_branch_budgets_within_the_supply_limit(limit, ok):
    change = lambda values: values["budget"].update(supply_limit_ua=limit)
    if ok:
        assert load_with(change).budget["supply_limit_ua"] == limit
    else:
        with pytest.raises(ConfigError, match=r"add up to 55.5 uA, above budget.supply_limit_ua \(55.4 uA\)"):
            load_with(change)


# The reference current of pwm800k is 5.115 uA, so its budget with the 20% margin must be 4.262 uA or more.
@pytest.mark.parametrize("budget, ok", [(4.27, True), (4.26, False)])
def test_reference_current_against_its_budget(budget, ok):
    change = lambda values: values["budget"]["supply_ua"].update(vi_ref_resistor=budget)
    if ok:
        assert load_with(change).supply_budget["vi_ref_resistor"] == budget
    else:
        with pytest.raises(ConfigError, match=rf"the reference current is 5.115 uA by the period equation, past "
                                              rf"budget.supply_ua.vi_ref_resistor \({budget:g} uA\)"):
            load_with(change)


def test_larger_capacitor_on_the_old_budgets_is_refused():
    with pytest.raises(ConfigError, match="budget.supply_ua.vi_ref_resistor"):
        load_with(lambda values: values["capacitor"].update(total_pf=4.0))


# NAMES AND PATHS
def test_paths_follow_the_name(tmp_path):
    values = data()
    values["name"] = "pwm400k"
    path = tmp_path / "pwm400k.toml"
    config = config_file.Config(values, path)
    assert config.sizes_path == tmp_path / "pwm400k.sizes.toml"
    assert config.netlist_folder.as_posix() == "netlist/pwm400k"
    assert config.prediction_path.as_posix() == "doc/prediction/pwm400k.md"


@pytest.mark.parametrize("name", ["Pwm800k", "pwm-800k", "800k", ""])
def test_name_that_cannot_name_a_cell_fails(name):
    with pytest.raises(ConfigError, match="name"):
        load_with(lambda values: values.update(name=name))


def test_name_other_than_the_file_fails(tmp_path):
    path = tmp_path / "pwm400k.toml"
    path.write_text(CONFIG.read_text())
    with pytest.raises(ConfigError, match="name is 'pwm800k'; it must be the file's name, 'pwm400k'"):
        config_file.load(path)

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


def test_short_positive_times_are_read():
    config = load_with(set_times(1e-3, 1e-4, 1.1e-3))
    assert config.discharge_us == 1e-4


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

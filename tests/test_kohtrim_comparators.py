import math

import pytest

from kohtrim import comparators, config as config_file
from kohtrim import kit as kits
from kohtrim.equations import DesignError
from kohtrim.gmid import Table
from conftest import ROOT

KIT = kits.kit("ihp-sg13g2")
MISMATCH = {KIT.nmos: {"avt_mv_um": 7.0, "abeta_pct_um": 0.5, "dw_um": 0.003, "dl_um": 0.003},
            KIT.pmos: {"avt_mv_um": 4.5, "abeta_pct_um": 0.4, "dw_um": 0.003, "dl_um": 0.003}}
SHARES = {"pair": 0.5, "copy": 0.35, "second": 0.15}


@pytest.fixture(scope="module")
def plans():
    return {plan.cell: plan for plan in comparators.plans(config_file.load(ROOT / "configs/pwm800k.toml"))}


# THE PELGROM RULE BY HAND
def test_copy_area_by_hand():
    # ((3 x 7 mV um)^2 + (0.5 % um)^2) (1 + 1/2) / (2 %)^2
    assert comparators.copy_area(0.02, 3, 7e-3, 0.005, 2) == pytest.approx((0.021 ** 2 + 0.005 ** 2) * 1.5 / 0.02 ** 2)


def test_more_copies_need_less_input_area():
    assert comparators.copy_area(0.02, 3, 7e-3, 0.005, 3) < comparators.copy_area(0.02, 3, 7e-3, 0.005, 1)


def test_pair_sigma_by_hand():
    # 4.5 mV um over the root of half of 10 um2
    assert comparators.pair_sigma(10, 4.5e-3) == pytest.approx(4.5e-3 / math.sqrt(5))


def test_mirror_areas_split_what_the_pair_leaves(plans):
    plan = plans["comp_low"]
    rest = (3e-3) ** 2
    areas = comparators.mirror_areas(plan, rest, SHARES, MISMATCH, KIT)
    copy = math.sqrt(rest * 0.35 / 0.5 / 2) * plan.pair_gm_id
    second = math.sqrt(rest * 0.15 / 0.5) * plan.pair_gm_id
    assert areas["load"] == pytest.approx(comparators.copy_area(copy, plan.load_gm_id, 7e-3, 0.005, plan.copy_units))
    assert areas["second"] == pytest.approx(comparators.copy_area(second, plan.second_gm_id, 4.5e-3, 0.004, 1))


def test_offset_of_sizes_made_for_a_target_is_close_to_it(plans):
    """Areas taken straight from the rule give back the target, less the small dl and dw terms."""
    plan = plans["comp_low"]
    sigma = 3.4e-3
    pair_area = 2 * (4.5e-3 / (sigma * math.sqrt(0.5))) ** 2
    areas = comparators.mirror_areas(plan, sigma ** 2 - comparators.pair_sigma(pair_area, 4.5e-3) ** 2, SHARES, MISMATCH, KIT)
    side = math.sqrt(pair_area / 2)
    sizes = {"comp_low": {"pair": {"w": 100 * side, "l": side / 100, "ng": 1},
                          "load": {"w": 100 * math.sqrt(areas["load"]), "l": math.sqrt(areas["load"]) / 100, "ng": 1},
                          "second": {"w": 100 * math.sqrt(areas["second"]), "l": math.sqrt(areas["second"]) / 100, "ng": 1}}}
    without_geometry = {model: dict(values, dl_um=0.0, dw_um=0.0) for model, values in MISMATCH.items()}
    assert comparators.offset(plan, sizes, without_geometry, KIT) == pytest.approx(sigma, rel=1e-6)


# INPUTS THAT MUST FAIL
def test_pair_that_uses_the_whole_budget_fails(plans):
    with pytest.raises(DesignError, match="whole offset budget"):
        comparators.mirror_areas(plans["comp_low"], 0.0, SHARES, MISMATCH, KIT)


@pytest.mark.parametrize("shares", [{"pair": 0.5, "copy": 0.4, "second": 0.15}, {"pair": 0.5, "copy": 0.5, "second": 0.0}])
def test_shares_off_one_fail(plans, shares):
    with pytest.raises(DesignError, match="shares"):
        comparators.mirror_areas(plans["comp_low"], 1e-6, shares, MISMATCH, KIT)


def test_no_offset_target_fails(plans):
    with pytest.raises(DesignError, match="positive"):
        comparators.size(plans["comp_low"], 0.0, SHARES, {}, MISMATCH, KIT, 1.0, 0.75, 0.5)


def flat_table(per_width):
    rows = []
    for length in (0.5, 0.75, 1.0, 2.0):
        for vds in (0.5, 1.0, 1.5):
            for vgs, gm_id in ((0.7, 12.0), (0.9, 5.0), (1.1, 2.0)):
                rows.append((length, vgs, vds, per_width / length * (vgs / 0.9) ** 2, gm_id, 0.01))
    return Table(rows)


def test_length_below_the_matched_least_is_not_taken():
    table = flat_table(1e-6)
    # At 0.5 um the device would already hold the area; the matched least length is 0.75 um.
    length, width = comparators.shortest(table, 5.0, 1.0, 1e-6, 0.1, 0.75)
    assert length == 0.75


def test_area_out_of_reach_fails():
    with pytest.raises(DesignError, match="reaches"):
        comparators.shortest(flat_table(1e-6), 5.0, 1.0, 1e-9, 1e6, 0.4)


# RESTING CURRENT
def test_resting_current_is_bias_and_standing_tail(plans):
    plan = plans["comp_low"]
    assert comparators.resting_current(plan) == pytest.approx(plan.bias * (1 + plan.tail_units))


def test_width_below_the_narrowest_takes_a_longer_length():
    table = flat_table(1e-6)
    # 0.4 uA at 0.75 um is 0.3 um wide; the next length, 1 um, gives 0.4 um; 2 um gives 0.8 um.
    assert comparators.shortest(table, 5.0, 1.0, 0.4e-6, 0.0, 0.75, 0.5)[0] == 2.0
    assert comparators.shortest(table, 5.0, 1.0, 0.4e-6, 0.0, 0.75, 0.39)[0] == 1.0

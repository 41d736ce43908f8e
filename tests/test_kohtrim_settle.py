import tomllib

import pytest

from kohtrim import config as config_file, design, settle, sizes as sizes_file, tool
from kohtrim.equations import DesignError
from kohtrim.oscillator import Figures
from conftest import ROOT


@pytest.fixture(scope="module")
def config():
    return config_file.load(ROOT / "configs/pwm800k.toml")


def start_sizes():
    return {"vi_ref": {"resistor": {"w": 0.5, "l": 20.0, "bends": 10}, "tail_resistor": {"w": 0.5, "l": 40.0, "bends": 64}},
            "ramp_core": {"sink": {"w": 2.8, "l": 10.0, "ng": 1, "stack": 2}}}


def model(charge_per_um, discharge_scale, amplifier_scale):
    """Figures of a made-up oscillator: the charge time grows with the resistor, the discharge time
    with the resistor over the sink width, the amplifier current falls with its resistor."""
    def evaluate(candidates):
        found = []
        for sizes in candidates:
            resistor = sizes["vi_ref"]["resistor"]["l"]
            sink = sizes["ramp_core"]["sink"]["w"]
            tail = sizes["vi_ref"]["tail_resistor"]["l"]
            charge = charge_per_um * resistor
            discharge = discharge_scale * resistor / sink
            found.append(Figures(charge + discharge, charge, discharge, 50.0, 1.74, 0.55, 2.0, 23.0,
                                 {"amplifier": amplifier_scale / tail, "reference": 5.0 * 20 / resistor}, 3, charge + discharge))
        return found
    return evaluate


def test_settle_reaches_every_target(config):
    search = settle.Settle(config, design.operating_point(config), start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40))
    sizes, figures, _ = search.run()
    assert figures.period_us == pytest.approx(1.25, rel=2e-3)
    assert figures.charge_us == pytest.approx(1.15, rel=2e-3)
    assert figures.discharge_us == pytest.approx(0.1, rel=2e-3)
    assert figures.amplifier_ua == pytest.approx(1.5, rel=2e-3)
    assert sizes["vi_ref"]["resistor"]["l"] == pytest.approx(20 * 1.15 / 1.2, rel=2e-3)
    assert len(search.history) <= settle.MAX_EVALUATIONS * (len(settle.VARIABLES) + 1)


def test_settled_sizes_lie_on_the_grid(config):
    sizes, _, _ = settle.Settle(config, design.operating_point(config), start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40)).run()
    for key, field in settle.VARIABLES:
        cell, group = key.split(".")
        value = sizes[cell][group][field]
        assert round(value * 1000) % 5 == 0


def test_amplifier_budget_bounds_the_tail_resistor(config):
    # With a target of 3 uA the budget of 2 uA must stop the tail resistor.
    wanting = config_file.load(ROOT / "configs/pwm800k.toml")
    wanting.amplifier_ua = 3.0
    search = settle.Settle(wanting, design.operating_point(wanting), start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40))
    _, figures, _ = search.run()
    assert figures.amplifier_ua == pytest.approx(wanting.supply_budget["vi_ref_amplifier"], rel=2e-3)
    assert len(search.stops) == 1
    assert "may not pass budget.supply_ua.vi_ref_amplifier (2 uA)" in search.stops[0]
    assert search.stops[0].startswith("vi_ref.tail_resistor.l stopped at its lower bound")


def test_reference_margin_bounds_the_resistor(config):
    # This oscillator would need 7.5 uA of reference current, past the 5.115 uA of step 1 and its 20% margin.
    op = design.operating_point(config)
    search = settle.Settle(config, op, start_sizes(), model(1.2 / 20 * 1.5, 0.11 * 2.8 / 20, 1.1 * 40))
    sizes, figures, _ = search.run()
    assert figures.branches_ua["reference"] == pytest.approx(op.reference * 1.2e6, rel=2e-3)
    assert len(search.stops) == 1
    assert search.stops[0].startswith("vi_ref.resistor.l stopped at its lower bound")
    assert "at most 20% above the 5.115 uA of step 1 (budget.branch_margin_pct = 20)" in search.stops[0]


def test_reference_bound_follows_the_step1_current():
    # Twice the capacitor asks twice the reference current; the settle reaches it where a fixed
    # budget of 5 uA held it at 6 uA.
    values = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    values["capacitor"]["total_pf"] = 4.0
    values["budget"]["supply_ua"].update(vi_ref_resistor=11, trim_dac=11, i1=8, i2_steered=44, level=5)
    values["budget"]["supply_limit_ua"] = 120
    doubled = config_file.Config(values, "case.toml")
    op = design.operating_point(doubled)
    search = settle.Settle(doubled, op, start_sizes(), model(1.2 / 20 * 1.8, 0.11 * 2.8 / 20, 1.1 * 40))
    sizes, figures, _ = search.run()
    assert figures.charge_us == pytest.approx(1.15, rel=2e-3)
    assert figures.branches_ua["reference"] == pytest.approx(5.0 * 1.2 * 1.8 / 1.15, rel=2e-3)
    assert search.stops == []


def test_stops_name_each_side():
    found = [settle.Bound(10, 20, "low reason", "high reason")] * 3
    assert settle.stops(found, [19.95, 15, 10.04]) == ["vi_ref.resistor.l stopped at its upper bound 20 um: high reason",
                                                       "vi_ref.tail_resistor.l stopped at its lower bound 10 um: low reason"]


@pytest.mark.parametrize("point", [[19.8, 10.06, 15], [10.06, 19.8, 15]])
def test_points_just_inside_the_bounds_are_free(point):
    found = [settle.Bound(10, 20, "low reason", "high reason")] * 3
    assert settle.stops(found, point) == []


def test_settle_without_room_fails(config, monkeypatch):
    found = [settle.Bound(3, 2, "low reason", "high reason")] + [settle.Bound(1, 2, "a", "b")] * 2
    monkeypatch.setattr(settle, "bounds", lambda *arguments: found)
    search = settle.Settle(config, design.operating_point(config), start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40))
    with pytest.raises(DesignError, match="vi_ref.resistor.l must lie from 3 to 2 um, where low reason and high reason"):
        search.run()



# THE SETTLE STEP OF THE TOOL
def refined_from(committed):
    found = {}
    for cell, groups in committed.items():
        for name, group in groups.items():
            if not group.get("held"):
                found[f"{cell}.{name}"] = design.Size(**{key: group[key] for key in ("w", "l", "ng", "stack", "bends")
                                                         if key in group})
    return found


def settle_on(config, monkeypatch, tmp_path, evaluate):
    """The settle step of the tool with the oscillator runs replaced by a made-up oscillator."""
    committed = sizes_file.read(ROOT / "configs/pwm800k.sizes.toml")
    monkeypatch.setattr(tool, "passive_values", lambda *arguments: {"tt": None})
    monkeypatch.setattr(tool, "hand_values", lambda *arguments: {"charge_us": 1.2, "discharge_us": 0.1})
    monkeypatch.setattr(tool, "write_netlists", lambda *arguments: [])
    monkeypatch.setattr(tool, "simulate", lambda config, steps, jobs, folder: dict(
        zip([job[0] for job in jobs], evaluate([job[3] for job in jobs]))))
    return tool.settle_sizes(config, design.operating_point(config), refined_from(committed), committed, {}, None, tmp_path)


def test_missed_target_at_a_bound_names_the_bound_and_its_key(config, monkeypatch, tmp_path):
    # The charge time asks for 1.5 times the reference current, past the 20% margin of step 1.
    with pytest.raises(tool.CheckError, match=r"the settle missed period \(us\), charge time \(us\).* at tt against a bound: "
                                              r"vi_ref.resistor.l stopped at its lower bound 16.29 um: the reference current "
                                              r"may lie at most 20% above the 5.115 uA of step 1 \(budget.branch_margin_pct = 20\)$"):
        settle_on(config, monkeypatch, tmp_path, model(1.15 / 18.94 * 1.5, 0.1 * 2.95 / 18.94, 1.5 * 28.675))


def test_settle_within_its_bounds_passes(config, monkeypatch, tmp_path):
    final, figures = settle_on(config, monkeypatch, tmp_path, model(1.15 / 18.94 * 1.05, 0.1 * 2.95 / 18.94, 1.5 * 28.675))
    assert figures.charge_us == pytest.approx(1.15, rel=2e-3)
    assert final["vi_ref"]["resistor"]["l"] == pytest.approx(18.94 / 1.05, rel=3e-3)

import pytest

from kohtrim import config as config_file, settle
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
                                 {"amplifier": amplifier_scale / tail, "reference": 5.0 * 20 / resistor}, 2))
        return found
    return evaluate


def test_settle_reaches_every_target(config):
    search = settle.Settle(config, start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40))
    sizes, figures, _ = search.run()
    assert figures.period_us == pytest.approx(1.25, rel=2e-3)
    assert figures.charge_us == pytest.approx(1.15, rel=2e-3)
    assert figures.discharge_us == pytest.approx(0.1, rel=2e-3)
    assert figures.amplifier_ua == pytest.approx(1.5, rel=2e-3)
    assert sizes["vi_ref"]["resistor"]["l"] == pytest.approx(20 * 1.15 / 1.2, rel=2e-3)
    assert len(search.history) <= settle.MAX_EVALUATIONS * (len(settle.VARIABLES) + 1)


def test_settled_sizes_lie_on_the_grid(config):
    sizes, _, _ = settle.Settle(config, start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40)).run()
    for key, field in settle.VARIABLES:
        cell, group = key.split(".")
        value = sizes[cell][group][field]
        assert round(value * 1000) % 5 == 0


def test_amplifier_budget_bounds_the_tail_resistor(config):
    # With a target of 3 uA the budget of 2 uA must stop the tail resistor.
    wanting = config_file.load(ROOT / "configs/pwm800k.toml")
    wanting.amplifier_ua = 3.0
    search = settle.Settle(wanting, start_sizes(), model(1.2 / 20, 0.11 * 2.8 / 20, 1.1 * 40))
    _, figures, _ = search.run()
    assert figures.amplifier_ua == pytest.approx(wanting.supply_budget["vi_ref_amplifier"], rel=2e-3)


def test_reference_budget_bounds_the_resistor(config):
    # This oscillator would need 7.5 uA of reference current, past 5 uA and its 20% margin.
    search = settle.Settle(config, start_sizes(), model(1.2 / 20 * 1.5, 0.11 * 2.8 / 20, 1.1 * 40))
    sizes, figures, _ = search.run()
    assert figures.branches_ua["reference"] == pytest.approx(6.0, rel=2e-3)

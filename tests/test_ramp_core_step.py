import pytest

from spicerun import ROOT, SimulationError, garbled_copy, netlist_copy, run_deck

BENCH = ROOT / "benches/ramp_core_step.sp"
CELL = ROOT / "netlist/pwm800k/ramp_core.spice"
CODES = ("code0", "code31")


def cell_with(tmp_path, replace=(), extra=()):
    return netlist_copy(CELL, tmp_path, replace, extra)


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    return run_deck(BENCH, [CELL], tmp_path_factory.mktemp("ramp_core_step"))


# THE DRAWN CELL
@pytest.mark.parametrize("code", CODES)
def test_schematic_meets_every_row(schematic_tt, code):
    assert 0 < schematic_tt[f"step_{code}_mv"] < 10
    assert 1.0 < schematic_tt[f"dump_level_{code}_v"] < 1.74
    assert schematic_tt[f"sink_margin_{code}_v"] > 0
    assert 0 < schematic_tt[f"im_ripple_{code}_mv"] < 5


def test_headroom_and_drop_of_the_top_code(schematic_tt):
    assert schematic_tt["headroom_code31_v"] > 0
    assert 0 < schematic_tt["dump_drop_code31_mv"] < 50


@pytest.mark.parametrize("code", CODES)
def test_discharge_ends_near_the_trough(schematic_tt, code):
    assert schematic_tt[f"trough_{code}_v"] == pytest.approx(0.524, abs=0.03)


# PLANTED CASES
# NX dumped at VDD with the 97.5 fF of the long route on it, the failing case of the cascode placed in
# the sink bank: 1.5 V above the peak on about 110 fF is some 80 mV on 2 pF.
def test_route_on_a_node_dumped_at_vdd_fails_the_step(tmp_path):
    cell = cell_with(tmp_path, [(r"^XDM2 NX DIS LV LV ", "XDM2 NX DIS VDD VDD ")], ["CNX NX VSS 97.5f"])
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    for code in CODES:
        assert figures[f"step_{code}_mv"] > 10
        assert figures[f"dump_level_{code}_v"] > 1.74


def test_route_on_nx_dumped_at_the_level_keeps_the_step(tmp_path):
    cell = cell_with(tmp_path, extra=["CNX NX VSS 97.5f"])
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    for code in CODES:
        assert figures[f"step_{code}_mv"] < 10


# Without the cascode NS swings between the trough and the level, which the IM ripple rows see.
def test_sink_without_cascode_fails_the_ripple(tmp_path):
    cell = cell_with(tmp_path, [(r"^XMC NX VCAS NS VSS .*$", "RMC NX NS 1")])
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    assert max(figures[f"im_ripple_{code}_mv"] for code in CODES) > 5


# VCAS pulled down by a resistor leaves the sink in the linear region at the trough.
def test_low_cascode_gate_fails_the_sink_margin(tmp_path):
    cell = cell_with(tmp_path, extra=["RLOW VCAS VSS 150k"])
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    assert figures["sink_margin_code31_v"] < 0
    assert figures["headroom_code31_v"] < 0


# INPUTS THAT MUST FAIL
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="no cell netlist"):
        run_deck(BENCH, [tmp_path / "absent.spice"], tmp_path)


@pytest.mark.parametrize("line, garbled", [
    ("meas tran level find v(XDUT.NX) at=49e-9", "meas tran level find v(XDUT.NQ) at=49e-9"),
    ("dc VRAMP 1.0 0.2 -0.005", "dc VRAMQ 1.0 0.2 -0.005"),
])
def test_garbled_bench_fails(tmp_path, line, garbled):
    with pytest.raises(SimulationError):
        run_deck(garbled_copy(BENCH, tmp_path, line, garbled), [CELL], tmp_path / "run")

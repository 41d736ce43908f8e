import shutil
import subprocess
import tomllib

import pytest

from spicerun import ROOT, SimulationError, garbled_copy, run_deck

BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist/pwm800k"
CASES = ROOT / "tests/cases"
FAULTS = ROOT / "tests/faults"
LATCH_ROWS = ("set_ok", "reset_ok", "rst_both_off", "rst_hold", "rst_s_both_off",
              "release_ok", "rst_mid_charge", "rst_mid_discharge")


@pytest.fixture(scope="module")
def latch_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    return run_deck(BENCHES / "rs_latch.sp", [NETLIST / "rs_latch.spice"], folder)


# LATCH BENCH
def test_latch_bench_passes_the_drawn_latch(latch_tt):
    assert {name: latch_tt[name] for name in LATCH_ROWS} == {name: 1.0 for name in LATCH_ROWS}
    assert 0.1 < latch_tt["s_to_dis_ns"] < 1.0


def test_latch_bench_catches_i2_drive_from_q(tmp_path):
    copy = tmp_path / "project"
    (copy / "netlist").mkdir(parents=True)
    shutil.copytree(NETLIST, copy / "netlist/pwm800k")
    patch = FAULTS / "rs_latch_dis_from_q.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    figures = run_deck(BENCHES / "rs_latch.sp", [copy / "netlist/pwm800k/rs_latch.spice"], tmp_path / "run")
    assert figures["rst_both_off"] == 0.0
    assert figures["rst_s_both_off"] == 0.0
    assert figures["set_ok"] == 1.0


# LOOP DELAY AGAINST A KNOWN OFFSET
def test_comp_low_delay_is_offset_over_slope_plus_latch(tmp_path, latch_tt):
    figures = run_deck(BENCHES / "comp_low.sp", [CASES / "ideal_comp_low.spice", NETLIST / "rs_latch.spice"], tmp_path)
    expected = 23e-3 / 11.5e6 * 1e9 + latch_tt["s_to_dis_ns"]
    assert figures["delay_ns"] == pytest.approx(expected, abs=0.15)


def test_comp_high_delay_is_offset_over_slope_plus_latch(tmp_path, latch_tt):
    figures = run_deck(BENCHES / "comp_high.sp", [CASES / "ideal_comp_high.spice", NETLIST / "rs_latch.spice"], tmp_path)
    expected = 10e-3 / 1e6 * 1e9 + latch_tt["r_to_chgb_ns"]
    assert figures["delay_ns"] == pytest.approx(expected, abs=0.3)
    assert figures["release_ns"] == pytest.approx(-10e-3 / 11.5e6 * 1e9, abs=0.1)


# SUPPLY INCLUDES THE BIAS INPUT
def test_comp_low_supply_counts_load_and_bias(tmp_path):
    figures = run_deck(BENCHES / "comp_low.sp", [CASES / "ideal_comp_low.spice", NETLIST / "rs_latch.spice"], tmp_path)
    assert figures["supply_ua"] == pytest.approx(5 + 0.5, abs=0.05)


def test_comp_high_supply_counts_load_and_bias(tmp_path):
    figures = run_deck(BENCHES / "comp_high.sp", [CASES / "ideal_comp_high.spice", NETLIST / "rs_latch.spice"], tmp_path)
    assert figures["supply_ua"] == pytest.approx(5 + 0.25, abs=0.05)


# SUPPLY BUDGET
def test_comp_low_supply_within_its_budget(tmp_path):
    budget = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())["budget"]["supply_ua"]["comp_low"]
    figures = run_deck(BENCHES / "comp_low.sp", [NETLIST / "comp_low.spice", NETLIST / "rs_latch.spice"], tmp_path)
    assert figures["supply_ua"] <= budget


# INPUTS THAT MUST FAIL
def test_stuck_comparator_gives_no_delay(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(BENCHES / "comp_low.sp", [CASES / "stuck_comp_low.spice", NETLIST / "rs_latch.spice"], tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="no cell netlist"):
        run_deck(BENCHES / "comp_low.sp", [tmp_path / "absent.spice"], tmp_path)


def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(BENCHES / "comp_low.sp", [NETLIST / "rs_latch.spice"], tmp_path)


def test_garbled_bench_fails(tmp_path):
    garbled = garbled_copy(BENCHES / "rs_latch.sp", tmp_path, ".tran 50p 900n", ".tran fifty 900n")
    with pytest.raises(SimulationError):
        run_deck(garbled, [NETLIST / "rs_latch.spice"], tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice"):
        run_deck(BENCHES / "rs_latch.sp", [NETLIST / "rs_latch.spice"], tmp_path / "run")


# LATCH LEVEL LIMITS
SHIFTED_LATCH = """
.subckt rs_latch S R RST CLK CHGB DIS VDD VSS
XCORE S R RST CLKI CHGBI DIS VDD VSS rs_latch_core
BCLK CLK VSS V={{V(CLKI)*(1-{clk_drop})}}
BCHGB CHGB VSS V={{V(CHGBI)*(1-{chgb_lift})+{chgb_lift}*V(VDD)}}
.ends
"""


@pytest.mark.parametrize("clk_drop, chgb_lift, expected", [
    (0.0, 0.09, 1.0),
    (0.0, 0.11, 0.0),
    (0.09, 0.0, 1.0),
    (0.11, 0.0, 0.0),
])
def test_set_level_limits(tmp_path, clk_drop, chgb_lift, expected):
    core = (NETLIST / "rs_latch.spice").read_text().replace(".subckt rs_latch ", ".subckt rs_latch_core ")
    cell = tmp_path / "shifted.spice"
    cell.write_text(core + SHIFTED_LATCH.format(clk_drop=clk_drop, chgb_lift=chgb_lift))
    figures = run_deck(BENCHES / "rs_latch.sp", [cell], tmp_path / "run")
    assert figures["set_ok"] == expected


# OFFSET BENCH
def test_offset_bench_reads_known_offsets_with_their_sign(tmp_path):
    figures = run_deck(BENCHES / "comp_offset.sp", [CASES / "ideal_comp_high.spice", CASES / "ideal_comp_low.spice"], tmp_path)
    assert figures["high_offset_mv"] == pytest.approx(10, abs=0.2)
    assert figures["low_offset_mv"] == pytest.approx(23, abs=0.2)


def test_offset_bench_fails_on_a_stuck_comparator(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(BENCHES / "comp_offset.sp", [CASES / "ideal_comp_high.spice", CASES / "stuck_comp_low.spice"], tmp_path)

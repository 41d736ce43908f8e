import os
import shutil
import subprocess
import sys

import pytest

from spicerun import ROOT, kit_models, run_deck

BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist/pwm800k"
FAULTS = ROOT / "tests/faults"


@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "passives.spice"
    models = kit_models() / "models"
    path.write_text(f".lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerCAP.lib cap_typ\n")
    return path


@pytest.fixture(scope="module")
def self_biased(tmp_path_factory):
    """The schematic of every cell, with the vi_ref of the planted self-biased tail."""
    copy = tmp_path_factory.mktemp("self_biased")
    shutil.copytree(NETLIST, copy / "netlist/pwm800k")
    subprocess.run(["patch", "-s", "-p1", "-i", str(FAULTS / "vi_ref_self_biased.patch")], cwd=copy, check=True)
    return sorted((copy / "netlist/pwm800k").glob("*.spice"))


def cells():
    return sorted(NETLIST.glob("*.spice"))


def released(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "kohtrim.powerup", "--held"], capture_output=True, text=True,
                            cwd=ROOT, env=environment)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.splitlines())}


# NODESET OPERATING POINT
def test_nodeset_op_lands_on_the_default_operating_point(tmp_path, passives):
    figures = run_deck(BENCHES / "nodeset.sp", [passives, *cells()], tmp_path)
    assert figures["reference_ratio"] == pytest.approx(1, abs=1e-3)
    assert figures["default_fb_v"] == pytest.approx(0.57, abs=0.005)


@pytest.mark.xfail(strict=True, reason="ngspice lets the nodeset go after its first iterations, and the operating "
                   "point of the self-biased vi_ref converges to the normal solution although its zero-current "
                   "state holds for 3 us in the zero_start bench; the nodeset row alone does not show that no "
                   "second solution exists")
def test_nodeset_op_finds_the_zero_state_of_a_self_biased_reference(tmp_path, passives, self_biased):
    figures = run_deck(BENCHES / "nodeset.sp", [passives, *self_biased], tmp_path)
    assert figures["reference_ratio"] < 0.5


# RELEASE FROM ZERO CURRENT
def test_reference_leaves_a_held_zero_state(tmp_path, passives):
    run_deck(BENCHES / "zero_start.sp", [passives, *cells()], tmp_path)
    assert released(tmp_path)["reference_us"] < 0.5


def test_self_biased_reference_stays_at_zero(tmp_path, passives, self_biased):
    run_deck(BENCHES / "zero_start.sp", [passives, *self_biased], tmp_path)
    figures = released(tmp_path)
    assert "reference_us" not in figures
    assert figures["reference_error_pct"] > 99

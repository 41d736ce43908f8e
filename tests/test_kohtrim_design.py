import re
import subprocess
import sys
import tomllib

import pytest

from kohtrim import config as config_file, design, passives
from kohtrim import kit as kits
from kohtrim.config import Corner
from kohtrim.equations import DesignError, tile_capacitance
from kohtrim.gmid import Table
from kohtrim.spice import run_ngspice
from conftest import ROOT

KIT = kits.kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def config():
    return config_file.load(ROOT / "configs/pwm800k.toml")


# OPERATING POINT
def test_operating_point_of_pwm800k(config):
    op = design.operating_point(config)
    assert (op.i1, op.i2) == (pytest.approx(2e-6), pytest.approx(23e-6))
    assert op.sink_units == 23
    assert op.master == pytest.approx(4e-6)
    assert op.reference == pytest.approx(4e-6 * 78 / 61)
    assert op.resistor == pytest.approx(0.57 / (4e-6 * 78 / 61))


def test_mirror_stages_of_pwm800k(config):
    op = design.operating_point(config)
    mirrors = design.mirrors(op, config)
    assert mirrors["nmos"][2] == [(pytest.approx(4e-6), pytest.approx(2e-6)), (pytest.approx(4e-6), pytest.approx(23e-6))]


# TILES AND THE RAMP LOADS
def config_with_loads(ramp, comparator, wiring, total_pf=2.0, tiles=25):
    values = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    values["load"].update(ramp_ff=ramp, comparator_ff=comparator, wiring_ff=wiring)
    values["capacitor"].update(total_pf=total_pf, tiles=tiles)
    return config_file.Config(values, "case.toml")


def tile_ff(config):
    groups = {group.key: group for group in design.groups(config, design.operating_point(config))}
    return groups["cap_array.tile"].capacitance * 1e15


def test_tile_by_hand():
    # (2000 - 50 - 150 - 28) fF over 25 tiles
    assert tile_ff(config_with_loads(50, 150, 28)) == pytest.approx(70.88)


def test_tile_without_wiring_keeps_the_other_loads():
    assert tile_ff(config_with_loads(50, 150, 0)) == pytest.approx(72.0)


def test_wiring_just_inside_the_total_leaves_a_tile():
    assert tile_ff(config_with_loads(50, 150, 1799.5)) == pytest.approx(0.02)


@pytest.mark.parametrize("wiring", [1800, 1800.5])
def test_wiring_that_takes_the_rest_is_refused_on_loading(wiring):
    with pytest.raises(config_file.ConfigError, match=f"add up to {200 + wiring:g} fF, which leaves no room for the tiles"):
        config_with_loads(50, 150, wiring)


# MIRROR LENGTH AND STACK
def flat_rows(per_width_at):
    """A table whose current density at gm/ID 5 is per_width_at[length], flat in Vds."""
    rows = []
    for length, per_width in per_width_at.items():
        for vds in (0.5, 1.0, 1.5):
            for vgs, gm_id in ((0.7, 10.0), (0.9, 5.0), (1.1, 3.0)):
                rows.append((length, vgs, vds, per_width * (vgs / 0.9) ** 2, gm_id, 0.01))
    return rows


def test_shortest_length_within_the_density_is_taken():
    table = Table(flat_rows({1.0: 4e-6, 4.0: 1e-6, 10.0: 0.4e-6}))
    # 1e-6 A/um over 4 um is 0.25 uA/um2, inside 0.3.
    assert design.mirror_length(table, 5.0, 1.0, 0.3e-6, 0.45)[:2] == (4.0, 1)


def test_stack_past_the_longest_length():
    table = Table(flat_rows({1.0: 4e-6, 10.0: 0.4e-6}))
    # One 10 um device gives 0.04 uA/um2; two in series 0.01; the limit is 0.02.
    length, stack, per_width = design.mirror_length(table, 5.0, 1.0, 0.02e-6, 0.45)
    assert (length, stack) == (10.0, 2)
    assert per_width == pytest.approx(0.2e-6)


def test_density_out_of_reach_fails():
    table = Table(flat_rows({10.0: 0.4e-6}))
    with pytest.raises(DesignError, match="no length or stack"):
        design.mirror_length(table, 5.0, 1.0, 1e-12, 0.45)


# TRIM CODES
def test_code_factors_of_pwm800k(config):
    assert design.code_factor(config, 0) == pytest.approx(47 / 61)
    assert design.code_factor(config, config.nominal_code) == 1
    assert design.code_factor(config, design.top_code(config)) == pytest.approx(78 / 61)


def test_step_bench_runs_the_currents_of_code_0_and_the_top_code(config):
    text = (ROOT / "benches/ramp_core_step.sp").read_text()
    found = [float(eval(expression)) for expression in re.findall(r"let scale = ([\d /]+)$", text, re.MULTILINE)]
    assert found == [pytest.approx(design.code_factor(config, 0)),
                     pytest.approx(design.code_factor(config, design.top_code(config)))]


# BIAS DIODES
def test_shortest_diode_of_the_least_width():
    table = Table(flat_rows({1.0: 4e-6, 4.0: 1e-6, 10.0: 0.4e-6}))
    # 2 uA at 4 uA/um is 0.5 um wide, the least width; a little less current needs the next length.
    assert design.diode_size(table, 2e-6, 0.9, 0.45) == (1.0, pytest.approx(0.5), 1)
    assert design.diode_size(table, 1.99e-6, 0.9, 0.45) == (4.0, pytest.approx(1.99), 1)


def test_diode_stacks_past_the_longest_length():
    table = Table(flat_rows({1.0: 4e-6, 10.0: 2e-6}))
    assert design.diode_size(table, 0.6e-6, 0.9, 0.45) == (10.0, pytest.approx(0.6), 2)


def test_diode_out_of_reach_fails():
    table = Table(flat_rows({10.0: 1e-3}))
    with pytest.raises(DesignError, match="no diode"):
        design.diode_size(table, 1e-9, 0.9, 0.45)


# PASSIVES AGAINST THE HAND VALUES
def test_rppd_and_cmim_against_the_hand_values(tmp_path, config):
    models = KIT.model_folder()
    resistor = {"w": 0.5, "l": 20.0, "bends": 0}
    tile = {"w": 7.25, "l": 7.25}
    run = passives.run(KIT, "passives", KIT.corner_lines(Corner("tt", "tt", "typ", "typ", 27), models), [resistor], tile)
    values = passives.read(run_ngspice(run, tmp_path / "passives", models), 1)
    # 260 ohm a square over 40 squares, within the head and width terms of the model
    assert values.resistances[0] == pytest.approx(260 * 20 / 0.5, rel=0.03)
    assert values.tile_farad * 1e15 == pytest.approx(tile_capacitance(7.25, config.area_ff_um2, config.edge_ff_um), rel=0.01)


# COMMAND LINE
def kohtrim(*arguments):
    return subprocess.run([sys.executable, "-m", "kohtrim", *arguments], capture_output=True, text=True, cwd=ROOT)


def test_command_on_a_missing_configuration_fails(tmp_path):
    run = kohtrim("size", str(tmp_path / "none.toml"), "--check")
    assert run.returncode == 1
    assert "is missing" in run.stderr


def test_command_on_an_unknown_kit_fails(tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text((ROOT / "configs/pwm800k.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    run = kohtrim("netlist", str(path), "--out", str(tmp_path / "out"))
    assert run.returncode == 1
    assert "unknown kit 'nokit'" in run.stderr
    assert not (tmp_path / "out").exists()


# KIT COEFFICIENTS
def test_pelgrom_coefficients_of_the_kit():
    coefficients = KIT.mismatch()
    assert coefficients[KIT.nmos] == {"avt_mv_um": pytest.approx(7.0), "abeta_pct_um": pytest.approx(0.5),
                                      "dw_um": pytest.approx(0.003), "dl_um": pytest.approx(0.003)}
    assert coefficients[KIT.pmos] == {"avt_mv_um": pytest.approx(4.5), "abeta_pct_um": pytest.approx(0.4),
                                      "dw_um": pytest.approx(0.003), "dl_um": pytest.approx(0.003)}


def test_mismatch_file_without_a_coefficient_fails(tmp_path):
    text = (KIT.model_folder() / KIT.mismatch_library).read_text()
    (tmp_path / KIT.mismatch_library).write_text(text.replace("sg13g2_hv_pmos_delvto_mm", "sg13g2_hv_pmos_other"))
    with pytest.raises(kits.KitError, match="sg13g2_hv_pmos_delvto_mm"):
        KIT.mismatch(tmp_path)

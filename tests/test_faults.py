import os
import shutil
import subprocess
import sys
import tomllib

from conftest import ROOT

PATCH = ROOT / "tests/faults/discharge_half_width.patch"


def test_half_width_patch_halves_the_sink_units_alone(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    shutil.copytree(ROOT / "configs", tmp_path / "configs")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True)
    settled, planted = (tomllib.loads((root / "configs/pwm800k.sizes.toml").read_text()) for root in (ROOT, tmp_path))
    assert planted["ramp_core"]["sink"]["w"] == settled["ramp_core"]["sink"]["w"] / 2
    planted["ramp_core"]["sink"]["w"] = settled["ramp_core"]["sink"]["w"]
    assert planted == settled


def test_netlists_from_the_patched_sizes_differ_in_the_sink_units_alone(tmp_path):
    shutil.copytree(ROOT / "configs", tmp_path / "configs")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    for name, root in (("settled", ROOT), ("planted", tmp_path)):
        subprocess.run([sys.executable, "-m", "kohtrim", "netlist", "configs/pwm800k.toml", "--out",
                        str(tmp_path / name)], cwd=root, env=environment, check=True, capture_output=True)
    changed = []
    for settled in sorted((tmp_path / "settled").glob("*.spice")):
        before = settled.read_text().splitlines()
        after = (tmp_path / "planted" / settled.name).read_text().splitlines()
        assert len(before) == len(after)
        changed += [(settled.name, old, new) for old, new in zip(before, after) if old != new]
    assert changed
    for cell, old, new in changed:
        assert cell == "ramp_core.spice" and old.startswith("XMS")
        assert old.replace("w=2.95u", "w=1.475u") == new

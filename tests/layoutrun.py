import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def kit_environment():
    return dict(os.environ, PDK="ihp-sg13g2",
                KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))


def build_device_library(output, netlists=ROOT / "netlist/pwm800k"):
    """The device library of every netlist in the folder, written by layout/devices.py."""
    subprocess.run(["klayout", "-zz", "-rd", f"netlists={netlists}", "-rd", f"output={output}",
                    "-r", str(ROOT / "layout/devices.py")], check=True, env=kit_environment(), cwd=ROOT)
    return output

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kohtrim.powerup import reference as settling  # noqa: E402
from kohtrim.waves import WaveError, Waves  # noqa: E402

START_LIMIT = 1  # % of the operating point


def powerup(waves):
    """Figures of a power-up run: the reference current against its operating-point value."""
    reference, target = waves["reference"], waves["target"]
    final = target[0]
    if final <= 0 or any(value != final for value in target):
        raise WaveError(f"{waves.name}: the operating-point current must be one positive value, not {final:g}")
    if abs(reference[0]) > START_LIMIT / 100 * final:
        raise WaveError(f"{waves.name}: the run starts at {reference[0]:g} uA, not from 0 V on every node")
    found, _ = settling(waves.time, reference, final)
    figures = {"powerup_ok": int("reference_us" in found), "powerup_error_pct": found["reference_error_pct"]}
    if "reference_us" in found:
        figures["powerup_settle_us"] = found["reference_us"]
    return figures


def main(argv):
    if len(argv) != 1:
        print("usage: vi_ref_post.py", file=sys.stderr)
        return 2
    try:
        figures = powerup(Waves.read(Path(os.environ["SIGNOFF_DIR"]) / "powerup.txt"))
    except (KeyError, WaveError) as error:
        print(f"vi_ref_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

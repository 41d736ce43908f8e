import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from kohtrim.waves import WaveError, Waves, comp_low_cycle, comp_low_reset  # noqa: E402


def main(argv):
    if len(argv) < 2 or argv[1] not in ("cycle", "reset") or (argv[1] == "reset" and len(argv) != 3):
        print("usage: comp_low_post.py cycle | reset RELEASE_S", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        waves = Waves.read(folder / "waves.txt")
        figures = comp_low_cycle(waves, vdd) if argv[1] == "cycle" else comp_low_reset(waves, vdd, float(argv[2]))
    except (KeyError, ValueError, WaveError) as error:
        print(f"comp_low_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

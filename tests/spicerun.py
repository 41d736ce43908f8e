import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")


class SimulationError(RuntimeError):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2/libs.tech/ngspice"
    if not (models / "models/cornerMOShv.lib").is_file():
        raise SimulationError(f"the kit's ngspice models are missing under {models}")
    return models


def run_deck(deck, cells, folder, corner="tt", temp=27):
    """Run a bench deck standalone on the given cell netlists and return its figures by name."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on the PATH")
    models = kit_models()
    deck = Path(deck)
    if not deck.is_file():
        raise SimulationError(f"no bench deck {deck}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(models / ".spiceinit", folder / ".spiceinit")
    title, *body = deck.read_text().splitlines()
    lines = [title, f".lib {models}/models/cornerMOShv.lib mos_{corner}", f".temp {temp}"]
    for cell in cells:
        cell = Path(cell)
        if not cell.is_file():
            raise SimulationError(f"no cell netlist {cell}")
        lines.append(f".include {cell.resolve()}")
    (folder / "run.sp").write_text("\n".join(lines + body) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300,
    )
    output = result.stdout + result.stderr
    (folder / "run.out").write_text(output)
    errors = [line for line in output.splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {deck.name}: {(errors or [output[-400:]])[0]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{deck.name}: {match.group(1)} = {match.group(2)}") from None
    if not figures:
        raise SimulationError(f"{deck.name} printed no figures")
    return figures


def garbled_copy(deck, folder, line, replacement):
    """A copy of a bench deck in folder with one of its lines replaced."""
    text = Path(deck).read_text()
    if line not in text:
        raise ValueError(f"{Path(deck).name} has no line {line!r}")
    copy = Path(folder) / "garbled.sp"
    copy.write_text(text.replace(line, replacement))
    return copy


def netlist_copy(cell, folder, replace=(), extra=()):
    """A copy of a cell netlist in folder, with lines replaced by pattern, each found once, and lines added
    before its .ends."""
    text = Path(cell).read_text()
    for pattern, line in replace:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{Path(cell).name}: {pattern!r} matches {count} lines, not one")
    copy = Path(folder) / Path(cell).name
    copy.write_text(text.replace(".ends", "\n".join(extra) + "\n.ends"))
    return copy

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from spicerun import ROOT, SimulationError, kit_models, run_deck
from layoutrun import kit_environment

sys.path.insert(0, str(ROOT / "layout"))

import cap_array  # noqa: E402
import draw  # noqa: E402
import layers  # noqa: E402
from netlist import read_subcircuit  # noqa: E402

NETLIST = ROOT / "netlist/pwm800k/cap_array.spice"
BENCH = ROOT / "benches/cap_array.sp"
CASES = ROOT / "tests/cases"
PATCH = ROOT / "tests/faults/cmim_spacing_cut.patch"
RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


def kit_rule(name):
    return json.loads((Path(os.environ["PDK_ROOT"]) / RULES).read_text())["drc_rules"][name]


def hand_capacitance_pf(netlist):
    capacitor = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())["capacitor"]
    total = 0.0
    for tile in read_subcircuit(netlist).passives:
        width, length = tile.width_nm / 1000, tile.length_nm / 1000
        total += capacitor["area_ff_um2"] * width * length + capacitor["edge_ff_um"] * 2 * (width + length)
    return total / 1000


# BENCH
@pytest.fixture
def cap_models(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(f".lib {kit_models()}/models/cornerCAP.lib cap_typ\n")
    return path


def test_bench_gives_the_hand_value_of_the_tiles(tmp_path, cap_models):
    figures = run_deck(BENCH, [cap_models, NETLIST], tmp_path / "run")
    hand = hand_capacitance_pf(NETLIST)
    config = tomllib.loads((ROOT / "configs/pwm800k.toml").read_text())
    loads = config["load"]
    budget = config["capacitor"]["total_pf"] - (loads["ramp_ff"] + loads["comparator_ff"] + loads["wiring_ff"]) / 1000
    assert hand == pytest.approx(budget, abs=0.005)
    assert figures["cap_pf"] == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("farads, expected", [("1p", 1.0), ("2p", 2.0)])
def test_bench_reads_an_ideal_capacitor(tmp_path, farads, expected):
    cell = tmp_path / "cap_array.spice"
    cell.write_text((CASES / "ideal_cap_array.spice").read_text().replace(" 1p", f" {farads}"))
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    assert figures["cap_pf"] == pytest.approx(expected, rel=0.005)


def test_ramp_held_under_vl_gives_no_figure(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(BENCH, [CASES / "leaky_cap_array.spice"], tmp_path)


def test_capacitance_row_follows_the_hand_value():
    rows = tomllib.loads((ROOT / "signoff/pwm800k.toml").read_text())["spec"]
    row = next(row for row in rows if row["figure"] == "cap_array.cap_pf")
    hand = hand_capacitance_pf(NETLIST)
    assert row["min"] == pytest.approx(0.9 * hand, abs=0.001)
    assert row["max"] == pytest.approx(1.1 * hand + 0.045, abs=0.001)


# LEAST MIM SPACE
def mim_boxes(path, cell_name):
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    number, datatype = layers.layer("MIM")
    flat = cells[cell_name].copy(f"{cell_name}_flat").flatten()
    return [polygon.bounding_box() for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def least_space(boxes):
    """The least Euclidean distance between any two of the boxes, 0 where they touch or overlap."""
    if len(boxes) < 2:
        raise ValueError("a space needs two boxes")
    least = math.inf
    for index, ((ax0, ay0), (ax1, ay1)) in enumerate(boxes):
        for (bx0, by0), (bx1, by1) in boxes[index + 1:]:
            dx = max(bx0 - ax1, ax0 - bx1, 0)
            dy = max(by0 - ay1, ay0 - by1, 0)
            least = min(least, math.hypot(dx, dy))
    return least


@pytest.mark.parametrize("gap, meets", [(0.6, True), (0.595, False)])
def test_least_space_against_mim_b_in_both_orders(gap, meets):
    left, right = ((0, 0), (5, 5)), ((5 + gap, 0), (10 + gap, 5))
    far = ((40, 40), (45, 45))
    for boxes in ([left, right, far], [far, right, left]):
        assert (round(least_space(boxes), 6) >= kit_rule("Mim_b")) is meets


def test_least_space_is_euclidean_across_a_corner():
    assert least_space([((0, 0), (1, 1)), ((1.3, 1.4), (2, 2))]) == pytest.approx(0.5)


def test_least_space_of_one_box_fails():
    with pytest.raises(ValueError):
        least_space([((0, 0), (1, 1))])


# LAYOUT
def draw_array(device_library, output, netlist=NETLIST, script=ROOT / "layout/cap_array.py"):
    return subprocess.run([sys.executable, str(script), "--library", str(device_library), "--netlist", str(netlist),
                           "--output", str(output)], capture_output=True, text=True, env=kit_environment(), cwd=ROOT)


@pytest.fixture(scope="module")
def array_gds(tmp_path_factory, device_library):
    folder = tmp_path_factory.mktemp("cap_array")
    run = draw_array(device_library, folder)
    assert run.returncode == 0, run.stderr
    return folder / "cap_array.gds"


def test_one_placement_per_tile(array_gds):
    cells = {cell.name: cell for cell in gdstk.read_gds(str(array_gds)).cells}
    tiles = read_subcircuit(NETLIST).passives
    references = cells["cap_array"].references
    assert len(tiles) == 25
    assert Counter(reference.cell.name for reference in references) == Counter(tile.cell_name for tile in tiles)
    assert len({tuple(reference.origin) for reference in references}) == 25


def test_mim_space_meets_mim_b_with_margin(array_gds):
    boxes = mim_boxes(array_gds, "cap_array")
    assert len(boxes) == 25
    assert least_space(boxes) == pytest.approx(cap_array.MIM_SPACE)
    assert cap_array.MIM_SPACE >= 2 * kit_rule("Mim_b")


def test_ports_are_labelled(array_gds):
    assert Counter(draw.pin_labels(array_gds, "cap_array")) == Counter(read_subcircuit(NETLIST).ports)


def test_planted_spacing_cut_breaks_mim_b(tmp_path, device_library, array_gds):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "layout", copy / "layout")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=copy, check=True)
    run = draw_array(device_library, tmp_path, script=copy / "layout/cap_array.py")
    assert run.returncode == 0, run.stderr
    cut = sorted(mim_boxes(tmp_path / "cap_array.gds", "cap_array"))
    whole = sorted(mim_boxes(array_gds, "cap_array"))
    moved = [box for box in cut if box not in whole]
    assert len(moved) == 1
    assert least_space(cut) < kit_rule("Mim_b")
    assert least_space([box for box in cut if box not in moved]) == pytest.approx(cap_array.MIM_SPACE)


# NETLISTS THAT MUST FAIL
def edited_netlist(tmp_path, edit):
    lines = NETLIST.read_text().splitlines()
    path = tmp_path / "cap_array.spice"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def drop_tile(lines):
    return [line for line in lines if not line.startswith("XC25 ")]


def add_tile(lines):
    extra = next(line for line in lines if line.startswith("XC25 ")).replace("XC25 ", "XC26 ")
    return lines[:-1] + [extra, lines[-1]]


def swap_plates(lines):
    return [line.replace("XC7 RAMP VSS", "XC7 VSS RAMP") for line in lines]


def widen_tile(lines):
    return [re.sub(r"w=\S+ l=\S+", "w=7.5u l=7.5u", line) if line.startswith("XC3 ") else line for line in lines]


def repeat_name(lines):
    return [line.replace("XC9 ", "XC8 ") for line in lines]


@pytest.mark.parametrize("edit, message", [
    (drop_tile, "24 tiles"),
    (add_tile, "26 tiles"),
    (swap_plates, "XC7 must have its top plate on RAMP"),
    (widen_tile, "the tiles differ in size"),
    (repeat_name, "a tile name repeats"),
])
def test_netlist_that_differs_from_the_array_fails(tmp_path, device_library, edit, message):
    run = draw_array(device_library, tmp_path, edited_netlist(tmp_path, edit))
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "cap_array.gds").exists()


def test_missing_netlist_fails(tmp_path, device_library):
    run = draw_array(device_library, tmp_path, tmp_path / "none.spice")
    assert run.returncode != 0
    assert "none.spice is missing" in run.stderr
    assert not (tmp_path / "cap_array.gds").exists()

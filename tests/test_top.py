import math
import shutil
import subprocess
import sys
from collections import Counter

import gdstk
import numpy
import pytest

from layoutrun import kit_environment
from spicerun import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
import top  # noqa: E402
from netlist import read_subcircuit  # noqa: E402

NETLISTS = ROOT / "netlist/pwm800k"
TOP = "pwm800k_osc"
PATCH = ROOT / "tests/faults/ramp_input_open.patch"


def draw_cell(script, netlist, library, cells, output):
    return subprocess.run([sys.executable, str(script), "--netlist", str(netlist), "--library", str(library),
                           *(["--cells", str(cells)] if cells else []), "--output", str(output)],
                          capture_output=True, text=True, env=kit_environment(), cwd=ROOT)


@pytest.fixture(scope="module")
def cell_folder(tmp_path_factory, device_library):
    folder = tmp_path_factory.mktemp("cells")
    for cell in top.DRAWN:
        run = draw_cell(ROOT / f"layout/{cell}.py", NETLISTS / f"{cell}.spice", device_library, None, folder)
        assert run.returncode == 0, run.stderr
    return folder


@pytest.fixture(scope="module")
def top_gds(cell_folder, device_library):
    run = draw_cell(ROOT / "layout/top.py", NETLISTS / f"{TOP}.spice", device_library, cell_folder, cell_folder)
    assert run.returncode == 0, run.stderr
    return cell_folder / f"{TOP}.gds"


def references(path):
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    return cells


def matrix(reference):
    """The 2 x 2 turn of a reference, reflection first."""
    cosine, sine = round(math.cos(reference.rotation)), round(math.sin(reference.rotation))
    turn = numpy.array([[cosine, -sine], [sine, cosine]])
    return turn @ numpy.diag([1, -1 if reference.x_reflection else 1])


# THE DRAWN TOP
def test_every_port_is_labelled_once(top_gds):
    ports = read_subcircuit(NETLISTS / f"{TOP}.spice").ports
    assert Counter(draw.pin_labels(top_gds, TOP)) == Counter(ports)


def test_every_drawn_cell_is_placed_once(top_gds):
    cells = references(top_gds)
    placed = Counter(reference.cell.name for reference in cells[TOP].references)
    assert all(placed[cell] == 1 for cell in top.DRAWN)


def test_master_copies_are_turned_as_the_reference_diodes(top_gds):
    cells = references(top_gds)
    master = read_subcircuit(NETLISTS / f"{TOP}.spice").device("XMM1").cell_name
    diode = read_subcircuit(NETLISTS / "vi_ref.spice").device("XMR1").cell_name
    assert master != diode
    vi_ref = next(reference for reference in cells[TOP].references if reference.cell.name == "vi_ref")
    diodes = [matrix(vi_ref) @ matrix(reference) for reference in cells["vi_ref"].references
              if reference.cell.name == diode]
    copies = [matrix(reference) for reference in cells[TOP].references if reference.cell.name == master]
    assert len(diodes) == 6 and len(copies) == 6
    for turned in diodes + copies:
        assert (turned == copies[0]).all()


def test_top_without_a_drawn_cell_fails(tmp_path, cell_folder, device_library):
    folder = tmp_path / "cells"
    shutil.copytree(cell_folder, folder)
    (folder / "comp_low.gds").unlink()
    run = draw_cell(ROOT / "layout/top.py", NETLISTS / f"{TOP}.spice", device_library, folder, tmp_path)
    assert run.returncode != 0
    assert "comp_low.gds is missing" in run.stderr


def test_netlist_without_a_master_copy_fails(tmp_path, cell_folder, device_library):
    for path in NETLISTS.glob("*.spice"):
        shutil.copy(path, tmp_path)
    netlist = tmp_path / f"{TOP}.spice"
    netlist.write_text("".join(line for line in netlist.read_text().splitlines(True)
                               if not line.startswith("XMM4 ")))
    run = draw_cell(ROOT / "layout/top.py", netlist, device_library, cell_folder, tmp_path)
    assert run.returncode != 0
    assert "XMM4" in run.stderr


def test_garbled_top_netlist_fails(tmp_path, cell_folder, device_library):
    netlist = tmp_path / f"{TOP}.spice"
    netlist.write_text(f".subckt {TOP} VDD VSS\nXMM1 IM PB VDD VDD sg13_hv_pmos w=4.99u\n.ends\n")
    run = draw_cell(ROOT / "layout/top.py", netlist, device_library, cell_folder, tmp_path)
    assert run.returncode != 0
    assert "no l= given" in run.stderr


# THE SPACING GUARD
def guarded(shapes):
    guard = top.Top.__new__(top.Top)
    guard.shapes, guard.placed, guard.allowed = shapes, [], {}
    return guard


@pytest.mark.parametrize("gap, fails", [(0.235, True), (0.24, False)])
@pytest.mark.parametrize("first, second", [("RAMP", "DIS"), ("DIS", "RAMP")])
def test_guard_holds_metal3_space(gap, fails, first, second):
    shapes = [(first, "Metal3", (0.0, 0.0, 1.0, 0.3)), (second, "Metal3", (1.0 + gap, 0.0, 2.0, 0.3))]
    if fails:
        with pytest.raises(SystemExit, match=f"Metal3: {first}"):
            guarded(shapes).check()
    else:
        guarded(shapes).check()


def test_guard_lets_one_net_touch_itself():
    guarded([("RAMP", "Metal4", (0.0, 0.0, 1.0, 0.3)), ("RAMP", "Metal4", (1.0, 0.0, 2.0, 0.3))]).check()


def test_guard_holds_via_space():
    shapes = [("S", "Via2", (0.0, 0.0, 0.19, 0.19)), ("R", "Via2", (0.4, 0.0, 0.59, 0.19))]
    with pytest.raises(SystemExit, match="Via2: S"):
        guarded(shapes).check()


def test_pin_inside_a_cell_has_no_side(cell_folder):
    low = top.Drawn(gdstk.read_gds(str(cell_folder / "comp_low.gds")).top_level()[0], {}).at(0, 0)
    assert low.side("INN") == "left"
    with pytest.raises(SystemExit, match="IBP pin lies"):
        low.side("IBP")


# PLANTED FAULT
def test_planted_open_ramp_input_leaves_the_comp_low_stack_alone(tmp_path, cell_folder, device_library, top_gds):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "layout", copy / "layout")
    head = PATCH.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug")
    subprocess.run(["patch", "-s", "-p1", "-i", str(PATCH)], cwd=copy, check=True)
    output = tmp_path / "gds"
    run = draw_cell(copy / "layout/top.py", NETLISTS / f"{TOP}.spice", device_library, cell_folder, output)
    assert run.returncode == 0, run.stderr
    whole, cut = (metal4_boxes(path) for path in (top_gds, output / f"{TOP}.gds"))
    missing = whole - cut
    assert len(missing) == 1 and len(cut - whole) == 1
    (gone,) = missing
    (shorter,) = cut - whole
    assert gone[0] == shorter[0] and gone[2] == shorter[2] and gone[3] == shorter[3] and gone[1] < shorter[1]


def metal4_boxes(path):
    cell = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}[TOP]
    number, datatype = top.layers.layer("Metal4")
    return {tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
            for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)}

import os
import subprocess
import sys
from collections import Counter

import gdstk
import pytest

from spicerun import ROOT, SimulationError, kit_models, run_deck
from layoutrun import kit_environment

sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
import layers  # noqa: E402
from netlist import read_subcircuit  # noqa: E402

BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist/pwm800k/vi_ref.spice"
CASES = ROOT / "tests/cases"
POST = BENCHES / "vi_ref_post.py"
VDD = 3.3
VL = 0.57


def rppd_ohm(length_um, width_um, bends):
    """The kit's rppd at the typical sheet resistance: its subcircuit's effective length and width, the
    model's own 6 nm of extra width, and rzspec/w at each end."""
    length = (bends + 1) * length_um + (2 / 1.85 * (width_um + 0.006) + 0.18) * bends
    return 260 * length / (width_um + 0.012) + 2 * 35 / width_um


@pytest.fixture(scope="module")
def resistors(tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "resistors.spice"
    path.write_text(f".lib {kit_models()}/models/cornerRES.lib res_typ\n")
    return path


@pytest.fixture(scope="module")
def schematic(tmp_path_factory, resistors):
    folder = tmp_path_factory.mktemp("vi_ref")
    return run_deck(BENCHES / "vi_ref.sp", [resistors, NETLIST], folder), folder


def post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *arguments], capture_output=True, text=True, env=environment)


def figures_of(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


# CURRENTS BY HAND
def test_reference_current_is_vl_over_the_resistor(schematic):
    figures, _ = schematic
    hand = VL / rppd_ohm(18.94, 0.5, 10) * 1e6
    assert figures["reference_ua"] == pytest.approx(hand, rel=0.005)
    assert figures["reference_ratio"] == pytest.approx(figures["reference_ua"] / hand, rel=1e-4)


def test_amplifier_current_is_the_tail_resistor_drop(schematic):
    figures, _ = schematic
    hand = (VDD - figures["tail_v"]) / rppd_ohm(28.67, 0.5, 64) * 1e6
    assert figures["amplifier_ua"] == pytest.approx(hand, rel=0.01)


def test_line_change_is_small_and_printed(schematic):
    figures, _ = schematic
    assert abs(figures["line_pct"]) < 0.25


def test_schematic_starts_from_zero(schematic):
    _, folder = schematic
    result = post(folder)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["powerup_ok"] == 1
    assert 1.0 < figures["powerup_settle_us"] < 20


def test_slow_follower_misses_the_powerup(tmp_path, resistors):
    run_deck(BENCHES / "vi_ref.sp", [resistors, CASES / "vi_ref_slow_follower.spice"], tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)["powerup_ok"] == 0


# OFFSET
def test_offset_bench_reads_a_planted_offset_with_its_sign(tmp_path, resistors):
    nominal = run_deck(BENCHES / "vi_ref_offset.sp", [resistors, NETLIST], tmp_path / "nominal")
    planted = run_deck(BENCHES / "vi_ref_offset.sp", [resistors, CASES / "vi_ref_offset_5mv.spice"],
                       tmp_path / "planted")
    assert planted["offset_mv"] - nominal["offset_mv"] == pytest.approx(-5, abs=0.1)
    assert abs(nominal["offset_mv"]) < 2


# INPUTS THAT MUST FAIL
def test_missing_cell_fails(tmp_path, resistors):
    with pytest.raises(SimulationError, match="no cell netlist"):
        run_deck(BENCHES / "vi_ref.sp", [resistors, tmp_path / "absent.spice"], tmp_path)


def test_missing_resistor_models_fail(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(BENCHES / "vi_ref.sp", [NETLIST], tmp_path)


# POWER-UP LIMITS
def write_waves(folder, values, target=5.0, start=0.0, header="time reference target"):
    rows = [header] + [f"{index * 1e-6:.6e} {value:.6e} {target:.6e}" for index, value in enumerate([start] + values)]
    (folder / "powerup.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("last, expected", [
    (5.0 * 1.019, 1),
    (5.0 * 1.021, 0),
    (5.0 * 0.981, 1),
    (5.0 * 0.979, 0),
])
def test_settled_limit_both_ways(tmp_path, last, expected):
    write_waves(tmp_path, [2.0, 5.0, last])
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["powerup_ok"] == expected
    assert figures["powerup_error_pct"] == pytest.approx(abs(last / 5.0 - 1) * 100, rel=1e-3)


def test_settle_time_is_the_last_entry_into_the_band(tmp_path):
    write_waves(tmp_path, [5.0, 4.0, 5.01, 5.0])
    figures = figures_of(post(tmp_path).stdout)
    assert figures["powerup_settle_us"] == pytest.approx(3.0)


@pytest.mark.parametrize("start, code", [(0.049, 0), (0.051, 1)])
def test_run_must_start_from_zero(tmp_path, start, code):
    write_waves(tmp_path, [5.0, 5.0], start=start)
    assert post(tmp_path).returncode == code


@pytest.mark.parametrize("text", [
    "",
    "time reference target\n0 0 5\n1e-6 five 5\n",
    "time reference\n0 0\n1e-6 5\n",
    "time reference target\n0 0 5\n1e-6 5 4\n",
    "time reference target\n0 0 0\n1e-6 5 0\n",
    "time reference target\n0 0 5\n",
])
def test_garbled_waves_fail(tmp_path, text):
    (tmp_path / "powerup.txt").write_text(text)
    result = post(tmp_path)
    assert result.returncode == 1
    assert "vi_ref_post" in result.stderr


def test_missing_waves_fail(tmp_path):
    assert post(tmp_path).returncode == 1


def test_missing_folder_setting_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment)
    assert result.returncode == 1


# LAYOUT
def build_layout(library, output, netlist=NETLIST):
    return subprocess.run([sys.executable, str(ROOT / "layout/vi_ref.py"), "--library", str(library),
                           "--output", str(output), "--netlist", str(netlist)],
                          capture_output=True, text=True, env=kit_environment(), cwd=ROOT)


@pytest.fixture(scope="module")
def layout_gds(tmp_path_factory, device_library):
    folder = tmp_path_factory.mktemp("layout")
    run = build_layout(device_library, folder)
    assert run.returncode == 0, run.stderr
    return folder / "vi_ref.gds"


def flat_boxes(path, name):
    cell = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "vi_ref").copy("flat")
    cell.flatten()
    number, datatype = layers.layer(name)
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]


def test_every_port_has_one_label(layout_gds):
    assert Counter(draw.pin_labels(layout_gds, "vi_ref")) == Counter(read_subcircuit(NETLIST).ports)


def test_resistors_lie_under_extblock_and_outside_nwell(layout_gds):
    bodies = flat_boxes(layout_gds, "PolyRes")
    assert bodies
    bare = gdstk.boolean(bodies, flat_boxes(layout_gds, "EXTBlock"), "not")
    assert sum(polygon.area() for polygon in bare) < 1e-6
    assert not gdstk.boolean(bodies, flat_boxes(layout_gds, "NWell"), "and")


def test_resistors_sit_in_a_substrate_ring(layout_gds):
    library = gdstk.read_gds(str(layout_gds))
    top = next(cell for cell in library.cells if cell.name == "vi_ref")
    taps = [reference.bounding_box() for reference in top.references if reference.cell.name.startswith("ptap1")]
    for reference in top.references:
        if not reference.cell.name.startswith("rppd"):
            continue
        (x0, y0), (x1, y1) = reference.bounding_box()
        gaps = {
            "left": [x0 - box[1][0] for box in taps if box[1][0] <= x0 and box[0][1] < y1 and box[1][1] > y0],
            "right": [box[0][0] - x1 for box in taps if box[0][0] >= x1 and box[0][1] < y1 and box[1][1] > y0],
            "below": [y0 - box[1][1] for box in taps if box[1][1] <= y0 and box[0][0] < x1 and box[1][0] > x0],
            "above": [box[0][1] - y1 for box in taps if box[0][1] >= y1 and box[0][0] < x1 and box[1][0] > x0],
        }
        assert all(gaps.values()), (reference.cell.name, gaps)
        assert min(min(side) for side in gaps.values()) < 1, reference.cell.name


def test_matched_groups_have_a_dummy_at_each_end(layout_gds):
    top = next(cell for cell in gdstk.read_gds(str(layout_gds)).cells if cell.name == "vi_ref")
    placed = Counter(reference.cell.name for reference in top.references)
    circuit = read_subcircuit(NETLIST)
    for names, copies in ((("XMA1", "XMA2"), 4), (("XMLA", "XMLB"), 4), (("XMR1", "XMR2", "XMR3", "XMR4"), 6)):
        cell_names = {circuit.device(name).cell_name for name in names}
        assert len(cell_names) == 1
        assert placed[cell_names.pop()] == copies


def test_layout_without_a_resistor_fails(tmp_path, device_library):
    netlist = tmp_path / "vi_ref.spice"
    lines = NETLIST.read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("XR ")) + "\n")
    run = build_layout(device_library, tmp_path, netlist)
    assert run.returncode != 0
    assert "XR" in run.stderr
    assert not (tmp_path / "vi_ref.gds").exists()


def test_layout_without_device_library_fails(tmp_path):
    run = build_layout(tmp_path / "none.gds", tmp_path)
    assert run.returncode != 0
    assert "devices.py" in run.stderr

import re
import subprocess
import sys
from collections import Counter

import gdstk
import pytest

from spicerun import ROOT, SimulationError, garbled_copy, netlist_copy, run_deck
from layoutrun import kit_environment

sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
import kit  # noqa: E402
import layers  # noqa: E402
import ramp_core  # noqa: E402
from netlist import read_subcircuit  # noqa: E402

BENCH = ROOT / "benches/ramp_core.sp"
CELL = ROOT / "netlist/pwm800k/ramp_core.spice"
VDD, VL, VH = 3.3, 0.57, 1.72


def master_ua():
    match = re.search(r"^\.param im=(\S+)u$", BENCH.read_text(), re.MULTILINE)
    assert match, "the bench gives no .param im in uA"
    return float(match.group(1))


def output_width(circuit, model, drain, gate):
    """Summed width of the devices that put a current onto drain, all of one length."""
    devices = [device for device in circuit.devices
               if device.model == model and device.drain == drain and device.gate == gate]
    assert devices and len({device.length_nm for device in devices}) == 1
    return sum(device.width_nm for device in devices), devices[0].length_nm


def netlist_ratios(path=CELL):
    circuit = read_subcircuit(path, "ramp_core")
    master, length = output_width(circuit, "sg13_hv_nmos", "IM", "IM")
    widths = {"sink": output_width(circuit, "sg13_hv_nmos", "NS", "IM"),
              "leg": output_width(circuit, "sg13_hv_nmos", "PD", "IM"),
              "source": output_width(circuit, "sg13_hv_pmos", "PS", "PD")}
    diode, diode_length = output_width(circuit, "sg13_hv_pmos", "PD", "PD")
    assert {widths[name][1] for name in ("sink", "leg")} == {length}
    assert widths["source"][1] == diode_length
    return {"sink": widths["sink"][0] / master, "leg": widths["leg"][0] / master,
            "source": widths["source"][0] / diode}


def deck_ratios():
    found = {}
    for name, expression in re.findall(r"^\.param (\w+)_ratio=\{(.+)\}$", BENCH.read_text(), re.MULTILINE):
        assert re.fullmatch(r"[\d.*/()]+", expression)
        found[name] = eval(expression)
    return found


def cell_with(tmp_path, extra):
    return netlist_copy(CELL, tmp_path, extra=extra)


@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    return run_deck(BENCH, [CELL], tmp_path_factory.mktemp("ramp_core"))


# CURRENTS AGAINST THE WIDTH RATIOS
def test_deck_ratios_are_the_netlist_ratios():
    ratios = netlist_ratios()
    assert deck_ratios() == pytest.approx(ratios, rel=1e-9)
    assert ratios == pytest.approx({"sink": 23 * 2.95 / (4 * 2.795), "leg": 0.5, "source": 1.0}, rel=1e-9)


@pytest.mark.parametrize("figure", ["i1_vl_ua", "i1_vh_ua"])
def test_i1_is_the_master_through_two_stages(schematic_tt, figure):
    ratios = netlist_ratios()
    assert schematic_tt[figure] == pytest.approx(master_ua() * ratios["leg"] * ratios["source"], rel=0.02)


@pytest.mark.parametrize("figure", ["i2_vl_ua", "i2_vh_ua"])
def test_i2_is_the_master_through_the_sink(schematic_tt, figure):
    assert schematic_tt[figure] == pytest.approx(master_ua() * netlist_ratios()["sink"], rel=0.02)


def test_pd_leg_is_the_master_through_the_leg(schematic_tt):
    assert schematic_tt["pd_leg_ua"] == pytest.approx(master_ua() * netlist_ratios()["leg"], rel=0.02)


@pytest.mark.parametrize("figure", ["sink_ratio_pct", "leg_ratio_pct", "source_ratio_pct"])
def test_stage_ratios_are_near_their_width_ratios(schematic_tt, figure):
    assert schematic_tt[figure] == pytest.approx(100, abs=2)


def test_sink_at_double_width_doubles_i2_and_its_ratio(tmp_path, schematic_tt):
    sinks = [line for line in CELL.read_text().splitlines() if re.match(r"XMS\d+[AB] ", line)]
    doubled = [re.sub(r"^XMS(\d+)([AB]) ", r"XMT\1\2 ", line) for line in sinks]
    figures = run_deck(BENCH, [cell_with(tmp_path, doubled)], tmp_path / "run")
    assert figures["i2_vl_ua"] == pytest.approx(2 * schematic_tt["i2_vl_ua"], rel=0.01)
    assert figures["sink_ratio_pct"] == pytest.approx(2 * schematic_tt["sink_ratio_pct"], rel=0.01)
    assert figures["leg_ratio_pct"] == pytest.approx(schematic_tt["leg_ratio_pct"], rel=1e-3)


def test_third_leg_stack_raises_i1_and_the_leg_ratio(tmp_path, schematic_tt):
    extra = ["XMT1A PD IM MT1_1 VSS sg13_hv_nmos w=2.795u l=10u ng=1",
             "XMT1B MT1_1 IM VSS VSS sg13_hv_nmos w=2.795u l=10u ng=1"]
    figures = run_deck(BENCH, [cell_with(tmp_path, extra)], tmp_path / "run")
    assert figures["i1_vl_ua"] == pytest.approx(1.5 * schematic_tt["i1_vl_ua"], rel=0.01)
    assert figures["leg_ratio_pct"] == pytest.approx(1.5 * schematic_tt["leg_ratio_pct"], rel=0.01)
    assert figures["source_ratio_pct"] == pytest.approx(schematic_tt["source_ratio_pct"], rel=0.01)


def test_third_source_device_raises_i1_and_the_source_ratio(tmp_path, schematic_tt):
    figures = run_deck(BENCH, [cell_with(tmp_path, ["XPS3 PS PD VDD VDD sg13_hv_pmos w=4.99u l=10u ng=1"])],
                       tmp_path / "run")
    assert figures["i1_vl_ua"] == pytest.approx(1.5 * schematic_tt["i1_vl_ua"], rel=0.01)
    assert figures["source_ratio_pct"] == pytest.approx(1.5 * schematic_tt["source_ratio_pct"], rel=0.01)
    assert figures["leg_ratio_pct"] == pytest.approx(schematic_tt["leg_ratio_pct"], rel=0.01)


# SWING AGAINST A KNOWN CONDUCTANCE ON RAMP
def test_swing_counts_a_resistor_on_ramp(tmp_path, schematic_tt):
    resistance = 10e6
    low, high = 0.524, 1.74
    figures = run_deck(BENCH, [cell_with(tmp_path, [f"RLOAD RAMP VSS {resistance:g}"])], tmp_path / "run")
    shift = [volts / resistance * 1e6 for volts in (low, high)]
    i1 = (schematic_tt["i1_vl_ua"] + schematic_tt["i1_vh_ua"]) / 2
    i1_swing = 200 * (shift[1] - shift[0]) / (2 * i1 - shift[0] - shift[1])
    assert figures["i1_swing_pct"] == pytest.approx(i1_swing + schematic_tt["i1_swing_pct"], abs=0.05)
    i2 = (schematic_tt["i2_vl_ua"] + schematic_tt["i2_vh_ua"]) / 2
    own = schematic_tt["i2_swing_pct"] * i2 / 100
    i2_swing = 200 * (own + shift[1] - shift[0]) / (2 * i2 + shift[0] + shift[1])
    assert figures["i2_swing_pct"] == pytest.approx(i2_swing, abs=0.05)


# LEAKAGE AGAINST KNOWN RESISTORS ACROSS THE SWITCHES
# With both switches off, the dump switches hold NX at the level LV and PS near VSS, so a resistor
# across the I2 switch feeds RAMP at VL and drains it at VH, and one across the I1 switch drains it.
@pytest.mark.parametrize("across_i2, across_i1", [(100e6, 400e6), (400e6, 20e6)])
@pytest.mark.parametrize("ramp, figure, i1", [(VL, "leak_vl_pct", "i1_vl_ua"), (VH, "leak_vh_pct", "i1_vh_ua")])
def test_leak_is_the_net_current_of_both_switches(tmp_path, across_i2, across_i1, ramp, figure, i1):
    cell = cell_with(tmp_path, [f"RI2 NX RAMP {across_i2:g}", f"RI1 RAMP PS {across_i1:g}"])
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    net = (figures["nx_off_v"] - ramp) / across_i2 - (ramp - figures["ps_off_v"]) / across_i1
    assert figures[figure] == pytest.approx(100 * abs(net) * 1e6 / figures[i1], rel=0.01)


def test_dumps_hold_the_switched_nodes_off_the_ramp(schematic_tt):
    assert VL + 0.5 < schematic_tt["nx_off_v"] < VH
    assert 0 <= schematic_tt["ps_off_v"] < 0.1


def test_leak_of_the_drawn_switches_is_far_under_its_row(schematic_tt):
    assert 0 < schematic_tt["leak_vl_pct"] < 1e-3
    assert 0 < schematic_tt["leak_vh_pct"] < 1e-3


# INPUTS THAT MUST FAIL
def test_missing_cell_fails(tmp_path):
    with pytest.raises(SimulationError, match="no cell netlist"):
        run_deck(BENCH, [tmp_path / "absent.spice"], tmp_path)


@pytest.mark.parametrize("line, garbled", [
    ("alter VRAMP dc=1.74", "alter VRAMP dc=abc"),
    ("alter VRAMP dc=1.74", "alter VRAMQ dc=1.74"),
    ("let i2_high = -i(VRAMP) * 1e6", "let i2_high = -i(VRAMX) * 1e6"),
])
def test_garbled_bench_fails(tmp_path, line, garbled):
    with pytest.raises(SimulationError):
        run_deck(garbled_copy(BENCH, tmp_path, line, garbled), [CELL], tmp_path / "run")


def test_open_i1_switch_fails_the_i1_rows(tmp_path):
    cell = tmp_path / "ramp_core.spice"
    cell.write_text("\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("XSW1 ")) + "\n")
    figures = run_deck(BENCH, [cell], tmp_path / "run")
    assert abs(figures["i1_vl_ua"]) < 1e-3
    assert abs(figures["i1_vh_ua"]) < 1e-3


# LAYOUT SCRIPT
def build(library, output, netlist=CELL):
    command = [sys.executable, str(ROOT / "layout/ramp_core.py"), "--library", str(library),
               "--output", str(output), "--netlist", str(netlist)]
    return subprocess.run(command, capture_output=True, text=True, env=kit_environment(), cwd=ROOT)


@pytest.fixture(scope="module")
def layout(tmp_path_factory, device_library):
    folder = tmp_path_factory.mktemp("ramp_core_gds")
    run = build(device_library, folder)
    assert run.returncode == 0, run.stderr
    return folder / "ramp_core.gds"


def test_every_port_has_one_label(layout):
    assert Counter(draw.pin_labels(layout, "ramp_core")) == Counter(read_subcircuit(CELL).ports)


def placements(layout):
    """Centres of the placed device cells by size, in the top cell."""
    top = next(cell for cell in gdstk.read_gds(str(layout)).cells if cell.name == "ramp_core")
    found = {}
    for reference in top.references:
        (x0, y0), (x1, y1) = reference.bounding_box()
        found.setdefault(reference.cell.name, []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return found


def references(layout):
    top = next(cell for cell in gdstk.read_gds(str(layout)).cells if cell.name == "ramp_core")
    return top.references


def test_bank_rows_hold_every_stack_between_dummies(layout):
    circuit = read_subcircuit(CELL)
    sizes = {}
    for device in circuit.devices:
        match = re.fullmatch(r"X(M[A-Z]+?)\d*[AB]", device.name)
        if match:
            sizes[match.group(1)] = device.cell_name
    expected = Counter()
    for families in ramp_core.BANK:
        for family in families:
            expected[sizes[family]] += 2
        expected[sizes[families[0]]] += 1
        expected[sizes[families[-1]]] += 1
    # The bank lies left of the cascode and no higher.
    (cascode_x, _), (_, cascode_top) = placements_of(layout, circuit.device(ramp_core.CASCODE).cell_name)[0]
    found = Counter(name for name, centres in placements(layout).items() if name in expected
                    for x, y in centres if x < cascode_x and y < cascode_top)
    assert found == expected


def placements_of(layout, cell_name):
    """Bounding boxes of the placements of one device cell."""
    return [reference.bounding_box() for reference in references(layout) if reference.cell.name == cell_name]


def test_level_pair_lies_in_two_like_rows_between_dummies(layout):
    circuit = read_subcircuit(CELL)
    rows = []
    for name in ("XCB", "XLB"):
        stack = [device for device in circuit.devices if re.fullmatch(name + "[A-Z]?", device.name)]
        assert stack and len({device.cell_name for device in stack}) == 1
        rows.append((stack[0].cell_name, len(stack) + 2))
    assert rows[0][0] == rows[1][0]
    placed = [reference for reference in references(layout) if reference.cell.name == rows[0][0]]
    assert len({reference.x_reflection for reference in placed}) == 1
    by_row = {}
    for reference in placed:
        by_row.setdefault(round(reference.origin[1], 3), []).append(round(reference.origin[0], 3))
    assert sorted(len(xs) for xs in by_row.values()) == sorted(count for _, count in rows)
    assert len({tuple(sorted(xs)) for xs in by_row.values()}) == 1


def test_dump_has_a_well_of_its_own(layout):
    circuit = read_subcircuit(CELL)
    flat = next(cell for cell in gdstk.read_gds(str(layout)).cells if cell.name == "ramp_core").copy("flat")
    flat.flatten()
    number, datatype = layers.layer("NWell")
    well = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    wells = [polygon.bounding_box() for polygon in gdstk.boolean(well, [], "or")]
    (x0, y0), (x1, y1) = placements_of(layout, circuit.device(ramp_core.DUMP).cell_name)[0]
    own = [box for box in wells if box[0][0] <= x0 and box[0][1] <= y0 and x1 <= box[1][0] and y1 <= box[1][1]]
    assert len(own) == 1
    (left, bottom), (right, top) = own[0]
    tiles = [box for name, pcell, _, _ in kit.tap_tiles() if pcell == "ntap1" for box in placements_of(layout, name)]
    ties = [box for box in tiles if left <= box[0][0] and bottom <= box[0][1] and box[1][0] <= right and box[1][1] <= top]
    assert ties
    for (a0, b0), (a1, b1) in wells:
        if ((a0, b0), (a1, b1)) != own[0]:
            assert max(a0 - right, left - a1, b0 - top, bottom - b1) >= 1.8


def test_master_leg_and_sink_share_one_centroid():
    slots = {}
    for row, families in enumerate(ramp_core.BANK):
        for column, family in enumerate(families):
            slots.setdefault(family, []).append((row, column))
    centre = {family: (sum(r for r, _ in cells) / len(cells), sum(c for _, c in cells) / len(cells))
              for family, cells in slots.items()}
    assert centre["MD"] == centre["ML"]
    assert centre["MS"] == pytest.approx(centre["MD"], abs=0.05)
    assert Counter(family for families in ramp_core.BANK for family in families) == {"MS": 23, "MD": 4, "ML": 2,
                                                                                      "MBL": 1}


def test_missing_netlist_fails(tmp_path, device_library):
    run = build(device_library, tmp_path, tmp_path / "none.spice")
    assert run.returncode != 0
    assert "none.spice is missing" in run.stderr
    assert not (tmp_path / "ramp_core.gds").exists()


def test_netlist_with_one_sink_stack_more_fails(tmp_path, device_library):
    extra = ["XMS24A NS IM MS24_1 VSS sg13_hv_nmos w=3.11u l=10u ng=1",
             "XMS24B MS24_1 IM VSS VSS sg13_hv_nmos w=3.11u l=10u ng=1"]
    run = build(device_library, tmp_path, cell_with(tmp_path, extra))
    assert run.returncode != 0
    assert "'MS': 24" in run.stderr
    assert not (tmp_path / "ramp_core.gds").exists()


def test_stack_that_is_not_in_series_fails(tmp_path, device_library):
    netlist = tmp_path / "ramp_core.spice"
    netlist.write_text(CELL.read_text().replace("XMS7B MS7_1 IM VSS VSS", "XMS7B MS7_1 IM NS VSS"))
    run = build(device_library, tmp_path, netlist)
    assert run.returncode != 0
    assert "XMS7A and XMS7B are not a series stack" in run.stderr


def test_netlist_without_the_cascode_fails(tmp_path, device_library):
    netlist = tmp_path / "ramp_core.spice"
    netlist.write_text("\n".join(line for line in CELL.read_text().splitlines() if not line.startswith("XMC ")) + "\n")
    run = build(device_library, tmp_path, netlist)
    assert run.returncode != 0
    assert "XMC" in run.stderr
    assert not (tmp_path / "ramp_core.gds").exists()


def test_device_outside_the_floorplan_fails(tmp_path, device_library):
    run = build(device_library, tmp_path, cell_with(tmp_path, ["XEXTRA RAMP CHGB PS VDD sg13_hv_pmos w=1.125u l=0.5u"]))
    assert run.returncode != 0
    assert "XEXTRA" in run.stderr

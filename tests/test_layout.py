import dataclasses
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from layoutrun import kit_environment

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import comp_high  # noqa: E402
import comparator  # noqa: E402
import draw  # noqa: E402
import layers  # noqa: E402
from netlist import NetlistError, parse_device, read_subcircuit  # noqa: E402

RS_LATCH = ROOT / "netlist/pwm800k/rs_latch.spice"


# LAYERS
@pytest.mark.parametrize("name, expected", [
    ("Activ", (1, 0)),
    ("GatPoly", (5, 0)),
    ("Cont", (6, 0)),
    ("Metal1", (8, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal1.text", (8, 25)),
    ("Via1", (19, 0)),
    ("Metal2", (10, 0)),
    ("Metal2.pin", (10, 2)),
    ("Metal2.text", (10, 25)),
    ("NWell", (31, 0)),
    ("pSD", (14, 0)),
    ("ThickGateOx", (44, 0)),
])
def test_layer_numbers_match_the_kit_map(name, expected):
    assert layers.layer(name) == expected


@pytest.mark.parametrize("name, stream_name, purpose", [
    ("Metal1", "Metal1", "NET,SPNET,PIN,LEFPIN,VIA"),
    ("Metal1.pin", "Metal1", "PIN,LEFPIN"),
    ("Metal1.text", "NAME", "Metal1/PIN"),
    ("Metal2.pin", "Metal2", "PIN,LEFPIN"),
    ("Metal2.text", "NAME", "Metal2/PIN"),
    ("Via1", "Via1", "VIA"),
])
def test_metal_layers_agree_with_the_stream_map(name, stream_name, purpose):
    stream_map = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
    rows = [line.split() for line in stream_map.read_text().splitlines() if line and not line.startswith("#")]
    numbers = {(row[0], row[1]): (int(row[2]), int(row[3])) for row in rows if len(row) == 4}
    assert layers.layer(name) == numbers[(stream_name, purpose)]


def test_unknown_layer_name_fails():
    with pytest.raises(layers.LayerError, match="Metal9"):
        layers.layer("Metal9")


def test_missing_layer_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(layers.LayerError, match="missing"):
        layers.layer("Metal1")


# DEVICE LINES
def test_device_line():
    device = parse_device("XMI1 D1 INP TAIL VSS sg13_hv_nmos w=4u l=2u ng=1")
    assert (device.name, device.drain, device.gate, device.source, device.bulk) == ("XMI1", "D1", "INP", "TAIL", "VSS")
    assert (device.width_nm, device.length_nm, device.fingers) == (4000, 2000, 1)
    assert device.cell_name == "nmosHV_w4u_l2u_ng1"
    assert parse_device("XM2 A B C D sg13_hv_pmos w=500n l=0.45u").cell_name == "pmosHV_w0p5u_l0p45u_ng1"


@pytest.mark.parametrize("line", [
    "XM1 D G S sg13_hv_nmos w=1u l=0.45u",
    "XM1 D G S VSS sg13_hv_nmos w=1u",
    "XM1 D G S VSS sg13_hv_nmos w=1x l=0.45u",
    "XM1 D G S VSS sg13_hv_nmos w=1u l=0.45u ng=0",
    "XM1 D G S VSS sg13_hv_nmos w=1u l=0.45u as=1p",
])
def test_garbled_device_line_fails(line):
    with pytest.raises(NetlistError, match="rs_latch.spice:7") as error:
        parse_device(line, "rs_latch.spice:7")
    assert line in str(error.value)


def test_instances_and_passives_are_kept_apart(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt top A B VSS\nXCORE A B VSS core\nXR A B VSS rppd w=0.5u l=20u b=2\n"
                    "XC1 A VSS cap_cmim w=7.25u l=7.25u\nXM1 A B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1\n.ends\n")
    [top] = __import__("netlist").read_subcircuits(path)
    assert [device.name for device in top.devices] == ["XM1"]
    assert top.instances == [("XCORE", ["A", "B", "VSS"], "core")]
    resistor, capacitor = top.passives
    assert (resistor.name, resistor.terminals, resistor.bends) == ("XR", {"plus": "A", "minus": "B", "bulk": "VSS"}, 2)
    assert resistor.cell_name == "rppd_w0p5u_l20u_b2"
    assert (capacitor.name, capacitor.terminals["top"], capacitor.cell_name) == ("XC1", "A", "cmim_w7p25u_l7p25u")
    assert top.device("xr") is resistor


@pytest.mark.parametrize("line, message", [
    ("XR A B rppd w=0.5u l=20u", "takes 3 nets"),
    ("XR A B VSS rppd w=0.5u", "no l= given"),
    ("XR A B VSS rppd w=0.5u l=20u b=two", "not a count of bends"),
    ("XC1 A VSS cap_cmim w=7.25u l=7.25u b=2", "unexpected parameter"),
    ("XC1 A VSS cap_cmim w=7.2501u l=7.25u", "off the 5 nm grid"),
])
def test_garbled_passive_line_fails(line, message):
    with pytest.raises(NetlistError, match=message):
        __import__("netlist").parse_passive(line, "cap_array.spice:4")


def test_kit_device_without_sizes_is_not_an_instance():
    with pytest.raises(NetlistError, match="no w= given"):
        parse_device("XM1 D G S VSS sg13_hv_nmos", "x.spice:2")


def test_unknown_device_fails():
    with pytest.raises(NetlistError, match="unknown device sg13_lv_nmos"):
        parse_device("XM1 D G S VSS sg13_lv_nmos w=1u l=0.13u", "x.spice:3")


# RS_LATCH PORTS
def run_device_script(netlists, output):
    return subprocess.run(["klayout", "-zz", "-rd", f"netlists={netlists}", "-rd", f"output={output}",
                           "-r", str(ROOT / "layout/devices.py")], capture_output=True, text=True,
                          env=kit_environment(), cwd=ROOT)


def test_device_library_holds_every_netlist_size(device_library):
    names = {cell.name for cell in gdstk.read_gds(str(device_library)).cells}
    for path in sorted((ROOT / "netlist/pwm800k").glob("*.spice")):
        for device in read_subcircuit(path).devices:
            assert device.cell_name in names


def test_device_script_fails_on_a_garbled_netlist(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt cell A VSS\nXM1 A A VSS sg13_hv_nmos w=1u\n.ends\n")
    run = run_device_script(tmp_path, tmp_path / "devices.gds")
    assert run.returncode != 0
    assert "cell.spice:2" in run.stderr
    assert not (tmp_path / "devices.gds").exists()


def test_device_script_fails_without_netlists(tmp_path):
    run = run_device_script(tmp_path, tmp_path / "devices.gds")
    assert run.returncode != 0
    assert "no netlists" in run.stderr


@pytest.fixture(scope="module")
def rs_latch_gds(tmp_path_factory, device_library):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run([sys.executable, str(ROOT / "layout/rs_latch.py"), "--library", str(device_library),
                    "--output", str(folder)], check=True, env=kit_environment(), cwd=ROOT)
    return folder / "rs_latch.gds"


def test_every_port_has_one_label(rs_latch_gds):
    ports = read_subcircuit(RS_LATCH).ports
    labels = Counter(draw.pin_labels(rs_latch_gds, "rs_latch"))
    assert labels == Counter(ports)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="missing"):
        draw.pin_labels(tmp_path / "rs_latch.gds", "rs_latch")


def test_missing_device_library_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout/rs_latch.py"), "--library", str(tmp_path / "none.gds"),
                          "--output", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert "devices.py" in run.stderr
    assert not (tmp_path / "rs_latch.gds").exists()


# COMPARATOR PORTS
COMPARATORS = ("comp_high", "comp_low")


def build_comparator(cell, library, output, netlist=None):
    command = [sys.executable, str(ROOT / f"layout/{cell}.py"), "--library", str(library), "--output", str(output)]
    if netlist:
        command += ["--netlist", str(netlist)]
    return subprocess.run(command, capture_output=True, text=True, env=kit_environment(), cwd=ROOT)


@pytest.fixture(scope="module")
def comparator_folder(tmp_path_factory, device_library):
    folder = tmp_path_factory.mktemp("comparators")
    for cell in COMPARATORS:
        run = build_comparator(cell, device_library, folder)
        assert run.returncode == 0, run.stderr
    return folder


@pytest.mark.parametrize("cell", COMPARATORS)
def test_every_comparator_port_has_one_label(comparator_folder, cell):
    ports = read_subcircuit(ROOT / f"netlist/pwm800k/{cell}.spice").ports
    labels = Counter(draw.pin_labels(comparator_folder / f"{cell}.gds", cell))
    assert labels == Counter(ports)


@pytest.mark.parametrize("cell", COMPARATORS)
def test_comparator_without_netlist_fails(tmp_path, device_library, cell):
    run = build_comparator(cell, device_library, tmp_path, tmp_path / "none.spice")
    assert run.returncode != 0
    assert "none.spice is missing" in run.stderr
    assert not (tmp_path / f"{cell}.gds").exists()


def test_comparator_missing_a_device_fails(tmp_path, device_library):
    netlist = tmp_path / "comp_low.spice"
    lines = (ROOT / "netlist/pwm800k/comp_low.spice").read_text().splitlines()
    netlist.write_text("\n".join(line for line in lines if not line.startswith("XMK3 ")) + "\n")
    run = build_comparator("comp_low", device_library, tmp_path, netlist)
    assert run.returncode != 0
    assert "XMK3" in run.stderr
    assert not (tmp_path / "comp_low.gds").exists()


def test_comparator_size_missing_from_library_fails(tmp_path, device_library):
    netlist = tmp_path / "comp_low.spice"
    text = (ROOT / "netlist/pwm800k/comp_low.spice").read_text()
    switch = next(line for line in text.splitlines() if line.startswith("XMSW "))
    wider = re.sub(r"\bw=\S+", f"w={(parse_device(switch).width_nm + 5) / 1000}u", switch)
    netlist.write_text(text.replace(switch, wider))
    run = build_comparator("comp_low", device_library, tmp_path, netlist)
    assert run.returncode != 0
    assert parse_device(wider).cell_name in run.stderr
    assert not (tmp_path / "comp_low.gds").exists()


def test_local_net_reaching_the_other_ring_fails(tmp_path, device_library):
    netlist = tmp_path / "comp_low.spice"
    text = (ROOT / "netlist/pwm800k/comp_low.spice").read_text()
    netlist.write_text(text.replace("XMIN DISB ", "XMIN BT "))
    run = build_comparator("comp_low", device_library, tmp_path, netlist)
    assert run.returncode != 0
    assert "['BT'] run on local tracks" in run.stderr
    assert not (tmp_path / "comp_low.gds").exists()


# COMPARATOR FLOORPLANS
def comp_high_with(device_library, **changes):
    options = SimpleNamespace(netlist=ROOT / "netlist/pwm800k/comp_high.spice", library=device_library)
    return comparator.Comparator(dataclasses.replace(comp_high.FLOORPLAN, **changes), options)


def test_device_placed_twice_fails(device_library):
    bottom = [[[None, "XMT1", "XMT2", "XMT3", "XMT3", None]]] + comp_high.FLOORPLAN.bottom[1:]
    with pytest.raises(SystemExit, match="XMT3"):
        comp_high_with(device_library, bottom=bottom)


def test_tie_between_devices_that_are_not_neighbours_fails(device_library):
    with pytest.raises(SystemExit, match="XMS1"):
        comp_high_with(device_library, ties=(("XMS1", "XMAN1"),)).place()


def test_jumper_from_a_drain_off_the_gate_net_fails(device_library):
    with pytest.raises(SystemExit, match="XMI2A reaches XMI2B"):
        comp_high_with(device_library, jumpers=(("XMI2A", "XMI2B"),)).place()


def placed_bottom_devices(built):
    built.place()
    return {placed.device.name: placed for row in built.bottom_rows for placed in row.placed if placed.device}


def test_flipped_device_keeps_its_place_in_the_row(device_library):
    plain = placed_bottom_devices(comp_high_with(device_library))
    flipped = placed_bottom_devices(comp_high_with(device_library, flipped=("XMON",)))
    assert plain["XMON"].activ == flipped["XMON"].activ
    assert plain["XMON"].strips_of("d") == flipped["XMON"].strips_of("s")


# RINGS OF SEVERAL ROWS
def test_every_row_has_a_rail_on_its_side_away_from_the_channel(device_library):
    built = comp_high_with(device_library)
    built.place()
    rows = built.bottom_rows
    assert [row.inner for row in rows] == [False] * (len(rows) - 1) + [True]
    assert rows[0].rail == built.ground.metal["bottom"]
    assert all(row.rail[3] < row.active[1] for row in rows[1:])
    assert len({row.rail for row in rows}) == len(rows)


def test_bias_bars_of_several_rows_meet_on_one_column(device_library):
    built = comp_high_with(device_library)
    built.place()
    vias = draw.shapes(built.cell.top, "Via1")
    columns = [{draw.centre(via)[0] for via in vias if via[0] >= bar[0] and via[2] <= bar[2]
                and via[1] >= bar[1] and via[3] <= bar[3]} for bar, _ in built.bias_bars]
    # The tail row and the inner row, where the output stage's two bias units sit.
    assert len(columns) == 2
    assert set.intersection(*columns)


def test_device_that_needs_the_channel_in_a_far_row_fails(device_library):
    inner = [group for group in comp_high.FLOORPLAN.bottom[-1] if group != ["XMBN"]]
    bottom = [comp_high.FLOORPLAN.bottom[0] + [["XMBN"]]] + comp_high.FLOORPLAN.bottom[1:-1] + [inner]
    with pytest.raises(SystemExit, match="XMBN reaches"):
        comp_high_with(device_library, bottom=bottom).place()


# CHANNEL TRACKS
def channel_of(drops, fast=()):
    """A comparator reduced to its channel drops, each a net, an x and whether it comes from below."""
    built = object.__new__(comparator.Comparator)
    built.plan = comparator.Floorplan("channel", [], [], "IB", (), (), fast=fast)
    built.drops = [comparator.Drop(net, (x, -1.0 if below else 3.0), below) for net, x, below in drops]
    return built


def test_net_dropping_beside_a_drop_from_above_takes_the_lower_track():
    # A alone would take the top track: two of its drops come from above.
    built = channel_of([("A", 0, True), ("A", 10, False), ("A", 20, False), ("B", 0.1, False)], fast=("A",))
    assert built.pack(0, 2 * draw.TRACK_PITCH, -1, 21) == [("A",), ("B",)]


def test_drops_that_cross_both_ways_fail():
    built = channel_of([("A", 0, True), ("B", 0.1, False), ("B", 5, True), ("A", 5.1, False)])
    with pytest.raises(SystemExit, match=r"\[\('A', 'B'\)\]"):
        built.pack(0, 2 * draw.TRACK_PITCH, -1, 6)


def test_short_track_meets_metal1_area():
    low, high = draw.track_ends(1.0, 1.0)
    assert (high - low) * draw.TRACK_WIDTH >= draw.METAL1_AREA
    assert draw.track_ends(0, 2) == (-0.145, 2.145)


@pytest.mark.parametrize("second, meets", [(5.2, True), (6.0, False)])
def test_nets_sharing_a_track_must_lie_apart(second, meets):
    drawn = []
    channel = draw.Channel(SimpleNamespace(box=lambda layer, box: drawn.append(box)), 0, [("A", "B")])
    for net, x in (("A", 0), ("A", 5), ("B", second), ("B", 9)):
        channel.reach(net, x)
    if meets:
        with pytest.raises(ValueError, match="A and B share a track"):
            channel.draw()
        assert not drawn
    else:
        channel.draw()
        assert len(drawn) == 2

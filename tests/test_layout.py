import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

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


def test_unknown_device_fails():
    with pytest.raises(NetlistError, match="unknown device sg13_lv_nmos"):
        parse_device("XM1 D G S VSS sg13_lv_nmos w=1u l=0.13u", "x.spice:3")


# RS_LATCH PORTS
@pytest.fixture(scope="module")
def rs_latch_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    library = folder / "devices.gds"
    subprocess.run(["klayout", "-zz", "-rd", f"output={library}", "-r", str(ROOT / "layout/devices.py")],
                   check=True, env=environment, cwd=ROOT)
    subprocess.run([sys.executable, str(ROOT / "layout/rs_latch.py"), "--library", str(library),
                    "--output", str(folder)], check=True, env=environment, cwd=ROOT)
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

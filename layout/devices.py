import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402
from netlist import NetlistError, read_subcircuits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def fail(message):
    # KLayout ends a script that raises SystemExit with status 0 and without its message.
    sys.stderr.write(f"devices: {message}\n")
    sys.exit(1)


def setting(name, default):
    # klayout -rd NAME=VALUE makes NAME a global of the script.
    value = globals().get(name)
    return Path(value) if value else ROOT / default


def variants(netlists):
    found = {}
    for path in netlists:
        for subcircuit in read_subcircuits(path):
            for device in subcircuit.devices:
                parameters = {"w": kit.micron_value(device.width_nm), "l": kit.micron_value(device.length_nm),
                              "ng": str(device.fingers)}
                found[device.cell_name] = (device.pcell, parameters)
            for passive in subcircuit.passives:
                parameters = {"w": kit.micron_value(passive.width_nm), "l": kit.micron_value(passive.length_nm)}
                if passive.model == "rppd":
                    parameters["b"] = str(passive.bends)
                found[passive.cell_name] = (passive.pcell, parameters)
    for name, pcell, width, length in kit.tap_tiles():
        found[name] = (pcell, {"w": kit.micron_value(width), "l": kit.micron_value(length)})
    return found


def build(netlists, output):
    layout = pya.Layout()
    layout.technology_name = kit.TECHNOLOGY
    library = pya.Library.library_by_name(kit.LIBRARY)
    if library is None:
        fail(f"KLayout has no {kit.LIBRARY} library: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    for name, (pcell, parameters) in sorted(variants(netlists).items()):
        proxy = layout.create_cell(pcell, kit.LIBRARY, parameters)
        if proxy is None:
            fail(f"{kit.LIBRARY} has no PCell {pcell}")
        static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
        static.name = name
    layout.cleanup()
    for cell in list(layout.each_cell()):
        if cell.is_proxy():
            layout.delete_cell(cell.cell_index())
    output.parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(output), options)
    print(f"wrote {len(list(layout.each_cell()))} cells to {output}")


netlist_folder = setting("netlists", "netlist/pwm800k")
paths = sorted(netlist_folder.glob("*.spice"))
if not paths:
    fail(f"no netlists under {netlist_folder}")
try:
    build(paths, setting("output", "build/devices/devices.gds"))
except NetlistError as error:
    fail(error)

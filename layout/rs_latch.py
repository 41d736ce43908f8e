import draw
import kit
from netlist import read_subcircuit

CELL = "rs_latch"

# Each column holds an NMOS under the PMOS that shares its gate net. The PMOS row sits half a
# column to the right, so that no two Metal2 drops share an x.
COLUMNS = [
    ("XQN1", "XQP1"),
    ("XQN2", "XQP2"),
    ("XQN3", "XQP3"),
    ("XBN1", "XBP1"),
    ("XBN2", "XBP2"),
    ("XCN", "XCP"),
    ("XDN1", "XDP1"),
    ("XDN2", "XDP2"),
    ("XKN1", "XKP1"),
    ("XKN2", "XKP2"),
]
INPUTS = ("S", "R", "RST")
OUTPUTS = ("CLK", "CHGB", "DIS")
SUPPLIES = ("VDD", "VSS")
MARGIN = 0.3
GAP = 0.3


def keepout(row):
    return draw.union(*[placed.extent for placed in row], *[pad for placed in row for pad in placed.gate_pads])


def main():
    options = draw.arguments(CELL)
    circuit = read_subcircuit(options.netlist, CELL)
    cell = draw.Cell(CELL, options.library)
    listed = {name for column in COLUMNS for name in column}
    differ = {device.name for device in circuit.devices} ^ listed
    if differ:
        raise SystemExit(f"{CELL}: the columns and the netlist differ in {sorted(differ)}")

    # NMOS ROW
    widest = max(draw.spread(cell.library[device.cell_name]) for device in circuit.devices)
    pitch = draw.snap(2 * (widest + draw.STUB_PITCH))
    nmos = []
    for index, (name, _) in enumerate(COLUMNS):
        placed = cell.place_device(circuit.device(name), (index * pitch, 0))
        cell.gate_contact(placed, "up")
        nmos.append(placed)
    ground = cell.guard_ring("ptap1", draw.grow(keepout(nmos), MARGIN))

    # ROUTING CHANNEL
    nets = []
    for column in COLUMNS:
        for name in column:
            for terminal in "gsd":
                net = circuit.device(name).terminals[terminal]
                if net not in SUPPLIES and net not in nets:
                    nets.append(net)
    channel = draw.Channel(cell, ground.outer[3] + GAP, nets)

    # PMOS ROW
    # Mirrored so that the gate contacts face the channel; its ring then starts just above the channel.
    depth = max(cell.library[circuit.device(name).cell_name].bounding_box()[1][1] for _, name in COLUMNS)
    row_top = draw.snap(channel.top + GAP + kit.TAP_THICKNESS_NM["ntap1"] / 1000 + MARGIN + depth)
    pmos = []
    for index, (_, name) in enumerate(COLUMNS):
        placed = cell.place_device(circuit.device(name), (index * pitch + pitch / 2, row_top), mirror=True)
        cell.gate_contact(placed, "down")
        pmos.append(placed)
    supply = cell.guard_ring("ntap1", draw.grow(keepout(pmos), MARGIN))
    if supply.outer[1] < draw.snap(channel.top + GAP):
        raise SystemExit(f"{CELL}: the PMOS ring reaches into the channel")

    # SUPPLY STRAPS
    for row, rail, net in ((nmos, ground.metal["bottom"], "VSS"), (pmos, supply.metal["top"], "VDD")):
        for placed in row:
            for terminal in "sd":
                if placed.net(terminal) == net:
                    cell.strap(placed, terminal, rail)

    # SIGNAL DROPS
    for row, direction in ((nmos, "up"), (pmos, "down")):
        for placed in row:
            for terminal in "gsd":
                net = placed.net(terminal)
                if net in SUPPLIES:
                    continue
                points = [placed.gate_point()] if terminal == "g" else placed.strip_points(terminal, direction)
                for point in points:
                    channel.drop(net, point)

    # PORTS
    left = min(ground.outer[0], supply.outer[0])
    right = max(ground.outer[2], supply.outer[2])
    for net in INPUTS:
        cell.label(net, channel.extend(net, left))
    for net in OUTPUTS:
        cell.label(net, channel.extend(net, right))
    channel.draw()
    for net, bar in (("VSS", ground.metal["bottom"]), ("VDD", supply.metal["top"])):
        cell.label(net, draw.rect(bar[0], bar[1], bar[0] + 2 * draw.TRACK_PITCH, bar[3]))
    unlabelled = set(circuit.ports) - set(INPUTS + OUTPUTS + SUPPLIES)
    if unlabelled:
        raise SystemExit(f"{CELL}: ports without a label: {sorted(unlabelled)}")

    cell.thick_oxide()
    print(f"wrote {cell.write(options.output)}")


if __name__ == "__main__":
    main()

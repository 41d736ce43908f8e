import itertools
import math

import gdstk

import draw
import kit
from comparator import too_close
from netlist import NetlistError, read_subcircuit

CELL = "vi_ref"

# GROUPS
# None is a dummy of its neighbour's size, shorted to the ring's rail.
DIODES = [None, "XMR1", "XMR2", "XMR3", "XMR4", None]
PAIR = [None, "XMA1", "XMA2", None]
LOADS = [None, "XMLA", "XMLB", None]
FOLLOWER = ["XMF"]
RESISTORS = ("XRT", "XR")
# Channel tracks from the bottom; FB and VL, the amplifier's inputs, lie farthest apart.
TRACKS = ("FB", "PB", "OUT", "DA", "TAIL", "VL")
INPUTS = ("VL",)
SUPPLIES = ("VDD", "VSS")

# SPACING IN UM
UNIT_GAP = 0.21
GROUP_GAP = 1.5
MARGIN = 0.3
RESISTOR_MARGIN = 0.6
RESISTOR_GAP = 1.2
# Room left of the tail resistor for the Metal2 riser that takes its far end up to the VDD ring.
RISER_ROOM = 1.6
DIODE_INSET = 1.0
RING_GAP = 0.5
GAP = 0.3
OFFSET_STEP = 0.05
OFFSET_RANGE = 6.0


class Layout:
    def __init__(self, options):
        try:
            self.circuit = read_subcircuit(options.netlist, CELL)
        except NetlistError as error:
            raise SystemExit(f"{CELL}: {error}") from None
        self.cell = draw.Cell(CELL, options.library)
        listed = {name for group in (DIODES, PAIR, LOADS, FOLLOWER) for name in group if name}
        differ = {device.name for device in self.circuit.devices} ^ listed
        differ |= {passive.name for passive in self.circuit.passives} ^ set(RESISTORS)
        if differ:
            raise SystemExit(f"{CELL}: the groups and the netlist differ in {sorted(differ)}")
        for device in self.circuit.devices + self.circuit.passives:
            if device.cell_name not in self.cell.library:
                raise SystemExit(f"{CELL}: {device.name} needs {device.cell_name}, which the device library lacks")

    def sketch(self):
        """A copy that draws into a throwaway cell, for trial placements."""
        copy = Layout.__new__(Layout)
        copy.circuit = self.circuit
        copy.cell = draw.Cell.__new__(draw.Cell)
        copy.cell.library, copy.cell.name, copy.cell.top = self.cell.library, CELL, gdstk.Cell(CELL)
        return copy

    def place(self, name, origin):
        device = self.circuit.device(name)
        return self.cell.place(device.cell_name, origin, device=device)

    # ROWS
    def group_cells(self, group):
        """The library cell of each place in a group; a dummy takes its nearest device's."""
        names = []
        for index, name in enumerate(group):
            order = group[index:] if index == 0 else group[index::-1]
            names.append(self.circuit.device(next(other for other in order if other)).cell_name)
        return names

    def row(self, groups, left, edge, facing):
        """Groups side by side from x = left, with the active edges toward the channel at y = edge."""
        placed, x = [], left
        for group in groups:
            for name, cell_name in zip(group, self.group_cells(group)):
                activ = draw.union(*draw.shapes(self.cell.library[cell_name], "Activ"))
                height = activ[3] - activ[1]
                if facing == "up":
                    origin, mirror = (x, edge - height), False
                else:
                    origin, mirror = (x, edge + height), True
                device = self.circuit.device(name) if name else None
                placed.append(self.cell.place(cell_name, origin, 0, mirror, device))
                x = draw.snap(x + activ[2] - activ[0] + UNIT_GAP)
            x = draw.snap(x - UNIT_GAP + GROUP_GAP)
        for unit in placed:
            if unit.device:
                self.cell.gate_contact(unit, facing)
        return placed

    # WIRING
    def bar(self, units):
        """One Metal1 bar over the gate pads of neighbours that share a gate net."""
        return self.cell.box("Metal1", draw.union(*[pad for unit in units for pad in unit.gate_pads]))

    def tie_diode(self, unit):
        pad = unit.gate_pads[0]
        overlap = draw.METAL1_VIA_PAD[1]
        for strip in unit.strips_of("d"):
            low, high = (strip[3] - overlap, pad[3]) if pad[1] > strip[3] else (pad[1], strip[1] + overlap)
            self.cell.box("Metal1", draw.rect(min(pad[0], strip[0]), low, max(pad[2], strip[2]), high))


def keepout(row):
    return draw.union(*[unit.extent for unit in row], *[pad for unit in row for pad in unit.gate_pads])


def named(row, *names):
    return [unit for unit in row if unit.device and unit.device.name in names]


def resistor_pads(placed):
    """The Metal1 pads of a placed rppd, the lower one first."""
    return sorted(placed.strips, key=lambda pad: pad[1])


def drops_of(units, facing, gates=True):
    """(net, point) of every terminal that reaches the channel: source and drain strips that carry neither a
    supply nor their own gate's net, and each device's gate."""
    found = []
    for unit in units:
        if not unit.device:
            continue
        for terminal in "sd":
            net = unit.net(terminal)
            if net in SUPPLIES or (terminal == "d" and net == unit.net("g")):
                continue
            found += [(net, point) for point in unit.strip_points(terminal, facing)]
        if gates:
            found.append((unit.net("g"), unit.gate_point()))
    return found


def metal2_line(net, point, track):
    """The Metal2 that Channel.drop draws from a point to its track, via pads included."""
    x, y = point
    half = draw.METAL2_VIA_PAD[1] / 2
    low, high = min(y, track) - half, max(y, track) + half
    shortfall = draw.METAL2_AREA / draw.METAL2_WIDTH - (high - low)
    if shortfall > 0:
        low, high = low - shortfall / 2 - draw.GRID, high + shortfall / 2 + draw.GRID
    return net, draw.rect(x - draw.METAL2_WIDTH / 2, low, x + draw.METAL2_WIDTH / 2, high)


def clashes(lines):
    return [(first, second) for first, second in itertools.combinations(lines, 2)
            if first[0] != second[0] and too_close(first[1], second[1])]


def main():
    options = draw.arguments(CELL)
    layout = Layout(options)
    cell, circuit = layout.cell, layout.circuit
    ptap = kit.TAP_THICKNESS_NM["ptap1"] / 1000
    ntap = kit.TAP_THICKNESS_NM["ntap1"] / 1000
    tile = kit.TILE_LENGTH_NM / 1000

    # RESISTORS
    # Each has one pad at its lower left and one at its upper right; the upper ones face the channel.
    (tail_left, tail_low), (tail_right, _) = cell.library[circuit.device("XRT").cell_name].bounding_box()
    (reference_left, reference_low), _ = cell.library[circuit.device("XR").cell_name].bounding_box()
    tail = layout.place("XRT", (draw.snap(RISER_ROOM - tail_left), draw.snap(-tail_low)))
    reference_x = draw.snap(tail.extent[2] + RESISTOR_GAP - reference_left)
    reference = layout.place("XR", (reference_x, draw.snap(-reference_low)))
    resistors = draw.union(tail.extent, reference.extent)
    passive_ring = cell.guard_ring("ptap1", draw.rect(0, resistors[1] - RESISTOR_MARGIN,
                                                      resistors[2] + RESISTOR_MARGIN, resistors[3] + RESISTOR_MARGIN))

    # NMOS RING
    # Its top lines up with the resistors' ring, and the two rings' Metal1 meet at its bottom bar.
    reach = keepout(layout.sketch().row([LOADS, FOLLOWER], 0, 0, "up"))
    nmos_left = draw.snap(passive_ring.outer[2] + RING_GAP + ptap + MARGIN - reach[0])
    nmos = layout.row([LOADS, FOLLOWER], nmos_left, draw.snap(passive_ring.inner[3] - MARGIN - reach[3]), "up")
    tiles = math.ceil((reach[3] - reach[1] + 2 * MARGIN) / tile - 1e-9)
    area = keepout(nmos)
    ground = cell.guard_ring("ptap1", draw.rect(area[0] - MARGIN, passive_ring.inner[3] - tiles * tile,
                                                area[2] + MARGIN, passive_ring.inner[3]))
    if abs(ground.outer[3] - passive_ring.outer[3]) > 1e-6:
        raise SystemExit(f"{CELL}: the two ptap rings do not line up at the channel")
    cell.box("Metal1", draw.rect(passive_ring.metal["right"][0], ground.metal["bottom"][1], ground.metal["left"][2],
                                 ground.metal["bottom"][3]))
    loads = named(nmos, "XMLA", "XMLB")

    # CHANNEL
    channel = draw.Channel(cell, draw.snap(passive_ring.outer[3] + GAP), TRACKS)
    below = -keepout(layout.sketch().row([DIODES], 0, 0, "down"))[1]
    pmos_edge = draw.snap(channel.top + GAP + ntap + MARGIN + below)
    tail_pads, reference_pads = resistor_pads(tail), resistor_pads(reference)
    bottom_drops = drops_of(nmos, "up", gates=False) + [
        ("TAIL", draw.centre(tail_pads[1])),
        ("FB", draw.centre(reference_pads[1])),
        ("DA", draw.centre(loads[0].gate_pads[0])),
        ("OUT", named(nmos, "XMF")[0].gate_point()),
    ]

    # PMOS RING
    # The pair is moved along x until no Metal2 drop of it comes too near one from the bottom.
    diodes = layout.row([DIODES], draw.snap(tail.extent[0] + DIODE_INSET), pmos_edge, "down")
    pair_width = keepout(layout.sketch().row([PAIR], 0, 0, "down"))[2]
    start = draw.snap(ground.inner[0] + (ground.inner[2] - ground.inner[0] - pair_width) / 2 - OFFSET_RANGE / 2)
    start = max(start, draw.snap(keepout(diodes)[2] + GROUP_GAP))
    for step in range(int(OFFSET_RANGE / OFFSET_STEP) + 1):
        pair_left = draw.snap(start + step * OFFSET_STEP)
        trial = drops_of(layout.sketch().row([PAIR], pair_left, pmos_edge, "down"), "down")
        if not clashes([metal2_line(net, point, channel.y[net]) for net, point in bottom_drops + trial]):
            break
    else:
        raise SystemExit(f"{CELL}: no place of the pair keeps its Metal2 drops clear of the bottom row's")
    pair = layout.row([PAIR], pair_left, pmos_edge, "down")
    area = keepout(diodes + pair)
    supply = cell.guard_ring("ntap1", draw.rect(min(area[0], tail.extent[0]) - MARGIN, area[1] - MARGIN,
                                                area[2] + MARGIN, area[3] + MARGIN))
    if supply.outer[1] < channel.top + GAP - 1e-6:
        raise SystemExit(f"{CELL}: the PMOS ring reaches into the channel")

    # SUPPLY STRAPS AND DUMMIES
    for row, rail in ((nmos, ground.metal["bottom"]), (diodes + pair, supply.metal["top"])):
        for unit in row:
            if not unit.device:
                cell.short_dummy(unit, rail)
                continue
            for terminal in "sd":
                if unit.net(terminal) in SUPPLIES:
                    cell.strap(unit, terminal, rail)

    # GATES
    references = named(diodes, "XMR1", "XMR2", "XMR3", "XMR4")
    bias = layout.bar(references)
    for unit in references + named(nmos, "XMLA"):
        layout.tie_diode(unit)
    layout.bar(loads)

    # RESISTOR ENDS
    # The reference resistor's lower end runs down to the ring; the tail resistor's rises on Metal2 to VDD.
    low = reference_pads[0]
    cell.box("Metal1", draw.rect(low[0], passive_ring.metal["bottom"][1], low[2], low[3]))
    riser_x = draw.snap(tail.extent[0] - RISER_ROOM / 2)
    pad_x, pad_y = draw.centre(tail_pads[0])
    rail = supply.metal["bottom"]
    if not rail[0] + draw.METAL1_VIA_PAD[1] / 2 <= riser_x <= rail[2] - draw.METAL1_VIA_PAD[1] / 2:
        raise SystemExit(f"{CELL}: the VDD riser at x = {riser_x} misses the PMOS ring")
    rail_y = draw.centre(rail)[1]
    cell.via(pad_x, pad_y, metal2="x")
    cell.box("Metal2", draw.rect(riser_x - draw.METAL2_WIDTH / 2, pad_y - draw.METAL2_WIDTH / 2,
                                 pad_x, pad_y + draw.METAL2_WIDTH / 2))
    cell.via(riser_x, rail_y, metal1="x")
    cell.metal2_vertical(riser_x, pad_y, rail_y)

    # DROPS
    top_drops = drops_of(pair, "down") + [("PB", (draw.centre(references[1].gate_pads[0])[0], draw.centre(bias)[1]))]
    lines = [metal2_line(net, point, channel.y[net]) for net, point in bottom_drops + top_drops]
    lines.append(("VDD", draw.rect(riser_x - draw.METAL2_WIDTH / 2, pad_y, riser_x + draw.METAL2_WIDTH / 2, rail_y)))
    found = clashes(lines)
    if found:
        (first, first_box), (second, second_box) = found[0]
        raise SystemExit(f"{CELL}: Metal2 of {first} and {second} come too near at {first_box} and {second_box}")
    for net, point in bottom_drops + top_drops:
        channel.drop(net, point)
    missing = set(TRACKS) - set(channel.span)
    if missing:
        raise SystemExit(f"{CELL}: tracks that no device reaches: {sorted(missing)}")

    # PORTS
    left = min(passive_ring.outer[0], supply.outer[0])
    for net in INPUTS:
        cell.label(net, channel.extend(net, left))
    channel.draw()
    cell.label("PB", bias)
    for net, bar in (("VSS", ground.metal["bottom"]), ("VDD", supply.metal["top"])):
        cell.label(net, draw.rect(bar[0], bar[1], bar[0] + 2 * draw.TRACK_PITCH, bar[3]))
    unlabelled = set(circuit.ports) - set(INPUTS + SUPPLIES + ("PB",))
    if unlabelled:
        raise SystemExit(f"{CELL}: ports without a label: {sorted(unlabelled)}")

    cell.thick_oxide()
    print(f"wrote {cell.write(options.output)}")


if __name__ == "__main__":
    main()

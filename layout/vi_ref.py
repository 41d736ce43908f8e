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
# Channel tracks from the bottom; FB and VL, the amplifier's inputs, lie farthest from each other.
TRACKS = ("FB", "PB", "OUT", "DA", "TAIL", "VL")
INPUTS = ("VL",)
SUPPLIES = ("VDD", "VSS")

# SPACING IN UM
UNIT_GAP = 0.21
GROUP_GAP = 1.5
MARGIN = 0.3
RESISTOR_MARGIN = 0.6
RESISTOR_GAP = 1.2
# Room beside the tail resistor for the Metal2 riser that takes its far end to VDD.
RISER_ROOM = 1.6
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
        self.metal2 = []

    def sketch(self):
        """A copy that draws into a throwaway cell, for trial placements."""
        copy = Layout.__new__(Layout)
        copy.circuit, copy.metal2 = self.circuit, []
        copy.cell = draw.Cell.__new__(draw.Cell)
        copy.cell.library, copy.cell.name, copy.cell.top = self.cell.library, CELL, gdstk.Cell(CELL)
        return copy

    def library_cell(self, name):
        return self.cell.library[self.circuit.device(name).cell_name]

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

    def row_width(self, groups):
        width = 0
        for group in groups:
            for cell_name in self.group_cells(group):
                activ = draw.union(*draw.shapes(self.cell.library[cell_name], "Activ"))
                width += activ[2] - activ[0] + UNIT_GAP
            width += GROUP_GAP - UNIT_GAP
        return draw.snap(width - GROUP_GAP)

    @staticmethod
    def keepout(row):
        return draw.union(*[unit.extent for unit in row], *[pad for unit in row for pad in unit.gate_pads])

    # WIRING
    def bar(self, units):
        """One Metal1 bar over the gate pads of neighbours that share a gate net."""
        pads = [pad for unit in units for pad in unit.gate_pads]
        return self.cell.box("Metal1", draw.union(*pads))

    def tie_diode(self, unit):
        pad = unit.gate_pads[0]
        overlap = draw.METAL1_VIA_PAD[1]
        for strip in unit.strips_of("d"):
            low, high = (strip[3] - overlap, pad[3]) if pad[1] > strip[3] else (pad[1], strip[1] + overlap)
            self.cell.box("Metal1", draw.rect(min(pad[0], strip[0]), low, max(pad[2], strip[2]), high))

    def drop_boxes(self, net, point, track):
        x, y = point
        half = draw.METAL2_VIA_PAD[1] / 2
        low, high = min(y, track) - half, max(y, track) + half
        shortfall = draw.METAL2_AREA / draw.METAL2_WIDTH - (high - low)
        if shortfall > 0:
            low, high = low - shortfall / 2 - draw.GRID, high + shortfall / 2 + draw.GRID
        return [(net, draw.rect(x - draw.METAL2_WIDTH / 2, low, x + draw.METAL2_WIDTH / 2, high))]

    def clashes(self, boxes):
        return [(first, second) for first, second in itertools.combinations(boxes, 2)
                if first[0] != second[0] and too_close(first[1], second[1])]


def resistor_pads(placed):
    """The Metal1 pads of a placed rppd, the one nearer the cell's bottom first."""
    return sorted(placed.strips, key=lambda pad: pad[1])


def drops_of(units, facing):
    """(net, point) of every source, drain and gate connection that goes to the channel."""
    found = []
    for unit in units:
        if not unit.device:
            continue
        for terminal in "sd":
            net = unit.net(terminal)
            if net in SUPPLIES or (terminal == "d" and net == unit.net("g")):
                continue
            found += [(net, point) for point in unit.strip_points(terminal, facing)]
    return found


def main():
    options = draw.arguments(CELL)
    layout = Layout(options)
    cell, circuit = layout.cell, layout.circuit
    ptap = kit.TAP_THICKNESS_NM["ptap1"] / 1000
    ntap = kit.TAP_THICKNESS_NM["ntap1"] / 1000

    # RESISTORS
    tail_cell = layout.library_cell("XRT")
    (_, tail_low), (tail_right, tail_high) = tail_cell.bounding_box()
    reference_cell = layout.library_cell("XR")
    (reference_left, reference_low), (_, reference_high) = reference_cell.bounding_box()
    base = RISER_ROOM - tail_cell.bounding_box()[0][0]
    tail = cell.place(tail_cell.name, (base, -tail_low), device=circuit.device("XRT"))
    reference_x = draw.snap(base + tail_right + RESISTOR_GAP - reference_left)
    reference = cell.place(reference_cell.name, (reference_x, -reference_low), device=circuit.device("XR"))
    resistors = draw.union(tail.extent, reference.extent)
    inner = draw.rect(0, resistors[1] - RESISTOR_MARGIN, resistors[2] + RESISTOR_MARGIN,
                      resistors[3] + RESISTOR_MARGIN)
    passive_ring = cell.guard_ring("ptap1", inner)

    # NMOS ROW
    # The ring's top lines up with the resistors' ring, so that both reach the channel.
    sketch = layout.sketch().row([LOADS, FOLLOWER], 0, 0, "up")
    reach = layout.keepout(sketch)
    nmos_left = draw.snap(passive_ring.outer[2] + RING_GAP + ptap + MARGIN - reach[0])
    nmos_edge = draw.snap(passive_ring.inner[3] - MARGIN - reach[3])
    tiles = math.ceil((reach[3] - reach[1] + 2 * MARGIN) / (kit.TILE_LENGTH_NM / 1000) - 1e-9)
    nmos = layout.row([LOADS, FOLLOWER], nmos_left, nmos_edge, "up")
    keepout = layout.keepout(nmos)
    nmos_inner = draw.rect(keepout[0] - MARGIN, passive_ring.inner[3] - tiles * kit.TILE_LENGTH_NM / 1000,
                           keepout[2] + MARGIN, passive_ring.inner[3])
    ground = cell.guard_ring("ptap1", nmos_inner)
    if abs(ground.outer[3] - passive_ring.outer[3]) > 1e-6:
        raise SystemExit(f"{CELL}: the two ptap rings do not line up at the channel")
    bridge = draw.rect(passive_ring.metal["right"][0], ground.metal["bottom"][1], ground.metal["left"][2],
                       ground.metal["bottom"][3])
    cell.box("Metal1", bridge)

    # CHANNEL
    channel_bottom = draw.snap(max(passive_ring.outer[3], ground.outer[3]) + GAP)
    channel = draw.Channel(cell, channel_bottom, TRACKS)
    pmos_edge = draw.snap(channel.top + GAP + ntap + MARGIN + 0.62)

    # PMOS ROW
    # The pair's place along x is searched so that no Metal2 of the top row comes too near the bottom's.
    bottom_drops = drops_of(nmos, "up")
    tail_pads, reference_pads = resistor_pads(tail), resistor_pads(reference)
    bottom_drops.append(("TAIL", draw.centre(tail_pads[1])))
    bottom_drops.append(("FB", draw.centre(reference_pads[1])))
    loads = [unit for unit in nmos if unit.device and unit.device.name in ("XMLA", "XMLB")]
    follower, = [unit for unit in nmos if unit.device and unit.device.name == "XMF"]
    bottom_drops.append(("DA", draw.centre(loads[0].gate_pads[0])))
    bottom_drops.append(("OUT", follower.gate_point()))

    diodes_width = layout.row_width([DIODES])
    pair_width = layout.row_width([PAIR])
    diodes_left = draw.snap(tail.extent[0] + 1.0)
    start = draw.snap(nmos_left + (ground.inner[2] - ground.inner[0] - pair_width) / 2 - OFFSET_RANGE / 2)
    start = max(start, draw.snap(diodes_left + diodes_width + GROUP_GAP))
    chosen = None
    for step in range(int(OFFSET_RANGE / OFFSET_STEP) + 1):
        pair_left = draw.snap(start + step * OFFSET_STEP)
        top = layout.sketch().row([PAIR], pair_left, pmos_edge, "down")
        top_drops = drops_of(top, "down")
        for unit in top:
            if unit.device:
                top_drops.append((unit.net("g"), unit.gate_point()))
        boxes = [box for net, point in bottom_drops + top_drops
                 for box in layout.drop_boxes(net, point, channel.y[net])]
        if not layout.clashes(boxes):
            chosen = pair_left
            break
    if chosen is None:
        raise SystemExit(f"{CELL}: no place of the pair keeps its Metal2 drops clear of the bottom row's")
    diodes = layout.row([DIODES], diodes_left, pmos_edge, "down")
    pair = layout.row([PAIR], chosen, pmos_edge, "down")
    pmos = diodes + pair
    keepout = layout.keepout(pmos)
    pmos_inner = draw.rect(min(keepout[0], tail.extent[0]) - MARGIN, keepout[1] - MARGIN,
                           keepout[2] + MARGIN, keepout[3] + MARGIN)
    supply = cell.guard_ring("ntap1", pmos_inner)
    if supply.outer[1] < channel.top + GAP - 1e-6:
        raise SystemExit(f"{CELL}: the PMOS ring reaches into the channel")

    # SUPPLY STRAPS AND DUMMIES
    for row, rail in ((nmos, ground.metal["bottom"]), (pmos, supply.metal["top"])):
        for unit in row:
            if not unit.device:
                cell.short_dummy(unit, rail)
                continue
            for terminal in "sd":
                if unit.net(terminal) in SUPPLIES:
                    cell.strap(unit, terminal, rail)

    # GATES
    diode_units = [unit for unit in diodes if unit.device]
    pb_bar = layout.bar(diode_units)
    for unit in diode_units + [loads[0]]:
        layout.tie_diode(unit)
    layout.bar(loads)
    for unit in [follower] + [unit for unit in pair if unit.device]:
        layout.bar([unit])

    # RESISTOR ENDS
    low_pad = reference_pads[0]
    cell.box("Metal1", draw.rect(low_pad[0], passive_ring.metal["bottom"][1], low_pad[2], low_pad[3]))
    riser_pad = tail_pads[0]
    riser_x = draw.snap(tail.extent[0] - RISER_ROOM / 2)
    riser_y = draw.centre(riser_pad)[1]
    cell.via(*draw.centre(riser_pad), metal2="x")
    cell.box("Metal2", draw.rect(riser_x - draw.METAL2_WIDTH / 2, riser_y - draw.METAL2_WIDTH / 2,
                                 draw.centre(riser_pad)[0], riser_y + draw.METAL2_WIDTH / 2))
    rail_y = draw.centre(supply.metal["bottom"])[1]
    cell.via(riser_x, rail_y, metal1="x")
    cell.metal2_vertical(riser_x, riser_y, rail_y)

    # DROPS
    top_drops = drops_of(pair, "down")
    for unit in pair:
        if unit.device:
            top_drops.append((unit.net("g"), unit.gate_point()))
    pb_x = draw.centre(diode_units[1].gate_pads[0])[0]
    top_drops.append(("PB", (pb_x, draw.centre(pb_bar)[1])))
    boxes = [box for net, point in bottom_drops + top_drops for box in layout.drop_boxes(net, point, channel.y[net])]
    boxes.append(("VDD", draw.rect(riser_x - draw.METAL2_WIDTH / 2, riser_y, riser_x + draw.METAL2_WIDTH / 2, rail_y)))
    clashes = layout.clashes(boxes)
    if clashes:
        raise SystemExit(f"{CELL}: Metal2 of {clashes[0][0][0]} and {clashes[0][1][0]} come too near at "
                         f"{clashes[0][0][1]} and {clashes[0][1][1]}")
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
    cell.label("PB", pb_bar)
    for net, bar in (("VSS", ground.metal["bottom"]), ("VDD", supply.metal["top"])):
        cell.label(net, draw.rect(bar[0], bar[1], bar[0] + 2 * draw.TRACK_PITCH, bar[3]))
    unlabelled = set(circuit.ports) - set(INPUTS + SUPPLIES + ("PB",))
    if unlabelled:
        raise SystemExit(f"{CELL}: ports without a label: {sorted(unlabelled)}")

    cell.thick_oxide()
    print(f"wrote {cell.write(options.output)}")


if __name__ == "__main__":
    main()

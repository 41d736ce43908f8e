import itertools
import math

import draw
import kit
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
# Room inside the tail resistor's ring for the Metal2 that takes its ends to TAIL and to VDD.
RISER_ROOM = 1.6
RING_GAP = 0.5
# From the tail resistor's ptap ring to the PMOS ring: the ring's NWell reaches 0.62 um past it, and NW.f1
# asks 0.62 um more to a substrate tie.
WELL_GAP = 1.5
GAP = 0.3
# The VDD rail between the PMOS rows lies this far above the pair's extent.
TRACK_CLEAR = 0.24
OFFSET_STEP = 0.05
OFFSET_RANGE = 6.0
# Metal2 of the VDD run over the tail resistor's top clears the resistor by this much.
RUN_CLEAR = 0.5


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
        copy.cell = self.cell.sketch()
        return copy

    def place(self, name, corner, rotation=0, mirror=False):
        """A device turned as given, with the lower left corner of its extent at corner."""
        device = self.circuit.device(name)
        library_cell = self.cell.library[device.cell_name]
        extent = draw.Placed(library_cell, (0, 0), rotation, mirror).extent
        origin = (draw.snap(corner[0] - extent[0]), draw.snap(corner[1] - extent[1]))
        return self.cell.place(device.cell_name, origin, rotation, mirror, device)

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
    return net, draw.metal2_line(point[0], point[1], track)


def clashes(lines):
    return [(first, second) for first, second in itertools.combinations(lines, 2)
            if first[0] != second[0] and draw.too_close(first[1], second[1])]


def main():
    options = draw.arguments(CELL)
    layout = Layout(options)
    cell, circuit = layout.cell, layout.circuit
    ptap = kit.TAP_THICKNESS_NM["ptap1"] / 1000
    ntap = kit.TAP_THICKNESS_NM["ntap1"] / 1000
    tile = kit.TILE_LENGTH_NM / 1000

    # TAIL RESISTOR
    # Flipped left to right, so that its TAIL end lies at the lower right, toward the channel, and its
    # VDD end at the upper left.
    tail = layout.place("XRT", (RESISTOR_MARGIN, 0), 180, True)
    tail_ring = cell.guard_ring("ptap1", draw.rect(0, tail.extent[1] - RESISTOR_MARGIN, tail.extent[2] + RISER_ROOM,
                                                   tail.extent[3] + RISER_ROOM))
    tail_end, supply_end = sorted(tail.strips, key=lambda pad: pad[1])

    # NMOS RING
    # The loads, the follower and the reference resistor, turned a quarter so that its FB end lies at the
    # upper left, toward the channel. The ring's bottom lines up with the tail resistor's ring.
    reach = keepout(layout.sketch().row([LOADS, FOLLOWER], 0, 0, "up"))
    nmos_left = draw.snap(tail_ring.outer[2] + RING_GAP + ptap + MARGIN - reach[0])
    bottom = draw.snap(tail_ring.inner[1])
    nmos = layout.row([LOADS, FOLLOWER], nmos_left, draw.snap(bottom + MARGIN - reach[1]), "up")
    area = keepout(nmos)
    reference = layout.place("XR", (area[2] + RESISTOR_GAP, bottom + RESISTOR_MARGIN), 90)
    reference_end, ground_end = sorted(reference.strips, key=lambda pad: pad[0])
    top = max(area[3] + MARGIN, reference.extent[3] + RESISTOR_MARGIN)
    area = draw.union(area, reference.extent)
    tiles = math.ceil((top - bottom) / tile - 1e-9)
    ground = cell.guard_ring("ptap1", draw.rect(area[0] - MARGIN, bottom, area[2] + RESISTOR_MARGIN,
                                                bottom + tiles * tile))
    cell.box("Metal1", draw.rect(tail_ring.metal["right"][0], ground.metal["bottom"][1], ground.metal["left"][2],
                                 ground.metal["bottom"][3]))
    loads = named(nmos, "XMLA", "XMLB")

    # CHANNEL
    channel = draw.Channel(cell, draw.snap(ground.outer[3] + GAP), TRACKS)
    bottom_drops = drops_of(nmos, "up", gates=False) + [
        ("FB", draw.centre(reference_end)),
        ("DA", draw.centre(loads[0].gate_pads[0])),
        ("OUT", named(nmos, "XMF")[0].gate_point()),
    ]

    # PMOS RING
    # The pair lies next to the channel, about the middle, and the PB diodes beyond it, with a VDD rail between
    # the rows. The pair is moved along x until no Metal2 drop of it comes too near one from the bottom.
    below = -keepout(layout.sketch().row([PAIR], 0, 0, "down"))[1]
    pair_edge = draw.snap(channel.top + GAP + ntap + MARGIN + below)
    pair_width = keepout(layout.sketch().row([PAIR], 0, 0, "down"))[2]
    diodes_width = keepout(layout.sketch().row([DIODES], 0, 0, "down"))[2]
    reach = keepout(layout.sketch().row([DIODES], 0, 0, "down"))
    diodes_left = draw.snap(tail_ring.outer[2] + WELL_GAP + ntap + MARGIN - reach[0])
    start = draw.snap(diodes_left + (diodes_width - pair_width - OFFSET_RANGE) / 2)
    for step in range(int(OFFSET_RANGE / OFFSET_STEP) + 1):
        pair_left = draw.snap(start + step * OFFSET_STEP)
        trial = drops_of(layout.sketch().row([PAIR], pair_left, pair_edge, "down"), "down")
        if not clashes([metal2_line(net, point, channel.y[net]) for net, point in bottom_drops + trial]):
            break
    else:
        raise SystemExit(f"{CELL}: no place of the pair keeps its Metal2 drops clear of the bottom row's")
    pair = layout.row([PAIR], pair_left, pair_edge, "down")
    rail_y = draw.snap(keepout(pair)[3] + TRACK_CLEAR)
    diodes = layout.row([DIODES], diodes_left,
                        draw.snap(rail_y + draw.TRACK_WIDTH / 2 + draw.METAL1_SPACE - reach[1]), "down")
    area = keepout(diodes + pair)
    supply = cell.guard_ring("ntap1", draw.rect(area[0] - MARGIN, area[1] - MARGIN, area[2] + MARGIN,
                                                area[3] + MARGIN))
    if supply.outer[1] < channel.top + GAP - 1e-6:
        raise SystemExit(f"{CELL}: the PMOS ring reaches into the channel")
    rail = cell.box("Metal1", draw.rect(supply.metal["left"][0], rail_y - draw.TRACK_WIDTH / 2,
                                        supply.metal["right"][2], rail_y + draw.TRACK_WIDTH / 2))

    # SUPPLY STRAPS AND DUMMIES
    for row, row_rail in ((nmos, ground.metal["bottom"]), (pair, rail), (diodes, supply.metal["top"])):
        for unit in row:
            if not unit.device:
                cell.short_dummy(unit, row_rail)
                continue
            for terminal in "sd":
                if unit.net(terminal) in SUPPLIES:
                    cell.strap(unit, terminal, row_rail)

    # GATES
    references = named(diodes, "XMR1", "XMR2", "XMR3", "XMR4")
    bias = layout.bar(references)
    for unit in references + named(nmos, "XMLA"):
        layout.cell.tie_diode(unit)
    layout.bar(loads)

    # RESISTOR ENDS
    # The reference resistor's far end runs down to the ring. The tail resistor's TAIL end rises on Metal2
    # beside it and crosses its ring into the channel; its VDD end runs over its top into the PMOS ring.
    cell.box("Metal1", draw.rect(ground_end[0], ground.metal["bottom"][1], ground_end[2], ground_end[3]))
    half = draw.METAL2_WIDTH / 2
    riser_x = draw.snap(tail.extent[2] + RISER_ROOM / 2)
    land_x = draw.snap(tail_ring.outer[2] + RING_GAP)
    track_y = channel.y["TAIL"]
    pad_x, pad_y = draw.centre(tail_end)
    cell.via(pad_x, pad_y, metal2="x")
    tail_metal = [draw.rect(pad_x, pad_y - half, riser_x + half, pad_y + half),
                  draw.rect(riser_x - half, pad_y - half, riser_x + half, track_y + half),
                  draw.rect(riser_x - half, track_y - half, land_x + half, track_y + half)]
    for box in tail_metal:
        cell.box("Metal2", box)
    cell.via(land_x, track_y, metal1="x", metal2="x")
    channel.reach("TAIL", land_x)
    pad_x, pad_y = draw.centre(supply_end)
    run_y = draw.snap(tail.extent[3] + RUN_CLEAR)
    wall = supply.metal["left"]
    wall_x = draw.centre(wall)[0]
    wall_y = draw.snap(min(run_y, wall[3] - draw.METAL1_VIA_PAD[1]))
    if wall_y < wall[1] + draw.METAL1_VIA_PAD[1]:
        raise SystemExit(f"{CELL}: the VDD run cannot reach the PMOS ring's side")
    cell.via(pad_x, pad_y)
    supply_metal = [draw.rect(pad_x - half, pad_y, pad_x + half, run_y + half),
                    draw.rect(pad_x - half, run_y - half, wall_x + half, run_y + half),
                    draw.rect(wall_x - half, wall_y, wall_x + half, run_y + half)]
    for box in supply_metal:
        cell.box("Metal2", box)
    cell.via(wall_x, wall_y)

    # DROPS
    # PB leaves its bar at the first diode's pad that keeps clear of the other drops.
    fixed = [("TAIL", box) for box in tail_metal] + [("VDD", box) for box in supply_metal]
    for unit in references:
        top_drops = drops_of(pair, "down") + [("PB", (draw.centre(unit.gate_pads[0])[0], draw.centre(bias)[1]))]
        lines = [metal2_line(net, point, channel.y[net]) for net, point in bottom_drops + top_drops] + fixed
        found = clashes(lines)
        if not found:
            break
    if found:
        (first, first_box), (second, second_box) = found[0]
        raise SystemExit(f"{CELL}: Metal2 of {first} and {second} come too near at {first_box} and {second_box}")
    for net, point in bottom_drops + top_drops:
        channel.drop(net, point)
    missing = set(TRACKS) - set(channel.span)
    if missing:
        raise SystemExit(f"{CELL}: tracks that no device reaches: {sorted(missing)}")

    # PORTS
    right = max(ground.outer[2], supply.outer[2])
    for net in INPUTS:
        cell.label(net, channel.extend(net, right))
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

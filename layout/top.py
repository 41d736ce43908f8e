import argparse
import itertools
import math
from collections import defaultdict
from pathlib import Path

import gdstk

import draw
import kit
import layers
from netlist import NetlistError, read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ("vi_ref", "ramp_core", "cap_array", "comp_high", "comp_low", "rs_latch")

# THE MASTER ROW
# The master copies and their dummies in one row over the PB diodes of vi_ref, turned as those diodes are.
MASTER_ROW = (None, "XMM1", "XMM2", "XMM3", "XMM4", None)
MASTER_TRACKS = ("PB", "IM")

# RULES IN UM
# Each via: its size, and how far the metal below and the metal above must enclose it.
VIA_RULES = {"Via1": (0.19, 0.05, 0.05), "Via2": (0.19, 0.05, 0.05), "Via3": (0.19, 0.05, 0.05),
             "Via4": (0.19, 0.05, 0.05), "TopVia1": (0.42, 0.1, 0.42), "TopVia2": (0.9, 0.5, 0.5)}
VIA_SPACE = 0.22
# Least half size of a pad: Mn.d area on a square between two vias, TM1.a and TM2.a widths.
PAD = 0.39
LEAST_HALF = {"Metal2": PAD / 2, "Metal3": PAD / 2, "Metal4": PAD / 2, "TopMetal1": 0.82, "TopMetal2": 1.0}
# From a Via1 centre to the end of the Metal1 under it.
VIA_REACH = 0.145
WIRE = 0.3
WIDE_WIRE = 2.0
# Metal2 to Metal5 keep the 0.24 um that Mn.e asks beside lines wider than 0.39 um.
SPACE = {"Metal1": 0.18, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64,
         "TopMetal2": 2.0}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# SPACING IN UM
EDGE = 5.0
ROW_GAP = 1.5
CAP_GAP = 4.0
TRUNK_GAP = 5.0
COMPARATOR_GAP = 4.03
LATCH_GAP = 4.0
STAGGER = 0.65
FIRST_STACK = 1.0
SUPPLY_WIDTH = 1.2
SUPPLY_PITCH = 12.0
UNIT_GAP = 0.21
MARGIN = 0.3
# Metal5 under the via stack that lands RAMP on the top plate keeps this far from the tiles' bottom plates.
PLATE_CLEAR = 0.6


class Drawn:
    """A drawn cell in the top cell, turned as given."""

    def __init__(self, cell, nets, rotation=0, mirror=False):
        self.cell = cell
        self.name = cell.name
        self.nets = nets
        self.rotation = rotation
        self.mirror = mirror
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.frame = draw.Placed(cell, (0, 0), rotation, mirror).to_cell(draw.rect(x0, y0, x1, y1))
        self.placed = None
        self.flat = {}

    @property
    def width(self):
        return draw.snap(self.frame[2] - self.frame[0])

    @property
    def height(self):
        return draw.snap(self.frame[3] - self.frame[1])

    def at(self, x, y):
        origin = (draw.snap(x - self.frame[0]), draw.snap(y - self.frame[1]))
        self.placed = draw.Placed(self.cell, origin, self.rotation, self.mirror)
        self.flat = {}
        return self

    @property
    def box(self):
        return self.placed.extent

    def shapes(self, name):
        if name not in self.flat:
            number, datatype = layers.layer(name)
            found = []
            for polygon in self.cell.get_polygons(layer=number, datatype=datatype):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append(self.placed.to_cell(draw.rect(x0, y0, x1, y1)))
            self.flat[name] = found
        return self.flat[name]

    def pin(self, net):
        """(metal, pin box) of the cell's own port label."""
        for text, metal, box in draw.port_boxes(self.cell):
            if text == net:
                return metal, self.placed.to_cell(box)
        raise SystemExit(f"{self.name} has no port label {net}")

    def bar(self, net):
        """The longest Metal1 shape under the port label: a ring bar or a gate bar."""
        metal, pin = self.pin(net)
        x, y = draw.centre(pin)
        under = [box for box in self.shapes(metal) if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        if not under:
            raise SystemExit(f"{self.name}: no {metal} under the {net} label")
        return max(under, key=lambda box: max(box[2] - box[0], box[3] - box[1]))

    def side(self, net):
        """The side of the extent that a port's pin box touches or nearly touches."""
        _, pin = self.pin(net)
        gaps = {"left": pin[0] - self.box[0], "right": self.box[2] - pin[2],
                "bottom": pin[1] - self.box[1], "top": self.box[3] - pin[3]}
        side = min(gaps, key=gaps.get)
        if gaps[side] > 1.0:
            raise SystemExit(f"{self.name}: the {net} pin lies {gaps[side]} um inside the cell, not at a side")
        return side


class Top:
    def __init__(self, name, options):
        self.cell = draw.Cell(name, options.library)
        self.shapes = []
        self.allowed = defaultdict(list)
        self.drawn = {}
        self.placed = []
        for cell_name in DRAWN:
            path = options.cells / f"{cell_name}.gds"
            if not path.is_file():
                raise SystemExit(f"{name}: {path} is missing; draw {cell_name} first")
            cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
            if cell_name not in cells:
                raise SystemExit(f"{path} has no cell {cell_name}")
            self.drawn[cell_name] = self.share(cells[cell_name])

    def share(self, cell):
        """The cell with its device and tap cells taken from the device library, so that each name is written once."""
        for reference in cell.references:
            child = reference.cell
            if child.name in self.cell.library:
                reference.cell = self.cell.library[child.name]
            else:
                self.share(child)
        return cell

    def add(self, drawn):
        self.placed.append(drawn)
        self.cell.top.add(gdstk.Reference(drawn.cell, drawn.placed.origin, math.radians(drawn.rotation),
                                          x_reflection=drawn.mirror))

    # SHAPES
    def box(self, net, metal, box):
        self.cell.box(metal, box)
        self.shapes.append((net, metal, box))
        return box

    def wire(self, net, metal, start, end, width=WIRE):
        half = width / 2
        return self.box(net, metal, draw.rect(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                                             max(start[0], end[0]) + half, max(start[1], end[1]) + half))

    def path(self, net, points, low="Metal3", high="Metal4"):
        """Horizontal runs on low and vertical runs on high, with a via where they meet."""
        for start, end in zip(points, points[1:]):
            if start[0] != end[0] and start[1] != end[1]:
                raise ValueError(f"{net}: {start} to {end} is not along an axis")
            self.wire(net, low if start[1] == end[1] else high, start, end)
        for before, corner, after in zip(points, points[1:], points[2:]):
            if (before[1] == corner[1]) != (corner[1] == after[1]):
                self.stack(net, *corner, low, high)

    def stack(self, net, x, y, low, high, low_pad=True, high_pad=True):
        """Vias from metal low up to metal high, with a square pad on each metal that encloses its vias.

        A pad at either end may be left out where the caller's own shape takes the via."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last):
            size = VIA_RULES[VIAS[index]][0]
            self.box(net, VIAS[index], draw.around(x, y, size / 2, size / 2))
        for index in range(first, last + 1):
            metal = METALS[index]
            if (index == first and not low_pad) or (index == last and not high_pad):
                continue
            halves = [LEAST_HALF.get(metal, 0) if first < index < last else WIRE / 2]
            if metal.startswith("TopMetal"):
                halves.append(LEAST_HALF[metal])
            if index > first:
                size, _, above = VIA_RULES[VIAS[index - 1]]
                halves.append(size / 2 + above)
            if index < last:
                size, below, _ = VIA_RULES[VIAS[index]]
                halves.append(size / 2 + below)
            if metal == "Metal1":
                halves = [VIA_RULES["Via1"][0] / 2 + VIA_RULES["Via1"][1]]
            half = max(halves)
            self.box(net, metal, draw.around(x, y, half, half))

    def label(self, net, metal, box):
        self.cell.label(net, box, metal)

    # PIN ESCAPES
    def escape(self, drawn, port, reach, high="Metal4"):
        """The pin's Metal1 track run straight out of the cell by reach and a via stack up to high at its end."""
        _, pin = drawn.pin(port)
        side = drawn.side(port)
        net = drawn.nets[port]
        self.allowed[net].append(drawn.bar(port))
        x, y = draw.centre(pin)
        half = (pin[3] - pin[1]) / 2 if side in ("left", "right") else (pin[2] - pin[0]) / 2
        if side == "left":
            x = draw.snap(drawn.box[0] - reach)
            self.box(net, "Metal1", draw.rect(x - VIA_REACH, y - half, pin[0] + draw.GRID, y + half))
        elif side == "right":
            x = draw.snap(drawn.box[2] + reach)
            self.box(net, "Metal1", draw.rect(pin[2] - draw.GRID, y - half, x + VIA_REACH, y + half))
        else:
            raise SystemExit(f"{drawn.name}: {port} leaves by the {side}, which the top does not route")
        self.stack(net, x, y, "Metal1", high, low_pad=False, high_pad=False)
        return x, y

    def land(self, drawn, port, high="Metal3", spots=1, near_x=None, avoid_x=(), span=None):
        """Via stacks on an inner Metal1 shape of a cell, where their Metal2 keeps clear of the cell's own.

        One stack lands nearest near_x, or in the middle; more are spread along the shape."""
        clear = SPACE["Metal2"] + draw.GRID
        net = drawn.nets[port]
        shape = drawn.bar(port)
        if span:
            shape = draw.rect(max(shape[0], span[0]), shape[1], min(shape[2], span[1]), shape[3])
        self.allowed[net].append(drawn.bar(port))
        along_x = shape[2] - shape[0] >= shape[3] - shape[1]
        inset = VIA_REACH + draw.GRID
        if along_x:
            low, high_end = shape[0] + inset, shape[2] - inset
            fixed = draw.snap((shape[1] + shape[3]) / 2)
        else:
            low, high_end = shape[1] + inset, shape[3] - inset
            fixed = draw.snap((shape[0] + shape[2]) / 2)
        metal2 = drawn.shapes("Metal2")
        found = []
        steps = int((high_end - low) / 0.1)
        for step in range(steps + 1):
            position = draw.snap(low + step * 0.1)
            x, y = (position, fixed) if along_x else (fixed, position)
            pad = draw.around(x, y, PAD / 2 + clear, PAD / 2 + clear)
            if any(overlap(pad, other) for other in metal2):
                continue
            if any(abs(x - other) < 1.5 for other in avoid_x):
                continue
            found.append((x, y))
        if not found:
            raise SystemExit(f"{drawn.name}: no spot on the {net} shape {shape} keeps Metal2 clear")
        if spots == 1 and near_x is not None:
            chosen = [min(found, key=lambda point: abs(point[0] - near_x))]
        elif spots == 1:
            chosen = [found[len(found) // 2]]
        else:
            chosen = []
            for index in range(spots):
                target = low + (high_end - low) * (index + 0.5) / spots
                best = min(found, key=lambda point: abs((point[0] if along_x else point[1]) - target))
                if best not in chosen:
                    chosen.append(best)
        for x, y in chosen:
            self.stack(net, x, y, "Metal1", high, low_pad=False)
        return chosen

    # CHECKS
    def check(self):
        """Spacing between the top's own shapes of different nets, and from them to every metal of the cells."""
        problems = []
        by_layer = defaultdict(list)
        for net, layer, box in self.shapes:
            by_layer[layer].append((net, box))
        for layer, items in by_layer.items():
            space = SPACE.get(layer, VIA_SPACE)
            for (net_a, a), (net_b, b) in itertools.combinations(items, 2):
                if net_a != net_b and draw.too_close(a, b, space):
                    problems.append(f"{layer}: {net_a} {a} and {net_b} {b}")
        for layer in METALS:
            others = [(drawn.name, box) for drawn in self.placed for box in drawn.shapes(layer)]
            for net, box in by_layer.get(layer, []):
                for cell_name, other in others:
                    if draw.too_close(box, other, SPACE[layer]) and not any(inside(other, mine) for mine in self.allowed[net]):
                        problems.append(f"{layer}: {net} {box} and {cell_name}'s {other}")
        if problems:
            raise SystemExit("top: shapes too near\n  " + "\n  ".join(problems[:40]))


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(inner, outer):
    return inner[0] >= outer[0] - 1e-6 and inner[1] >= outer[1] - 1e-6 and inner[2] <= outer[2] + 1e-6 \
        and inner[3] <= outer[3] + 1e-6


def arguments():
    parser = argparse.ArgumentParser(description="Writes the layout of the oscillator's top cell.")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--library", type=Path, default=ROOT / "build/devices/devices.gds")
    parser.add_argument("--cells", type=Path, default=ROOT / "build/gds")
    parser.add_argument("--output", type=Path, default=ROOT / "build/gds")
    return parser.parse_args()


# MASTER ROW
def master_row(top, circuit, left, bottom):
    """The master copies in an ntap ring with PB and IM on a channel below it; gives the ring and the channel."""
    cell = top.cell
    names = [name for name in MASTER_ROW if name]
    devices = [circuit.device(name) for name in names]
    cell_name = devices[0].cell_name
    if any(device.cell_name != cell_name for device in devices):
        raise SystemExit("top: the master copies differ in size")
    library_cell = cell.library[cell_name]
    activ = draw.union(*draw.shapes(library_cell, "Activ"))
    pitch = draw.snap(activ[2] - activ[0] + UNIT_GAP)

    # ROW
    # Turned a half turn, as vi_ref's diodes are once vi_ref is flipped left to right, with the gates down.
    channel = draw.Channel(cell, bottom, MASTER_TRACKS)
    ntap = kit.TAP_THICKNESS_NM["ntap1"] / 1000
    probe = cell.sketch()
    trial = probe.place(cell_name, (0, 0), 180, False, devices[0])
    pads = probe.gate_contact(trial, "down")
    reach = draw.union(trial.extent, *pads)
    origin_y = draw.snap(channel.top + MARGIN + ntap + MARGIN - reach[1])
    origin_x = draw.snap(left + ntap + MARGIN - reach[0])
    row = []
    for index, name in enumerate(MASTER_ROW):
        device = circuit.device(name) if name else None
        placed = cell.place(cell_name, (origin_x + index * pitch, origin_y), 180, False, device)
        if device:
            cell.gate_contact(placed, "down")
        row.append(placed)
    keepout = draw.union(*[unit.extent for unit in row], *[pad for unit in row for pad in unit.gate_pads])
    ring = cell.guard_ring("ntap1", draw.grow(keepout, MARGIN))

    # STRAPS, DUMMIES AND GATES
    for unit in row:
        if not unit.device:
            cell.short_dummy(unit, ring.metal["top"])
            continue
        for terminal in "sd":
            if unit.net(terminal) == "VDD":
                cell.strap(unit, terminal, ring.metal["top"])
    copies = [unit for unit in row if unit.device]
    cell.box("Metal1", draw.union(*[pad for unit in copies for pad in unit.gate_pads]))
    for unit in copies:
        for point in unit.strip_points("d", "down"):
            channel.drop(unit.net("d"), point)
    channel.drop("PB", draw.centre(copies[0].gate_pads[0]))
    return ring, channel, copies


def tile_top(capacitor):
    """Top edge of the tiles' Metal5, which lies below the RAMP stub."""
    stub = capacitor.pin("RAMP")[1]
    return max(box[3] for box in capacitor.shapes("Metal5") if box[3] <= stub[1] + 1e-6)


def main():
    options = arguments()
    name = options.netlist.stem
    try:
        circuit = read_subcircuit(options.netlist, name)
    except NetlistError as error:
        raise SystemExit(f"{name}: {error}") from None
    placed_cells = {cell_name for _, _, cell_name in circuit.instances}
    if placed_cells != set(DRAWN):
        raise SystemExit(f"{name}: the netlist places {sorted(placed_cells)}, the top draws {sorted(DRAWN)}")
    differ = {device.name for device in circuit.devices} ^ {unit for unit in MASTER_ROW if unit}
    if differ or circuit.passives:
        raise SystemExit(f"{name}: the master row and the netlist differ in {sorted(differ)}")

    top = Top(name, options)
    nets = {}
    for _, instance_nets, cell_name in circuit.instances:
        try:
            ports = read_subcircuit(options.netlist.parent / f"{cell_name}.spice", cell_name).ports
        except NetlistError as error:
            raise SystemExit(f"{name}: {error}") from None
        if len(ports) != len(instance_nets):
            raise SystemExit(f"{name}: {cell_name} has {len(ports)} ports and is placed with {len(instance_nets)} nets")
        nets[cell_name] = dict(zip(ports, instance_nets))
    # vi_ref is flipped left to right, so that its PB diodes lie at the left, under the master row and the IM
    # input of ramp_core.
    vi_ref = Drawn(top.drawn["vi_ref"], nets["vi_ref"], 180, True)
    core = Drawn(top.drawn["ramp_core"], nets["ramp_core"])
    capacitor = Drawn(top.drawn["cap_array"], nets["cap_array"])
    high = Drawn(top.drawn["comp_high"], nets["comp_high"])
    low = Drawn(top.drawn["comp_low"], nets["comp_low"])
    latch = Drawn(top.drawn["rs_latch"], nets["rs_latch"])

    # FLOORPLAN
    # The loop runs left to right along the upper row: ramp_core, the tiles, the comparators and the latch.
    # The tiles lie between ramp_core and the comparators, so RAMP reaches all three on one short run above
    # them. vi_ref and the master row lie below ramp_core; the rest of the lower row is kept for the DAC.
    vi_ref.at(EDGE, 0)
    ring, channel, copies = master_row(top, circuit, vi_ref.box[0], draw.snap(vi_ref.box[3] + MARGIN))
    row_bottom = draw.snap(ring.outer[3] + draw.WELL_OVER_NTAP + ROW_GAP)
    core.at(EDGE, row_bottom)
    ramp_y = draw.centre(core.pin("RAMP")[1])[1]
    capacitor.at(draw.snap(core.box[2] + CAP_GAP), 0)
    plate_top = tile_top(capacitor)
    top_via, under_top, over_top = VIA_RULES["TopVia1"]
    capacitor.at(capacitor.box[0], draw.snap(ramp_y - top_via / 2 - under_top - PLATE_CLEAR - plate_top))
    column = draw.snap(capacitor.box[2] + TRUNK_GAP)
    low.at(column, row_bottom)
    high.at(column, draw.snap(low.box[3] + COMPARATOR_GAP))
    row_top = max(core.box[3], high.box[3])
    latch.at(draw.snap(high.box[2] + LATCH_GAP), draw.snap(row_top - latch.height))
    right = draw.snap(latch.box[2] + EDGE)
    upper = draw.snap(row_top + 2.5)
    for drawn in (vi_ref, core, capacitor, high, low, latch):
        top.add(drawn)
    lane = [draw.snap(FIRST_STACK + index * STAGGER) for index in range(4)]
    lower_lanes = (draw.snap(row_bottom - 1.0), draw.snap(row_bottom - 1.0 - STAGGER))
    upper_lanes = (draw.snap(row_top + 1.0), draw.snap(row_top + 1.0 + STAGGER))

    # MASTER CURRENT
    im_pin = top.escape(core, "IM", lane[0])
    channel.reach("IM", im_pin[0])
    top.stack("IM", im_pin[0], channel.y["IM"], "Metal1", "Metal4", low_pad=False)
    top.wire("IM", "Metal4", (im_pin[0], channel.y["IM"]), im_pin)
    gate_x = draw.centre(copies[0].gate_pads[0])[0]
    pb_spot = top.land(vi_ref, "PB", "Metal4", near_x=gate_x)[0]
    channel.reach("PB", pb_spot[0])
    top.stack("PB", pb_spot[0], channel.y["PB"], "Metal1", "Metal4", low_pad=False)
    top.wire("PB", "Metal4", pb_spot, (pb_spot[0], channel.y["PB"]))
    channel.draw()

    # RAMP
    # One Metal3 run from ramp_core over the tiles' top plate to the comparators' trunk on Metal4; the
    # top plate is reached through a stack at the tiles' stub, which is lengthened on TopMetal1.
    ramp_start = top.escape(core, "RAMP", lane[0], high="Metal3")
    trunk_x = draw.snap(column - lane[0])
    ramp_low = top.escape(low, "INN", lane[0])
    ramp_high = top.escape(high, "INP", lane[0])
    top.wire("RAMP", "Metal3", ramp_start, (trunk_x, ramp_start[1]))
    top.stack("RAMP", trunk_x, ramp_start[1], "Metal3", "Metal4")
    top.wire("RAMP", "Metal4", ramp_low, ramp_high)
    stub = capacitor.pin("RAMP")[1]
    stub_x = draw.centre(stub)[0]
    top.stack("RAMP", stub_x, ramp_start[1], "Metal3", "TopMetal1")
    top.box("RAMP", "TopMetal1", draw.rect(stub[0], stub[1], stub[2], ramp_start[1] + top_via / 2 + over_top))
    top.allowed["RAMP"] += capacitor.shapes("TopMetal1")
    top.allowed["VSS"] += capacitor.shapes("Metal5")
    ramp_label = draw.rect(core.box[2] + lane[1], ramp_start[1] - WIRE / 2, core.box[2] + lane[1] + 1.0,
                           ramp_start[1] + WIRE / 2)

    # COMPARATOR BIAS
    ibp = top.escape(core, "IBP", lane[0])
    ibn = top.escape(core, "IBN", lane[1])
    ibn_spot = top.land(high, "IBN", "Metal3", near_x=high.box[0])[0]
    ibp_spot = top.land(low, "IBP", "Metal3", near_x=low.box[0])[0]
    top.path("IBN", [ibn, (ibn[0], ibn_spot[1]), ibn_spot])
    top.path("IBP", [ibp, (ibp[0], ibp_spot[1]), ibp_spot])

    # THRESHOLDS
    vh = top.escape(high, "INN", lane[1])
    top.wire("VH", "Metal4", vh, (vh[0], upper))
    vl_cell = top.escape(vi_ref, "VL", lane[0], high="Metal3")
    vl_low = top.escape(low, "INP", lane[3])
    top.wire("VL", "Metal3", (0, vl_cell[1]), vl_cell)
    top.path("VL", [vl_cell, (vl_low[0], vl_cell[1]), vl_low])

    # LATCH INPUTS
    r_out = top.escape(high, "OUT", lane[0])
    r_in = top.escape(latch, "R", draw.snap(latch.box[0] - r_out[0]))
    top.wire("R", "Metal4", r_out, r_in)
    s_out = top.escape(low, "OUT", lane[0], high="Metal3")
    s_in = top.escape(latch, "S", draw.snap(latch.box[0] - high.box[2] - lane[2]))
    top.path("S", [s_out, (s_in[0], s_out[1]), s_in])
    reset = top.escape(latch, "RST", draw.snap(latch.box[0] - high.box[2] - lane[1]))
    top.path("RST", [reset, (reset[0], lower_lanes[1]), (right, lower_lanes[1])])

    # LATCH OUTPUTS
    # CHGB and DIS run back to ramp_core above the upper row, DIS also down to comp_low's boost input.
    chgb_latch = top.escape(latch, "CHGB", lane[0])
    dis_latch = top.escape(latch, "DIS", lane[1])
    clk = top.escape(latch, "CLK", lane[2], high="Metal3")
    top.wire("CLK", "Metal3", clk, (right, clk[1]))
    dis_core = top.escape(core, "DIS", lane[0])
    chgb_core = top.escape(core, "CHGB", lane[1])
    dis_low = top.escape(low, "DIS", lane[1])
    top.path("CHGB", [chgb_core, (chgb_core[0], upper_lanes[1]), (chgb_latch[0], upper_lanes[1]), chgb_latch])
    top.path("DIS", [dis_core, (dis_core[0], upper_lanes[0]), (dis_latch[0], upper_lanes[0]),
                     (dis_latch[0], lower_lanes[0]), (dis_low[0], lower_lanes[0]), dis_low])

    # SUPPLIES
    signal_x = sorted({draw.centre(box)[0] for net, layer, box in top.shapes if layer == "Metal4"})
    low_rise = draw.snap(low.box[0] + 0.8 * low.width)
    # comp_high's VSS reaches the row's strap right of comp_low's VDD rise.
    spans = {("comp_high", "VSS"): (low_rise + 2.0, high.box[2])}
    strap = {}
    for drawn, net in ((vi_ref, "VSS"), (vi_ref, "VDD"), (core, "VSS"), (core, "VDD"), (low, "VSS"), (low, "VDD"),
                       (high, "VSS"), (high, "VDD"), (latch, "VSS"), (latch, "VDD")):
        bar = drawn.bar(net)
        span = spans.get((drawn.name, net), (bar[0], bar[2]))
        bar = draw.rect(max(bar[0], span[0]), bar[1], min(bar[2], span[1]), bar[3])
        spots = max(2, int((bar[2] - bar[0]) / SUPPLY_PITCH))
        top.land(drawn, net, "Metal5", spots=spots, avoid_x=signal_x, span=span)
        strap[drawn.name, net] = draw.rect(bar[0], draw.centre(bar)[1] - SUPPLY_WIDTH / 2, bar[2],
                                           draw.centre(bar)[1] + SUPPLY_WIDTH / 2)
    ring_spots = max(2, int((ring.metal["top"][2] - ring.metal["top"][0]) / SUPPLY_PITCH))
    for index in range(ring_spots):
        bar = ring.metal["top"]
        x = draw.snap(bar[0] + (bar[2] - bar[0]) * (index + 0.5) / ring_spots)
        top.stack("VDD", x, draw.centre(bar)[1], "Metal1", "Metal5")

    # Metal5 grid: VSS along the bottom and under the upper row, VDD along the top and over vi_ref and the
    # master row, joined by a VSS spine at the left and a VDD spine at the right.
    spine_vss = draw.snap(EDGE - 3.5)
    spine_vdd = draw.snap(right - 3.5)
    vss_bottom = strap["vi_ref", "VSS"]
    vss_row = draw.union(strap["ramp_core", "VSS"], strap["comp_low", "VSS"])
    top.box("VSS", "Metal5", draw.rect(spine_vss, vss_bottom[1], vss_bottom[2], vss_bottom[3]))
    top.box("VSS", "Metal5", draw.rect(spine_vss, vss_bottom[1], spine_vss + SUPPLY_WIDTH, vss_row[3]))
    vss_high = strap["comp_high", "VSS"]
    vss_latch = strap["rs_latch", "VSS"]
    high_drop = draw.snap(low.box[2] + (high.box[2] - low.box[2]) / 2)
    latch_drop = draw.snap(draw.centre(vss_latch)[0])
    top.box("VSS", "Metal5", draw.rect(spine_vss, vss_row[1], latch_drop + SUPPLY_WIDTH / 2, vss_row[3]))
    top.box("VSS", "Metal5", vss_high)
    top.box("VSS", "Metal5", vss_latch)
    top.box("VSS", "Metal5", draw.rect(high_drop - SUPPLY_WIDTH / 2, vss_row[1], high_drop + SUPPLY_WIDTH / 2,
                                       vss_high[3]))
    top.box("VSS", "Metal5", draw.rect(latch_drop - SUPPLY_WIDTH / 2, vss_row[1], latch_drop + SUPPLY_WIDTH / 2,
                                       vss_latch[3]))

    # QUIET GROUND
    # The tiles' bottom plates return on TopMetal2 to the VSS port alone. On the shared Metal5 the latch's
    # edges lifted them by 9 mV, and RAMP with them.
    cap_ground = capacitor.pin("VSS")[1]
    plates = min(box[1] for box in capacitor.shapes("TopMetal1"))
    tap_x = draw.centre(cap_ground)[0]
    tap_y = draw.snap(plates - SPACE["TopMetal1"] - LEAST_HALF["TopMetal2"] - MARGIN)
    port = draw.centre(draw.rect(spine_vss, vss_bottom[1], spine_vss + SUPPLY_WIDTH, vss_bottom[3]))
    top.box("VSS", "Metal5", draw.rect(cap_ground[0], tap_y - PAD, cap_ground[2], cap_ground[3]))
    top.stack("VSS", tap_x, tap_y, "Metal5", "TopMetal2", low_pad=False)
    top.stack("VSS", *port, "Metal5", "TopMetal2", low_pad=False)
    top.wire("VSS", "TopMetal2", (tap_x, tap_y), (tap_x, port[1]), WIDE_WIRE)
    top.wire("VSS", "TopMetal2", (tap_x, port[1]), port, WIDE_WIRE)
    vdd_row = draw.union(strap["ramp_core", "VDD"], strap["comp_high", "VDD"], strap["rs_latch", "VDD"])
    top.box("VDD", "Metal5", draw.rect(vdd_row[0], vdd_row[1], spine_vdd + SUPPLY_WIDTH, vdd_row[3]))
    vdd_low = strap["comp_low", "VDD"]
    top.box("VDD", "Metal5", vdd_low)
    top.box("VDD", "Metal5", draw.rect(low_rise - SUPPLY_WIDTH / 2, vdd_low[1], low_rise + SUPPLY_WIDTH / 2,
                                       vdd_row[3]))
    vdd_bottom = strap["vi_ref", "VDD"]
    ring_bar = ring.metal["top"]
    top.box("VDD", "Metal5", draw.rect(vdd_bottom[0], vdd_bottom[1], ring.outer[2],
                                       draw.centre(ring_bar)[1] + SUPPLY_WIDTH / 2))
    top.box("VDD", "Metal5", draw.rect(vdd_bottom[0], vdd_bottom[1], spine_vdd + SUPPLY_WIDTH, vdd_bottom[3]))
    top.box("VDD", "Metal5", draw.rect(spine_vdd, vdd_bottom[1], spine_vdd + SUPPLY_WIDTH, vdd_row[3]))

    # PORTS
    top.label("VDD", "Metal5", draw.rect(spine_vdd, vdd_row[1], spine_vdd + SUPPLY_WIDTH, vdd_row[3]))
    top.label("VSS", "Metal5", draw.rect(spine_vss, vss_bottom[1], spine_vss + SUPPLY_WIDTH, vss_bottom[3]))
    top.label("VH", "Metal4", draw.rect(vh[0] - WIRE / 2, upper - 1.0, vh[0] + WIRE / 2, upper))
    top.label("VL", "Metal3", draw.rect(0, vl_cell[1] - WIRE / 2, 1.0, vl_cell[1] + WIRE / 2))
    top.label("RST", "Metal3", draw.rect(right - 1.0, lower_lanes[1] - WIRE / 2, right, lower_lanes[1] + WIRE / 2))
    top.label("CLK", "Metal3", draw.rect(right - 1.0, clk[1] - WIRE / 2, right, clk[1] + WIRE / 2))
    top.label("RAMP", "Metal3", ramp_label)
    unlabelled = set(circuit.ports) - {"VDD", "VSS", "VH", "VL", "RST", "CLK", "RAMP"}
    if unlabelled:
        raise SystemExit(f"{name}: ports without a label: {sorted(unlabelled)}")

    # The master row's thick oxide reaches down to vi_ref's, so that the two merge.
    top.cell.box("ThickGateOx", draw.rect(ring.outer[0] - draw.WELL_OVER_NTAP - draw.OXIDE_OVER_POLY,
                                          vi_ref.box[3] - draw.GRID,
                                          ring.outer[2] + draw.WELL_OVER_NTAP + draw.OXIDE_OVER_POLY,
                                          ring.outer[3] + draw.WELL_OVER_NTAP + draw.OXIDE_OVER_POLY))
    top.check()
    path = top.cell.write(options.output)
    (x0, y0), (x1, y1) = top.cell.top.bounding_box()
    print(f"wrote {path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()

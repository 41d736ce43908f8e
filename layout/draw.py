import argparse
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

import kit
import layers

ROOT = Path(__file__).resolve().parent.parent
GRID = kit.GRID_NM / 1000

# RULES IN UM
CONT = 0.16
CONT_TO_ACTIV = 0.14
POLY_OVER_CONT = 0.07
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL1_AREA = 0.09
VIA = 0.19
METAL2_WIDTH = 0.20
METAL2_AREA = 0.144
METAL2_SPACE = 0.21
WELL_OVER_NTAP = 0.62
OXIDE_OVER_POLY = 0.34

# DRAWN SIZES IN UM
# A gate pad of 0.26 by 0.36 um holds a Via1 and has 0.094 um2 for M1.d.
GATE_PAD = (0.26, 0.36)
METAL1_VIA_PAD = (0.21, 0.29)
METAL2_VIA_PAD = (0.20, 0.29)
# 0.45 by 0.21 um of Metal1 meets the 0.09 um2 of M1.d.
PATCH_LENGTH = 0.45
TRACK_WIDTH = 0.24
TRACK_PITCH = 0.48
STUB_PITCH = 0.415

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def rect(x0, y0, x1, y1):
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def around(x, y, half_width, half_height):
    return rect(x - half_width, y - half_height, x + half_width, y + half_height)


def union(*rects):
    return rect(min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return rect(box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def centre(box):
    return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)


def shapes(cell, name):
    number, datatype = layers.layer(name)
    found = []
    for polygon in cell.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append(rect(x0, y0, x1, y1))
    return found


def spread(device_cell):
    """From the first strip's centre to the last's: the width that the drops of a device take."""
    strips = sorted(shapes(device_cell, "Metal1"))
    return snap((strips[-1][0] + strips[-1][2]) / 2 - (strips[0][0] + strips[0][2]) / 2)


def too_close(a, b, space=METAL2_SPACE):
    """Two boxes nearer than space in both x and y; by default Metal2 boxes."""
    return (max(a[0], b[0]) - min(a[2], b[2]) < space - 1e-6
            and max(a[1], b[1]) - min(a[3], b[3]) < space - 1e-6)


def metal2_line(x, y0, y1):
    """Metal2 between two via centres, long enough for Mn.d."""
    low, high = min(y0, y1) - METAL2_VIA_PAD[1] / 2, max(y0, y1) + METAL2_VIA_PAD[1] / 2
    shortfall = METAL2_AREA / METAL2_WIDTH - (high - low)
    if shortfall > 0:
        low, high = low - shortfall / 2 - GRID, high + shortfall / 2 + GRID
    return rect(x - METAL2_WIDTH / 2, low, x + METAL2_WIDTH / 2, high)


def turn(point, rotation, mirror):
    x, y = point
    if mirror:
        y = -y
    return {0: (x, y), 90: (-y, x), 180: (-x, -y), 270: (y, -x)}[rotation % 360]


def unturn(point, rotation, mirror):
    x, y = turn(point, -rotation, False)
    return (x, -y) if mirror else (x, y)


@dataclass
class Placed:
    """A device cell placed in a cell; rects are in the cell's frame, "far" and "near" ends in the device's."""

    cell: gdstk.Cell
    origin: tuple
    rotation: int
    mirror: bool
    device: object = None
    gate_pads: list = field(default_factory=list)

    def to_cell(self, box):
        (x0, y0), (x1, y1) = (turn(corner, self.rotation, self.mirror) for corner in (box[:2], box[2:]))
        return rect(x0 + self.origin[0], y0 + self.origin[1], x1 + self.origin[0], y1 + self.origin[1])

    def local(self, name):
        return sorted(shapes(self.cell, name))

    def own_activ(self):
        return union(*self.local("Activ"))

    @property
    def activ(self):
        return self.to_cell(self.own_activ())

    @property
    def extent(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return self.to_cell(rect(x0, y0, x1, y1))

    @property
    def strips(self):
        return [self.to_cell(strip) for strip in self.local("Metal1")]

    def strips_of(self, terminal):
        strips = self.strips
        return strips[0::2] if terminal == "s" else strips[1::2]

    def net(self, terminal):
        return self.device.terminals[terminal] if self.device else None

    def end(self, direction):
        """The device's own end ("far" is +y before turning) that faces the cell direction "up" or "down"."""
        x, y = unturn((0, 1 if direction == "up" else -1), self.rotation, self.mirror)
        if x:
            raise ValueError("gates must run vertically in the cell")
        return "far" if y > 0 else "near"

    def strip_points(self, terminal, direction):
        """Where a Via1 lands on each source or drain strip, at its end toward direction."""
        points = []
        for strip in self.local("Metal1")[0 if terminal == "s" else 1::2]:
            x = (strip[0] + strip[2]) / 2
            y = strip[3] - METAL1_VIA_PAD[1] / 2 if self.end(direction) == "far" else strip[1] + METAL1_VIA_PAD[1] / 2
            points.append(centre(self.to_cell(rect(x, y, x, y))))
        return points

    def gate_point(self):
        if not self.gate_pads:
            raise ValueError("the gate has no contact yet")
        return centre(self.gate_pads[0])


@dataclass
class Ring:
    outer: tuple
    inner: tuple
    metal: dict


class Cell:
    def __init__(self, name, library):
        if not Path(library).is_file():
            raise SystemExit(f"device library {library} is missing; run klayout -zz -r layout/devices.py first")
        self.library = {cell.name: cell for cell in gdstk.read_gds(str(library)).cells}
        self.top = gdstk.Cell(name)
        self.name = name

    def sketch(self):
        """A throwaway cell on the same device library, for trial placements."""
        copy = Cell.__new__(Cell)
        copy.library, copy.name, copy.top = self.library, self.name, gdstk.Cell(self.name)
        return copy

    # SHAPES
    def box(self, layer_name, box):
        number, datatype = layers.layer(layer_name)
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
        return box

    def label(self, net, box, metal="Metal1"):
        (pin, pin_type), (text, text_type) = layers.metal_pin(metal)
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=pin, datatype=pin_type))
        self.top.add(gdstk.Label(net, centre(box), layer=text, texttype=text_type))

    def via(self, x, y, metal1="y", metal2="y"):
        """Via1 with its Metal1 and Metal2 endcaps along the axes given."""
        self.box("Via1", around(x, y, VIA / 2, VIA / 2))
        for metal, along, (across, length) in (("Metal1", metal1, METAL1_VIA_PAD), ("Metal2", metal2, METAL2_VIA_PAD)):
            half = (length / 2, across / 2) if along == "x" else (across / 2, length / 2)
            self.box(metal, around(x, y, *half))

    def metal2_vertical(self, x, y0, y1):
        return self.box("Metal2", metal2_line(x, y0, y1))

    # DEVICES
    def place(self, cell_name, origin, rotation=0, mirror=False, device=None):
        if cell_name not in self.library:
            raise SystemExit(f"{cell_name} is not in the device library; rerun layout/devices.py")
        cell = self.library[cell_name]
        self.top.add(gdstk.Reference(cell, origin, math.radians(rotation), x_reflection=mirror))
        return Placed(cell, (snap(origin[0]), snap(origin[1])), rotation, mirror, device)

    def place_device(self, device, origin, rotation=0, mirror=False):
        if device.multiplier != 1:
            raise SystemExit(f"{device.where}: m={device.multiplier} needs one placement per copy; place_device makes one")
        return self.place(device.cell_name, origin, rotation, mirror, device)

    def row(self, devices, origin, pitch, rotation=0, mirror=False, dummies=0):
        """Same-size devices side by side in the order given, with dummy copies at both ends.

        A device may repeat in the order, as the halves of an interdigitated pair. Dummies come
        back with device None; short_dummy ties each to a rail."""
        if len({device.cell_name for device in devices}) != 1:
            raise ValueError("a row holds devices of one size")
        order = [None] * dummies + list(devices) + [None] * dummies
        cell_name = devices[0].cell_name
        return [self.place(cell_name, (origin[0] + index * pitch, origin[1]), rotation, mirror, device)
                for index, device in enumerate(order)]

    def gate_contact(self, placed, direction):
        """Poly extension, contact and Metal1 pad on every finger at the end toward direction."""
        activ = placed.own_activ()
        strips = placed.local("Metal1")
        far = placed.end(direction) == "far"
        pad_margin = (GATE_PAD[1] - CONT) / 2
        if far:
            low = max(activ[3] + CONT_TO_ACTIV, max(s[3] for s in strips) + METAL1_SPACE + pad_margin)
        else:
            low = min(activ[1] - CONT_TO_ACTIV, min(s[1] for s in strips) - METAL1_SPACE - pad_margin) - CONT
        pads = []
        for gate in placed.local("GatPoly"):
            x = snap((gate[0] + gate[2]) / 2)
            contact = rect(x - CONT / 2, low, x + CONT / 2, low + CONT)
            if far:
                poly = rect(gate[0], gate[3], gate[2], contact[3] + POLY_OVER_CONT)
            else:
                poly = rect(gate[0], contact[1] - POLY_OVER_CONT, gate[2], gate[1])
            pad = around(*centre(contact), GATE_PAD[0] / 2, GATE_PAD[1] / 2)
            self.box("GatPoly", placed.to_cell(poly))
            self.box("Cont", placed.to_cell(contact))
            pads.append(self.box("Metal1", placed.to_cell(pad)))
        if len(pads) > 1:
            self.box("Metal1", union(*pads))
        placed.gate_pads = pads
        return pads

    def strap(self, placed, terminal, rail):
        """Source or drain strips run straight on Metal1 to a horizontal rail."""
        for strip in placed.strips_of(terminal):
            self.box("Metal1", rect(strip[0], min(strip[1], rail[1]), strip[2], max(strip[3], rail[3])))

    def patch(self, strip, point, direction):
        """Metal1 enough for M1.d where a via lands at the end of a short strip toward direction."""
        width = strip[2] - strip[0]
        if width * (strip[3] - strip[1]) + (METAL1_VIA_PAD[0] - width) * METAL1_VIA_PAD[1] < METAL1_AREA:
            x, y = point
            half = METAL1_VIA_PAD[0] / 2
            end = strip[3] if direction == "up" else strip[1]
            reach = PATCH_LENGTH if direction == "down" else -PATCH_LENGTH
            self.box("Metal1", rect(x - half, end, x + half, end + reach))

    def tie_diode(self, placed):
        """Drain strips joined on Metal1 to the gate pad beyond them."""
        pad = placed.gate_pads[0]
        overlap = METAL1_VIA_PAD[1]
        for strip in placed.strips_of("d"):
            low, high = (strip[3] - overlap, pad[3]) if pad[1] > strip[3] else (pad[1], strip[1] + overlap)
            self.box("Metal1", rect(min(pad[0], strip[0]), low, max(pad[2], strip[2]), high))

    def short_dummy(self, placed, rail):
        """Gate, source and drain of a dummy joined and run to a rail."""
        rail_above = rail[1] > placed.activ[3]
        self.gate_contact(placed, "down" if rail_above else "up")
        pads = placed.gate_pads
        strips = placed.strips
        left, right = min(s[0] for s in strips), max(s[2] for s in strips)
        if rail_above:
            self.box("Metal1", rect(left, pads[0][1], right, min(s[1] for s in strips)))
        else:
            self.box("Metal1", rect(left, max(s[3] for s in strips), right, pads[0][3]))
        self.strap(placed, "s", rail)
        self.strap(placed, "d", rail)

    # GUARD RINGS
    def guard_ring(self, pcell, inner):
        """A ring of tap tiles around inner, which keeps its lower left corner and grows to whole tiles.

        The tiles' own Metal1 stops short of their ends, so each side gets one Metal1 bar."""
        thickness = kit.TAP_THICKNESS_NM[pcell] / 1000
        length = kit.TILE_LENGTH_NM / 1000
        along_x = self.library[kit.tile_cell_name(pcell, kit.TILE_LENGTH_NM, kit.TAP_THICKNESS_NM[pcell])]
        along_y = self.library[kit.tile_cell_name(pcell, kit.TAP_THICKNESS_NM[pcell], kit.TILE_LENGTH_NM)]
        count_x = math.ceil((inner[2] - inner[0] + 2 * thickness) / length - 1e-9)
        count_y = math.ceil((inner[3] - inner[1]) / length - 1e-9)
        x0, y0 = snap(inner[0] - thickness), snap(inner[1] - thickness)
        x1, y1 = snap(x0 + count_x * length), snap(y0 + count_y * length + 2 * thickness)
        for index in range(count_x):
            for y in (y0, y1 - thickness):
                self.top.add(gdstk.Reference(along_x, (snap(x0 + index * length), y)))
        for index in range(count_y):
            for x in (x0, x1 - thickness):
                self.top.add(gdstk.Reference(along_y, (x, snap(y0 + thickness + index * length))))
        metal_x = union(*shapes(along_x, "Metal1"))
        metal_y = union(*shapes(along_y, "Metal1"))
        bottom = rect(x0 + metal_x[0], y0 + metal_x[1], x1 - length + metal_x[2], y0 + metal_x[3])
        top = rect(bottom[0], y1 - thickness + metal_x[1], bottom[2], y1 - thickness + metal_x[3])
        left = rect(x0 + metal_y[0], bottom[1], x0 + metal_y[2], top[3])
        right = rect(x1 - thickness + metal_y[0], bottom[1], x1 - thickness + metal_y[2], top[3])
        metal = {"bottom": bottom, "top": top, "left": left, "right": right}
        for bar in metal.values():
            self.box("Metal1", bar)
        outer = rect(x0, y0, x1, y1)
        if pcell == "ntap1":
            self.box("NWell", grow(outer, WELL_OVER_NTAP))
        return Ring(outer, rect(x0 + thickness, y0 + thickness, x1 - thickness, y1 - thickness), metal)

    def thick_oxide(self):
        """One ThickGateOx over the whole cell, so that no marker edge crosses a device or tap."""
        (x0, y0), (x1, y1) = self.top.bounding_box()
        self.box("ThickGateOx", grow(rect(x0, y0, x1, y1), OXIDE_OVER_POLY))

    # OUTPUT
    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.top, *self.top.dependencies(True))
        path = folder / f"{self.name}.gds"
        library.write_gds(str(path))
        return path


class Channel:
    """Horizontal Metal1 tracks, one per net, reached from device terminals by vertical Metal2.

    An entry of nets may be a tuple of nets whose spans lie apart, which then share one track; an empty
    tuple leaves a track free."""

    def __init__(self, cell, bottom, nets):
        self.cell = cell
        self.y = {}
        for index, entry in enumerate(nets):
            for net in entry if isinstance(entry, tuple) else (entry,):
                self.y[net] = snap(bottom + TRACK_PITCH * (index + 0.5))
        self.top = snap(bottom + TRACK_PITCH * len(nets))
        self.span = {}

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def drop(self, net, point):
        """Via at a terminal's point, Metal2 straight up or down to the net's track, and a via there."""
        if net not in self.y:
            raise KeyError(f"the channel has no track for {net}")
        x, y = point
        self.cell.via(x, y)
        self.cell.metal2_vertical(x, y, self.y[net])
        self.cell.via(x, self.y[net], metal1="x")
        self.reach(net, x)

    def draw(self):
        for first, second in itertools.combinations(self.span, 2):
            a, b = self.track(first), self.track(second)
            if self.y[first] == self.y[second] and max(a[0], b[0]) - min(a[2], b[2]) < METAL1_SPACE - 1e-6:
                raise ValueError(f"{first} and {second} share a track and meet between x = {a[0]} and {b[2]}")
        for net in self.span:
            self.cell.box("Metal1", self.track(net))

    def extend(self, net, edge):
        """Runs the net's track out to x = edge and gives a pin box at that end."""
        half = METAL1_VIA_PAD[1] / 2
        y = self.y[net]
        if edge < self.span[net][0]:
            self.reach(net, edge + half)
            return rect(edge, y - TRACK_WIDTH / 2, edge + TRACK_PITCH, y + TRACK_WIDTH / 2)
        self.reach(net, edge - half)
        return rect(edge - TRACK_PITCH, y - TRACK_WIDTH / 2, edge, y + TRACK_WIDTH / 2)

    def track(self, net):
        low, high = track_ends(*self.span[net])
        return rect(low, self.y[net] - TRACK_WIDTH / 2, high, self.y[net] + TRACK_WIDTH / 2)


def track_ends(low, high):
    """The ends of a track between vias at x = low and x = high, long enough for M1.d."""
    half = max(METAL1_VIA_PAD[1], METAL1_AREA / TRACK_WIDTH - (high - low)) / 2
    half = math.ceil(half / GRID - 1e-9) * GRID
    return snap(low - half), snap(high + half)


def arguments(cell):
    parser = argparse.ArgumentParser(description=f"Writes the layout of {cell}.")
    parser.add_argument("--library", type=Path, default=ROOT / "build/devices/devices.gds")
    parser.add_argument("--netlist", type=Path, default=ROOT / f"netlist/pwm800k/{cell}.spice")
    parser.add_argument("--output", type=Path, default=ROOT / "build/gds")
    return parser.parse_args()



def port_boxes(cell):
    """(text, metal, pin box) of each of the cell's own port labels: on a metal's text layer, over a pin box of
    that metal."""
    found = []
    for metal in METALS:
        (pin, pin_type), (text, text_type) = layers.metal_pin(metal)
        boxes = [polygon.bounding_box() for polygon in cell.polygons
                 if (polygon.layer, polygon.datatype) == (pin, pin_type)]
        for label in cell.labels:
            if (label.layer, label.texttype) != (text, text_type):
                continue
            x, y = label.origin
            for (x0, y0), (x1, y1) in boxes:
                if x0 <= x <= x1 and y0 <= y <= y1:
                    found.append((label.text, metal, rect(x0, y0, x1, y1)))
                    break
    return found


def pin_labels(path, cell_name):
    """Texts of the cell's own port labels."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"layout {path} is missing")
    cells = {cell.name: cell for cell in gdstk.read_gds(str(path)).cells}
    if cell_name not in cells:
        raise ValueError(f"{path} has no cell {cell_name}")
    return [text for text, _, _ in port_boxes(cells[cell_name])]

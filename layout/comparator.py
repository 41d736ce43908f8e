import itertools
import math
from collections import Counter
from dataclasses import dataclass, field

import draw
import kit
from netlist import NetlistError, read_subcircuit

SUPPLIES = ("VDD", "VSS")
# Nets that stay inside one ring, on tracks beside the row nearest the channel; the first lies nearest that row.
LOCALS = ("TAIL", "BT")

# SPACING IN UM
UNIT_GAP = 0.21
MARGIN = 0.3
CHANNEL_MARGIN = 0.15
GAP = 0.1
TRACK_SPACE = 0.25
# M1.e asks 0.22 um beside a gate bar, which is wider than 0.3 um.
TRACK_CLEAR = 0.24
PAD_REACH = draw.METAL1_SPACE + draw.GATE_PAD[1]
METAL2_SPACE = draw.METAL2_SPACE
LINE_PITCH = draw.METAL2_WIDTH + METAL2_SPACE
PAD_PITCH = draw.METAL2_VIA_PAD[1] + METAL2_SPACE
FAST_WEIGHT = 4
# Beyond this a gate drop gains little by going farther from its neighbours.
GATE_REACH = 1.2


@dataclass
class Floorplan:
    """Rows of the bottom ring from its rail to the channel, and of the top ring from the channel to its rail.

    A row is a list of groups, a group a list of device names with None for a dummy. Only the row next to the
    channel reaches it. Every row has a rail on its side away from the channel: the ring's own for the
    outermost row, a supply track for the others. The supply track of the row next to the channel lies beside
    the tracks of the ring's local nets, which the drops of further rows reach across the rows between.
    offset moves the top ring along x against the bottom one. flipped devices are drawn mirrored left to
    right. A tie is a pair of neighbours in a row whose first device's drain runs on Metal1 along the gate
    pads into the gate of the second, in place of a drop. A jumper joins such a pair on Metal2 that loops
    away from the channel, which keeps the net off the first device's own gate pad."""

    name: str
    bottom: list
    top: list
    bias: str
    inputs: tuple
    outputs: tuple
    fast: tuple = ()
    offset: float = 0
    flipped: tuple = ()
    ties: tuple = ()
    jumpers: tuple = ()


@dataclass
class Unit:
    device: object
    cell_name: str
    group_start: bool


@dataclass
class Row:
    units: list
    facing: str
    inner: bool = True
    placed: list = field(default_factory=list)
    rail: tuple = None

    @property
    def keepout(self):
        return draw.union(*[placed.extent for placed in self.placed],
                          *[pad for placed in self.placed for pad in placed.gate_pads])

    @property
    def active(self):
        return draw.union(*[placed.activ for placed in self.placed])


@dataclass
class Drop:
    """A Metal2 drop from a terminal to its net's track in the main channel, or in the local one given."""

    net: str
    point: tuple
    below: bool
    channel: object = None
    wide: bool = True


def device_cells(circuit, floorplan, library):
    """The library cell of each device; every device stands once in the floorplan."""
    counts = Counter(name for rows in (floorplan.bottom, floorplan.top) for row in rows for group in row
                     for name in group if name)
    repeated = sorted(name for name, count in counts.items() if count > 1)
    if repeated:
        raise SystemExit(f"{floorplan.name}: the floorplan places {repeated} more than once")
    differ = {device.name for device in circuit.devices} ^ set(counts)
    if differ:
        raise SystemExit(f"{floorplan.name}: the floorplan and the netlist differ in {sorted(differ)}")
    cells = {}
    for name in counts:
        cell_name = circuit.device(name).cell_name
        if cell_name not in library:
            raise SystemExit(f"{floorplan.name}: {name} needs {cell_name}, which the device library lacks")
        cells[name] = cell_name
    return cells


def active_size(library, cell_name):
    box = draw.union(*draw.shapes(library[cell_name], "Activ"))
    return draw.snap(box[2] - box[0]), draw.snap(box[3] - box[1])


def below_pads(library, cell_name):
    """How far the cell reaches past its gate pads, mirrored with the pads facing down."""
    (_, _), (_, top) = library[cell_name].bounding_box()
    return max(0, draw.snap(top - active_size(library, cell_name)[1] - PAD_REACH))


def whole_tiles(pcell, keepout, facing):
    """The inside of a ring around keepout, grown to whole tiles away from the channel."""
    length = kit.TILE_LENGTH_NM / 1000
    thickness = kit.TAP_THICKNESS_NM[pcell] / 1000
    low, high = keepout[1] - MARGIN, keepout[3] + MARGIN
    if facing == "up":
        high = keepout[3] + CHANNEL_MARGIN
        low = high - math.ceil((high - low) / length - 1e-9) * length
    else:
        low = keepout[1] - CHANNEL_MARGIN
        high = low + math.ceil((high - low) / length - 1e-9) * length
    width = keepout[2] - keepout[0] + 2 * MARGIN
    spare = math.ceil((width + 2 * thickness) / length - 1e-9) * length - 2 * thickness - width
    return draw.rect(keepout[0] - MARGIN - spare / 2, low, keepout[2] + MARGIN + spare / 2, high)


def drop_boxes(drop, track, lift=0):
    """The Metal2 of a drop: its line, and its pad at the track.

    A wide pad lies across the line, so that drops from either side can end on neighbouring tracks; beside
    a drop from the same side it would come too near, and the pad lies along the line instead. A drop
    from above is raised by lift."""
    x, y = drop.point[0], drop.point[1] + (0 if drop.below else lift)
    half_width, half_height = draw.METAL2_VIA_PAD[1] / 2, draw.METAL2_VIA_PAD[0] / 2
    if not drop.wide:
        half_width, half_height = half_height, half_width
    if drop.below:
        low, high = y - draw.METAL2_VIA_PAD[1] / 2, track + half_height
    else:
        low, high = track - half_height, y + draw.METAL2_VIA_PAD[1] / 2
    shortfall = draw.METAL2_AREA / draw.METAL2_WIDTH - (high - low)
    if shortfall > 0:
        low, high = (low - shortfall - draw.GRID, high) if drop.below else (low, high + shortfall + draw.GRID)
    line = draw.rect(x - draw.METAL2_WIDTH / 2, low, x + draw.METAL2_WIDTH / 2, high)
    return line, draw.around(x, track, half_width, half_height)


class Comparator:
    def __init__(self, floorplan, options):
        self.plan = floorplan
        try:
            self.circuit = read_subcircuit(options.netlist, floorplan.name)
        except NetlistError as error:
            raise SystemExit(f"{floorplan.name}: {error}") from None
        self.cell = draw.Cell(floorplan.name, options.library)
        self.cells = device_cells(self.circuit, floorplan, self.cell.library)
        self.drops = []
        self.gates = []
        self.jumps = []
        self.paired = set()
        self.gate_points = {}
        self.bias_bars = []
        self.jumper_metal = []

    def units(self, row):
        found = []
        for group in row:
            for index, name in enumerate(group):
                if name:
                    found.append(Unit(self.circuit.device(name), self.cells[name], index == 0))
                    continue
                # A dummy takes the size of its nearest device in the group.
                order = group[index + 1:] if index == 0 else group[index - 1::-1]
                neighbour = next(other for other in order if other)
                found.append(Unit(None, self.cells[neighbour], index == 0))
        return found

    def row_width(self, row_units):
        return sum(active_size(self.cell.library, unit.cell_name)[0] + UNIT_GAP for unit in row_units) - UNIT_GAP

    def ring_nets(self, rows):
        return {net for row in rows for group in row for name in group if name
                for net in self.circuit.device(name).terminals.values()}

    # ROWS
    def place_row(self, row, left, low):
        """Lowest Metal1 at y = low; the active edges toward the channel in line, so that gate pads line up."""
        library = self.cell.library
        height = max(max(active_size(library, unit.cell_name)[1] for unit in row.units), draw.PATCH_LENGTH)
        x = left
        for index, unit in enumerate(row.units):
            width, size = active_size(library, unit.cell_name)
            if row.facing == "up":
                origin, mirror = (x, low + height - size), False
            else:
                origin, mirror = (x, low + PAD_REACH + size), True
            rotation = 0
            if unit.device and unit.device.name in self.plan.flipped:
                # Half a turn with the other mirroring flips the cell left to right in place.
                origin, rotation, mirror = (x + width, origin[1]), 180, not mirror
            row.placed.append(self.cell.place(unit.cell_name, origin, rotation, mirror, device=unit.device))
            x = draw.snap(x + width + UNIT_GAP)
        for placed in row.placed:
            if placed.device:
                self.cell.gate_contact(placed, row.facing)
        return draw.snap(low + height + PAD_REACH)

    def ring(self, pcell, rows, facing, low, centre, local_nets):
        """The rows of one ring built upward from y = low, with the local tracks and a rail between the row
        nearest the channel and the next, and a rail alone between any two further rows."""
        supply = "VSS" if pcell == "ptap1" else "VDD"
        inner = len(rows) - 1 if facing == "up" else 0
        built = [Row(self.units(row), facing, index == inner) for index, row in enumerate(rows)]
        # Free tracks keep the local nets off the bias bar and the rail, their largest couplings.
        if not local_nets:
            tracks = [supply]
        elif facing == "up":
            tracks = [(), *reversed(local_nets), (), supply]
        else:
            tracks = [supply, (), *local_nets, ()]
        local, gaps = None, []
        for index, row in enumerate(built):
            low = self.place_row(row, draw.snap(centre - self.row_width(row.units) / 2), low)
            if index == len(built) - 1:
                break
            beside_inner = inner in (index, index + 1)
            bottom = low + TRACK_CLEAR - draw.TRACK_WIDTH / 2
            gap = draw.Channel(self.cell, bottom, tracks if beside_inner else [supply])
            if local_nets and beside_inner:
                local = gap
            gaps.append(gap)
            low = draw.snap(gap.top + TRACK_CLEAR - draw.TRACK_WIDTH / 2)
        boxes = [row.keepout for row in built]
        boxes += [draw.rect(centre, min(gap.y.values()), centre, max(gap.y.values())) for gap in gaps]
        ring = self.cell.guard_ring(pcell, whole_tiles(pcell, draw.union(*boxes), facing))
        for index, row in enumerate(built):
            if index == (0 if facing == "up" else len(built) - 1):
                row.rail = ring.metal["bottom" if facing == "up" else "top"]
                continue
            y = (gaps[index - 1] if facing == "up" else gaps[index]).y[supply]
            row.rail = draw.rect(ring.metal["left"][0], y - draw.TRACK_WIDTH / 2,
                                 ring.metal["right"][2], y + draw.TRACK_WIDTH / 2)
            self.cell.box("Metal1", row.rail)
        return built, local, ring

    # CONNECTIONS
    def connect(self, row, local):
        cell = self.cell
        runs = []
        for unit, placed in zip(row.units, row.placed):
            if not placed.device:
                cell.short_dummy(placed, row.rail)
                runs.append(None)
                continue
            last = runs[-1] if runs and not unit.group_start else None
            if last and last[-1].net("g") == placed.net("g") and last[-1].gate_pads[0][1] == placed.gate_pads[0][1]:
                last.append(placed)
            else:
                runs.append([placed])
        below = row.facing == "up"
        toward_local, local_nets = None, ()
        if local:
            toward_local = "up" if local.top > row.active[3] else "down"
            local_nets = tuple(net for net in LOCALS if net in local.y)
        # Strips that reach away from the channel, or carry the gate's own net, leave room for its drop.
        free = SUPPLIES + (local_nets if toward_local != row.facing else ())
        drivers = {}
        for first, second in zip(row.placed, row.placed[1:]):
            if not (first.device and second.device):
                continue
            pair = (first.device.name, second.device.name)
            if pair in self.plan.ties:
                self.tie(first, second)
                drivers[second.device.name] = first
            elif pair in self.plan.jumpers:
                self.check_pair(first, second)
                self.jumps.append((first, second, row.facing))
            self.paired.add(pair)
        for run in filter(None, runs):
            pads = [pad for placed in run for pad in placed.gate_pads]
            cell.box("Metal1", draw.union(*pads))
            diodes = [placed for placed in run if placed.net("d") == placed.net("g")]
            for placed in diodes:
                self.cell.tie_diode(placed)
            net = run[0].net("g")
            if net == self.plan.bias:
                self.bias_bars.append((draw.union(*pads), pads))
                continue
            if not row.inner:
                raise self.away_from_channel(run[0], net)
            anchor = diodes[len(diodes) // 2] if diodes else run[(len(run) - 1) // 2]
            columns = [anchor.gate_point()[0]] + [draw.centre(pad)[0] for pad in pads]
            # A tied gate drops from its pads, so that no Metal1 of its net grows toward the ring.
            if not any(placed.device.name in drivers for placed in run):
                for placed in run:
                    for terminal in "sd":
                        if placed.net(terminal) in free + (net,):
                            columns += [draw.centre(strip)[0] for strip in placed.strips_of(terminal)]
            self.gates.append((net, below, draw.union(*pads), columns, [placed.device.name for placed in run]))
        tied = {driver.device.name for driver in drivers.values()} | {jump[0].device.name for jump in self.jumps}
        for placed in row.placed:
            if not placed.device:
                continue
            for terminal in "sd":
                net = placed.net(terminal)
                if net in SUPPLIES:
                    cell.strap(placed, terminal, row.rail)
                elif net in local_nets:
                    self.strip_drops(placed, terminal, toward_local, local)
                elif terminal == "d" and (net == placed.net("g") or placed.device.name in tied):
                    continue
                elif not row.inner:
                    raise self.away_from_channel(placed, net)
                else:
                    self.strip_drops(placed, terminal, row.facing)

    def away_from_channel(self, placed, net):
        return SystemExit(f"{self.plan.name}: {placed.device.name} reaches {net} from a row that only local "
                          f"tracks, rails and the bias reach")

    def gate_drops(self):
        """A gate's drop leaves its bar where it is farthest from the drops of other nets on its side, which
        may be over a strip that does not reach toward the channel."""
        for net, below, bar, columns, names in self.gates:
            others = [drop.point[0] for drop in self.drops
                      if not drop.channel and drop.below == below and drop.net != net]
            # On a tie the first column, the anchor's, wins.
            x = max(columns, key=lambda column: min([abs(column - other) for other in others] + [GATE_REACH]))
            y = draw.centre(bar)[1]
            self.cell.box("Metal1", draw.union(bar, draw.around(x, y, draw.GATE_PAD[0] / 2, draw.GATE_PAD[1] / 2)))
            self.drops.append(Drop(net, (x, y), below))
            self.gate_points.update((name, (x, y)) for name in names)

    def jump(self):
        """Each jumper leaves its drain by a via, runs away from the channel until it clears the via pads at
        the ends of strips, across, and back to the receiver's gate drop."""
        half = draw.METAL2_WIDTH / 2
        drawn = []
        for driver, receiver, facing in self.jumps:
            strip, = driver.strips_of("d")
            (x, y), = driver.strip_points("d", facing)
            self.cell.patch(strip, (x, y), facing)
            end_x, end_y = self.gate_points[receiver.device.name]
            away = -1 if facing == "up" else 1
            level = draw.snap(y + away * (draw.METAL2_VIA_PAD[1] / 2 + METAL2_SPACE + half))
            boxes = [draw.rect(x - half, y, x + half, level),
                     draw.rect(min(x, end_x) - half, level - half, max(x, end_x) + half, level + half),
                     draw.rect(end_x - half, level, end_x + half, end_y)]
            others = drawn + [draw.rect(drop.point[0] - half, drop.point[1] - draw.METAL2_VIA_PAD[1] / 2,
                                        drop.point[0] + half, self.line_end(drop))
                              for drop in self.drops if drop.net != driver.net("d")]
            if any(draw.too_close(box, other) for box in boxes for other in others):
                raise SystemExit(f"{self.plan.name}: the jumper from {driver.device.name} to {receiver.device.name} "
                                 f"comes too near other Metal2")
            self.cell.via(x, y)
            for box in boxes:
                self.cell.box("Metal2", box)
            drawn += boxes
        self.jumper_metal = drawn

    def line_end(self, drop):
        """How far the Metal2 of a drop reaches at least: the main channel's near edge, or the local track."""
        if drop.channel:
            return drop.channel.y[drop.net]
        return self.channel_bottom if drop.below else self.channel_top

    def strip_drops(self, placed, terminal, direction, channel=None):
        """Drops from the ends of a terminal's strips."""
        for strip, point in zip(placed.strips_of(terminal), placed.strip_points(terminal, direction)):
            self.cell.patch(strip, point, direction)
            self.drops.append(Drop(placed.net(terminal), point, direction == "up", channel))

    def check_pair(self, driver, receiver):
        if driver.net("d") != receiver.net("g") or len(driver.strips_of("d")) != 1:
            raise SystemExit(f"{self.plan.name}: {driver.device.name} reaches {receiver.device.name} only with "
                             f"one drain strip on the gate's net")

    def tie(self, driver, receiver):
        """The driver's drain strip rises to the gate pads and runs along their edge away from the ring into
        the receiver's nearest pad, over the receiver's nearer strip, which stops short of the pads."""
        self.check_pair(driver, receiver)
        strip, = driver.strips_of("d")
        pad = min(receiver.gate_pads, key=lambda pad: abs(draw.centre(pad)[0] - draw.centre(strip)[0]))
        left, right = min(strip[0], pad[0]), max(strip[2], pad[2])
        own = [other for other in driver.gate_pads if max(other[0] - right, left - other[2]) < draw.METAL1_SPACE - 1e-6]
        if own or pad[1] != driver.gate_pads[0][1]:
            raise SystemExit(f"{self.plan.name}: the drain of {driver.device.name} cannot reach "
                             f"{receiver.device.name} along the gate pads")
        overlap = draw.METAL1_VIA_PAD[1]
        if pad[1] > strip[3]:
            low, high = strip[3] - overlap, pad[1] + draw.METAL1_WIDTH
            band = pad[1], high
        else:
            low, high = pad[3] - draw.METAL1_WIDTH, strip[1] + overlap
            band = low, pad[3]
        self.cell.box("Metal1", draw.rect(strip[0], low, strip[2], high))
        self.cell.box("Metal1", draw.rect(left, band[0], right, band[1]))

    def join_bias(self):
        """A Metal2 riser through the bias bars of several rows, at a gate pad that every bar covers and that
        keeps clear of the drops."""
        if len(self.bias_bars) < 2:
            return
        bars = sorted((bar for bar, _ in self.bias_bars), key=lambda bar: bar[1])
        half = draw.METAL1_VIA_PAD[0] / 2
        low, high = max(bar[0] for bar in bars) + half, min(bar[2] for bar in bars) - half
        middle = (low + high) / 2
        columns = sorted({draw.centre(pad)[0] for _, pads in self.bias_bars for pad in pads
                          if low - 1e-6 <= draw.centre(pad)[0] <= high + 1e-6}, key=lambda x: (abs(x - middle), x))
        others = [self.metal2_reach(drop) for drop in self.drops] + self.jumper_metal
        for x in columns:
            riser = draw.rect(x - draw.METAL2_WIDTH / 2, draw.centre(bars[0])[1] - draw.METAL2_VIA_PAD[1] / 2,
                              x + draw.METAL2_WIDTH / 2, draw.centre(bars[-1])[1] + draw.METAL2_VIA_PAD[1] / 2)
            if any(draw.too_close(riser, other) for other in others):
                continue
            for bar in bars:
                self.cell.via(x, draw.centre(bar)[1])
            self.cell.metal2_vertical(x, draw.centre(bars[0])[1], draw.centre(bars[-1])[1])
            return
        raise SystemExit(f"{self.plan.name}: no gate pad column joins the {self.plan.bias} bars clear of the drops")

    def metal2_reach(self, drop):
        """All the Metal2 that a drop may take, pads included, from its terminal to its track or channel edge."""
        y, end = drop.point[1], self.line_end(drop)
        half = draw.METAL2_VIA_PAD[1] / 2
        return draw.rect(drop.point[0] - half, min(y, end) - half, drop.point[0] + half, max(y, end) + half)

    def check_local(self, local):
        """Drops of two nets into the local tracks from opposite rows must not meet where they pass."""
        drops = [drop for drop in self.drops if drop.channel is local]
        for first, second in itertools.combinations(drops, 2):
            if first.net == second.net:
                continue
            if any(draw.too_close(box, other) for box in drop_boxes(first, local.y[first.net])
                   for other in drop_boxes(second, local.y[second.net])):
                raise SystemExit(f"{self.plan.name}: the local drops of {first.net} and {second.net} at "
                                 f"x = {first.point[0]} and {second.point[0]} come too near each other")

    # CHANNELS
    def weight(self, net):
        return FAST_WEIGHT if net in self.plan.fast else 1

    def neighbours(self):
        """Pairs of main-channel drops of two nets from opposite sides, near enough to clash for some order
        of the tracks. Drops from one side that come near each other get narrow pads, or stop the build."""
        pairs = []
        for first, second in itertools.combinations(self.drops, 2):
            apart = abs(first.point[0] - second.point[0])
            if apart >= PAD_PITCH - 1e-6 or first.channel is not second.channel:
                continue
            if first.below == second.below and first.net != second.net:
                first.wide = second.wide = False
            if first.below == second.below and apart < LINE_PITCH - 1e-6 and (first.net != second.net or apart):
                raise SystemExit(f"{self.plan.name}: drops of {first.net} and {second.net} at x = {first.point[0]} "
                                 f"and {second.point[0]} are too close")
            if first.net != second.net and not first.channel:
                pairs.append((first, second))
        return pairs

    def pack(self, bottom, top, left, right):
        """Tracks from the bottom, each a tuple of nets that lie apart, with the least weighted Metal2 and
        length of neighbouring tracks, and no two drops too near; drops from above rise or fall with the
        channel's top. Nets share a track only where that leaves an order that works.

        Orders of the nets are tried depth first, and the first of equal packings wins. A branch stops where a
        net would lie on or over a net that must lie above it, where it repeats a packing already tried, or
        where the least weight it can reach is no better than the best so far."""
        pitch = draw.TRACK_PITCH
        drops = [drop for drop in self.drops if not drop.channel]
        pairs = self.neighbours()
        spans = {}
        for drop in drops:
            low, high = spans.get(drop.net, (drop.point[0], drop.point[0]))
            spans[drop.net] = (min(low, drop.point[0]), max(high, drop.point[0]))
        spans = {net: (left if net in self.plan.inputs else draw.track_ends(low, high)[0],
                       right if net in self.plan.outputs else draw.track_ends(low, high)[1])
                 for net, (low, high) in spans.items()}
        nets = list(spans)

        # Weights of the drops: from below, a constant and a share of the track's height; from above,
        # a constant and a share of the tracks above their own.
        from_below = {net: [0, 0] for net in nets}
        from_above = {net: [0, 0] for net in nets}
        for drop in drops:
            weight = self.weight(drop.net)
            if drop.below:
                from_below[drop.net][0] += weight * (bottom - drop.point[1])
                from_below[drop.net][1] += weight * pitch
            else:
                from_above[drop.net][0] += weight * (drop.point[1] - top)
                from_above[drop.net][1] += weight * pitch
        beside = {(a, b): max(0, min(spans[a][1], spans[b][1]) - max(spans[a][0], spans[b][0]))
                  * max(self.weight(a), self.weight(b)) for a in nets for b in nets}
        apart = {(a, b): spans[a][0] > spans[b][1] + TRACK_SPACE or spans[a][1] < spans[b][0] - TRACK_SPACE
                 for a in nets for b in nets}

        # A net that drops from below beside another's drop from above needs the lower track.
        under = {net: set() for net in nets}
        for first, second in pairs:
            if first.below != second.below:
                low, high = (first, second) if first.below else (second, first)
                under[high.net].add(low.net)
        over = {net: {other for other in nets if net in under[other]} for net in nets}
        clashes = sorted((a, b) for a in nets for b in under[a] if a in under[b] and a < b)
        if clashes:
            raise SystemExit(f"{self.plan.name}: each of {clashes} drops from below beside a drop of the other "
                             f"from above, so neither track can lie under the other")

        def weight_of(net, index, count):
            below, above = from_below[net], from_above[net]
            return below[0] + below[1] * (index + 0.5) + above[0] + above[1] * (count - index - 0.5)

        # Placed nets weigh least with no track above the last, and the rest on the last track and at the top.
        def least_weight(tracks, rest):
            count = len(tracks)
            weight = sum(weight_of(net, index, count) for index, track in enumerate(tracks) for net in track)
            weight += sum(beside[a, b] for low, high in zip(tracks, tracks[1:]) for a in low for b in high)
            lowest = max(count - 1, 0) + 0.5
            return weight + sum(from_below[net][0] + from_below[net][1] * lowest + from_above[net][0]
                                + from_above[net][1] * 0.5 for net in rest)

        def clear(packing):
            lift = bottom + pitch * len(packing) - top
            y = {net: bottom + pitch * (index + 0.5) for index, track in enumerate(packing) for net in track}
            return not any(draw.too_close(box, other) for a, b in pairs
                           for box in drop_boxes(a, y[a.net], lift) for other in drop_boxes(b, y[b.net], lift))

        best, seen = None, set()

        def search(tracks, placed, share):
            nonlocal best
            rest = [net for net in nets if net not in placed]
            # Rounded, so that both placements in main rank equal packings alike.
            weight = round(least_weight(tracks, rest), 6)
            if best and weight >= best[0]:
                return
            if not rest:
                packing = tuple(tuple(sorted(track)) for track in tracks)
                if clear(packing):
                    best = (weight, packing)
                return
            for net in rest:
                if over[net] & placed:
                    continue
                if share and tracks and all(apart[net, other] for other in tracks[-1]):
                    grown = tracks[:-1] + [tracks[-1] | {net}]
                else:
                    grown = tracks + [frozenset([net])]
                if under[net] & grown[-1]:
                    continue
                if share:
                    key = tuple(grown)
                    if key in seen:
                        continue
                    seen.add(key)
                search(grown, placed | {net}, share)

        for share in (True, False):
            search([], frozenset(), share)
            if best:
                break
        if not best:
            raise SystemExit(f"{self.plan.name}: no order of the channel tracks keeps the Metal2 drops apart")
        return list(best[1])

    def drop(self, channel, drop, through=()):
        x, y = drop.point
        line, _ = drop_boxes(drop, channel.y[drop.net])
        self.cell.via(x, y)
        self.cell.box("Metal2", line)
        if drop.net not in through:
            channel.reach(drop.net, x)

    def land(self, channel, drops):
        """Vias onto the tracks; drops of a net nearer than a pad pitch share one via and a Metal2 bar."""
        by_net = {}
        for drop in sorted(drops, key=lambda drop: drop.point[0]):
            by_net.setdefault(drop.net, []).append(drop)
        for net, group in by_net.items():
            track = channel.y[net]
            clusters = []
            for drop in group:
                if clusters and drop.point[0] - clusters[-1][-1].point[0] < PAD_PITCH - 1e-6:
                    clusters[-1].append(drop)
                else:
                    clusters.append([drop])
            for cluster in clusters:
                middle = cluster[len(cluster) // 2]
                self.cell.via(middle.point[0], track, metal1="x", metal2="x" if middle.wide else "y")
                if len(cluster) > 1:
                    self.cell.box("Metal2", draw.union(*[drop_boxes(drop, track)[1] for drop in cluster]))

    # CELL
    def place(self, tracks=None):
        """Rings and rows around a channel of so many tracks, or of one a net; returns the channel's packing."""
        cell, plan = self.cell, self.plan
        bottom_nets, top_nets = self.ring_nets(plan.bottom), self.ring_nets(plan.top)
        bottom_locals = [net for net in LOCALS if net in bottom_nets and len(plan.bottom) > 1]
        top_locals = [net for net in LOCALS if net in top_nets and len(plan.top) > 1]
        crossing = sorted(set(bottom_locals) & top_nets | set(top_locals) & bottom_nets)
        if crossing:
            raise SystemExit(f"{plan.name}: {crossing} run on local tracks in one ring and reach the other")
        self.bottom_rows, self.bottom_local, self.ground = self.ring("ptap1", plan.bottom, "up", 0, 0, bottom_locals)
        centre = draw.centre(self.ground.outer)[0]
        nets = bottom_nets | top_nets
        nets -= set(SUPPLIES) | set(bottom_locals) | set(top_locals) | {plan.bias}
        self.channel_bottom = draw.snap(self.ground.outer[3] + GAP)
        self.channel_top = draw.snap(self.channel_bottom + draw.TRACK_PITCH * (tracks or len(nets)))
        lowest = max(below_pads(cell.library, unit.cell_name) for row in plan.top[:1] for unit in self.units(row))
        low = draw.snap(self.channel_top + GAP + kit.TAP_THICKNESS_NM["ntap1"] / 1000 + CHANNEL_MARGIN + lowest)
        self.top_rows, self.top_local, self.supply = self.ring("ntap1", plan.top, "down", low, centre + plan.offset,
                                                               top_locals)
        if self.supply.outer[1] < self.channel_top + GAP - 1e-6:
            raise SystemExit(f"{plan.name}: the top ring reaches into the channel")
        for rows, local in ((self.bottom_rows, self.bottom_local), (self.top_rows, self.top_local)):
            for row in rows:
                self.connect(row, local)
        unpaired = set(plan.ties + plan.jumpers) - self.paired
        if unpaired:
            raise SystemExit(f"{plan.name}: ties and jumpers join neighbours in a row, not {sorted(unpaired)}")
        self.gate_drops()
        self.jump()
        self.join_bias()
        for local in filter(None, (self.bottom_local, self.top_local)):
            self.check_local(local)
        self.left = min(self.ground.outer[0], self.supply.outer[0])
        self.right = max(self.ground.outer[2], self.supply.outer[2])
        missing = (set(plan.inputs) | set(plan.outputs)) - {drop.net for drop in self.drops}
        if missing:
            raise SystemExit(f"{plan.name}: ports that no device reaches: {sorted(missing)}")
        return self.pack(self.channel_bottom, self.channel_top, self.left, self.right)

    def finish(self, tracks):
        cell, plan = self.cell, self.plan
        channel = draw.Channel(cell, self.channel_bottom, [tuple(track) for track in tracks])
        # A net whose drops from both sides meet in one column runs straight across, with no track.
        columns, sides = {}, {}
        for drop in self.drops:
            if not drop.channel:
                columns.setdefault(drop.net, set()).add(drop.point[0])
                sides.setdefault(drop.net, set()).add(drop.below)
        through = {net for net in columns if len(columns[net]) == 1 and len(sides[net]) == 2
                   and net not in plan.inputs + plan.outputs}
        for drop in self.drops:
            self.drop(drop.channel or channel, drop, through)
        for target in [channel] + [local for local in (self.bottom_local, self.top_local) if local]:
            self.land(target, [drop for drop in self.drops if (drop.channel or channel) is target
                               and drop.net not in through])

        # PORTS
        for net in plan.inputs:
            cell.label(net, channel.extend(net, self.left))
        for net in plan.outputs:
            cell.label(net, channel.extend(net, self.right))
        channel.draw()
        for local in filter(None, (self.bottom_local, self.top_local)):
            local.draw()
        if not self.bias_bars:
            raise SystemExit(f"{plan.name}: no gate bar carries the bias {plan.bias}")
        cell.label(plan.bias, self.bias_bars[0][0])
        for net, bar in (("VSS", self.ground.metal["bottom"]), ("VDD", self.supply.metal["top"])):
            cell.label(net, draw.rect(bar[0], bar[1], bar[0] + 2 * draw.TRACK_PITCH, bar[3]))
        unlabelled = set(self.circuit.ports) - set(plan.inputs + plan.outputs + SUPPLIES + (plan.bias,))
        if unlabelled:
            raise SystemExit(f"{plan.name}: ports without a label: {sorted(unlabelled)}")
        cell.thick_oxide()
        return cell


def main(floorplan):
    options = draw.arguments(floorplan.name)
    # The top ring sits on the channel, whose height comes from packing its tracks: a first placement finds
    # the packing, and the second, on a channel of that height, finds it again.
    tracks = Comparator(floorplan, options).place()
    final = Comparator(floorplan, options)
    if final.place(len(tracks)) != tracks:
        raise SystemExit(f"{floorplan.name}: the channel's packing changed with its height")
    cell = final.finish(tracks)
    print(f"wrote {cell.write(options.output)}")

import copy
import itertools
import math
import re

import gdstk

import draw
import kit
from netlist import NetlistError, read_subcircuit

CELL = "ramp_core"
BIAS = "IM"
SUPPLIES = ("VDD", "VSS")

# MIRROR BANK
# Stack families by slot, rows from the bottom of the ptap ring. The master diode stacks sit at the
# corners of a square around the centre, the two leg stacks above and below it, so that the diode, the
# leg and the sink share one centroid.
BANK = [
    ["MS", "MS", "MS", "MS", "MS"],
    ["MS", "MS", "ML", "MS", "MS"],
    ["MS", "MD", "MBL", "MD", "MS"],
    ["MS", "MD", "MS", "MD", "MS"],
    ["MS", "MS", "ML", "MS", "MS"],
    ["MS", "MS", "MS", "MS", "MS"],
]
# Drain nets of the bank that run on row tracks. NS, the long node under the cascode, runs last with a free
# track on each side, above a grounded track that keeps it off the others; one more grounded track keeps the
# IM bar clear of them all.
ROW_NETS = ("NS", "PD", "IBP")
QUIET_NETS = ("PD", "IBP")
SHIELD = "shield"
# The I1 dump beside the top row.
NMOS_SWITCHES = ("XDM1",)

# UPPER ROWS
# Rows from the channel up, devices from the left, gates down; None is a dummy of its group's size. The level
# ring holds the cascode bias diode and its LV copy in two like rows, and beside them the replica diode and the
# follower, whose drains reach the PMOS ring on Metal2. A name may stand for a stack from the netlist.
LEVEL_ROWS = ((None, "XCB", None, "XLR", "XLF"), (None, "XLB", None))
PMOS_ROWS = (("XPV", None, "XPS1", "XPD1", "XPD2", "XPS2", None, "XPBH", "XSW1"),)
# Matched groups under one gate bar, by the device whose gate drops to the channel.
GROUPS = {"XPD2": ("XPS1", "XPD1", "XPD2", "XPS2"), "XCB": ("XCB",), "XLB": ("XLB",)}
FOLLOWER = "XLF"
RING_NETS = {"ptap1": "VSS", "ntap1": "VDD"}

# SWITCH BLOCK
# The cascode and the I2 switch sit in a ptap ring beside the bank with their active bottoms in line with that
# of the dump in its LV well, so that one Metal2 line under them is all of NX. The gate capacitor lies below.
CASCODE, SWITCH, DUMP, DECAP = "XMC", "XSW2", "XDM2", "XCD"
BLOCK_NETS = ("NX", "LV")  # off the channel: NX under the block, LV on the ring of the dump's well

# Main channel tracks from the bottom. Nets in one entry share a track and lie apart whatever the sizes: IM
# ends at the bank's middle and NS starts at its right side, VG ends before the comp_high bias unit that
# drives IBN. The bias nets lie farthest from the switch drives.
CHANNEL_NETS = (("IM", "NS"), "VCAS", "PD", ("VG", "IBN"), "IBP", "LV", "PS", "RAMP", "CHGB", "DIS")
INPUTS = ("IM", "CHGB", "DIS")
OUTPUTS = ("RAMP", "IBN", "IBP")

# SPACING IN UM
UNIT_GAP = 0.21
SWITCH_GAP = 1.0
MARGIN = 0.3
GAP = 0.3
TAP_CLEAR = 0.2
TAP_TO_ACTIV = 0.45
TAP_END_GAP = 0.3
RISER_PITCH = 0.6
RISER_CLEAR = 1.0
# M1.e asks 0.22 um beside a gate bar, which is wider than 0.3 um.
TRACK_CLEAR = 0.24
# NW.f1 from a well to a substrate tie. N+ active keeps the same from a well, which holds nBuLay, 0.24 um
# past its tap, 1 um off it (NBL.e).
WELL_GAP = 0.62
RING_GAP = 0.5
OFFSET_STEP = 0.05
OFFSET_RANGE = 10.0


class Layout:
    def __init__(self, options):
        try:
            self.circuit = read_subcircuit(options.netlist, CELL)
        except NetlistError as error:
            raise SystemExit(f"{CELL}: {error}") from None
        self.cell = draw.Cell(CELL, options.library)
        self.metal2 = []
        self.middle_nets, self.gate_leads = set(), set()
        self.stacks = self.read_stacks()
        self.check_devices()

    # NETLIST
    def device(self, name):
        try:
            return self.circuit.device(name)
        except NetlistError as error:
            raise SystemExit(f"{CELL}: {error}") from None

    def chain(self, name):
        """The devices of a floorplan name: the device itself, or its stack nameA, nameB, ... from the drain."""
        names = {device.name for device in self.circuit.devices}
        if name in names:
            return [self.device(name)]
        stack = []
        while f"{name}{chr(ord('A') + len(stack))}" in names:
            stack.append(self.device(f"{name}{chr(ord('A') + len(stack))}"))
        if not stack:
            raise SystemExit(f"{CELL}: the netlist has neither {name} nor a stack {name}A")
        for upper, lower in zip(stack, stack[1:]):
            if (upper.source, upper.gate) != (lower.drain, lower.gate):
                raise SystemExit(f"{CELL}: {upper.name} and {lower.name} are not a series stack")
        return stack

    def read_stacks(self):
        """Series pairs XnA over XnB on the bias gate, by family: the A drain is the output, B's source VSS."""
        families = {}
        for device in self.circuit.devices:
            match = re.fullmatch(r"X(M[A-Z]+?)(\d*)A", device.name)
            if not match or device.model != "sg13_hv_nmos":
                continue
            lower = self.device(device.name[:-1] + "B")
            if (device.gate, lower.gate) != (BIAS, BIAS) or device.source != lower.drain or lower.source != "VSS":
                raise SystemExit(f"{CELL}: {device.name} and {lower.name} are not a series stack on {BIAS}")
            families.setdefault(match.group(1), []).append((device, lower))
        wanted = {family: sum(row.count(family) for row in BANK) for family in {f for row in BANK for f in row}}
        found = {family: len(stacks) for family, stacks in families.items()}
        if wanted != found:
            raise SystemExit(f"{CELL}: the bank holds stacks {dict(sorted(wanted.items()))}, "
                             f"the netlist {dict(sorted(found.items()))}")
        return {family: sorted(stacks, key=lambda pair: int(pair[0].name[len(family) + 1:-1] or 0))
                for family, stacks in families.items()}

    def check_devices(self):
        placed = set(NMOS_SWITCHES + (CASCODE, SWITCH, DUMP, DECAP))
        placed |= {device.name for order in LEVEL_ROWS + PMOS_ROWS for name in order if name
                   for device in self.chain(name)}
        placed |= {device.name for stacks in self.stacks.values() for pair in stacks for device in pair}
        differ = {device.name for device in self.circuit.devices} ^ placed
        if differ:
            raise SystemExit(f"{CELL}: the floorplan and the netlist differ in {sorted(differ)}")
        for name in placed:
            device = self.device(name)
            if device.multiplier != 1:
                raise SystemExit(f"{CELL}: {name} has m={device.multiplier}; repeat the instance instead")
            if device.cell_name not in self.cell.library:
                raise SystemExit(f"{CELL}: {name} needs {device.cell_name}, which the device library lacks")

    # SHAPES
    def log(self, net, box):
        self.metal2.append((net, box))

    def drop(self, channel, net, point):
        """A Metal2 drop from a terminal to the net's track in a channel."""
        x, y = point
        track = channel.y[net]
        channel.drop(net, point)
        low, high = min(y, track) - draw.METAL2_VIA_PAD[1] / 2, max(y, track) + draw.METAL2_VIA_PAD[1] / 2
        self.log(net, draw.rect(x - draw.METAL2_WIDTH / 2, low, x + draw.METAL2_WIDTH / 2, high))

    def riser(self, net, x, points):
        """Vias at each (y, channel) on the net's tracks, joined by one Metal2 line."""
        ys = [y for y, _ in points]
        for y, channel in points:
            self.cell.via(x, y, metal1="x")
            if channel:
                channel.reach(net, x)
        self.log(net, self.cell.metal2_vertical(x, min(ys), max(ys)))

    def check_metal2(self):
        found = clashes(itertools.combinations(self.metal2, 2))
        if found:
            (net_a, a), (net_b, b) = found[0]
            raise SystemExit(f"{CELL}: Metal2 of {net_a} at {a} comes too near {net_b} at {b}")

    def sketch(self):
        """A copy that draws into a throwaway cell and logs its own Metal2, for trial placements."""
        trial = copy.copy(self)
        trial.cell, trial.metal2 = self.cell.sketch(), []
        return trial

    def bridge(self, lower, upper):
        """The middle net of a stack: the lower device's drain strip joined across the gap to the upper's source."""
        drain, = lower.strips_of("d")
        source, = upper.strips_of("s")
        self.cell.box("Metal1", draw.rect(drain[0], max(drain[1], source[1]), source[2], min(drain[3], source[3])))

    def tie(self, placed, bar):
        """Drain strips of a diode run on Metal1 into the gate bar beside them; a bar that ends short of a strip
        is drawn on to it."""
        for strip in placed.strips_of("d"):
            if bar[1] > strip[3]:
                box = draw.rect(strip[0], strip[3] - draw.METAL1_VIA_PAD[1], strip[2], bar[3])
            else:
                box = draw.rect(strip[0], bar[1], strip[2], strip[1] + draw.METAL1_VIA_PAD[1])
            self.cell.box("Metal1", box)
            if not (bar[0] <= strip[0] and strip[2] <= bar[2]):
                self.cell.box("Metal1", draw.union(bar, draw.rect(strip[0], bar[1], strip[2], bar[3])))

    # NMOS RING AND ROWS
    def bank_row(self, families, low, with_switches):
        """One row of stacks between dummies, active tops in line; returns the row's devices by role."""
        library = self.cell.library
        units = []
        for family in families:
            upper, lower = next(self.queue[family])
            units += [lower, upper]
        top = draw.snap(low + self.height)

        def put(device, x, cell_name=None):
            cell_name = cell_name or device.cell_name
            activ = draw.union(*draw.shapes(library[cell_name], "Activ"))
            placed = self.cell.place(cell_name, (x, top - activ[3]), device=device)
            return placed, draw.snap(x + activ[2] + UNIT_GAP)

        row = {"dummies": [], "devices": [], "stacks": [], "switches": []}
        x = 0
        placed, x = put(None, x, units[0].cell_name)
        row["dummies"].append(placed)
        for index in range(0, len(units), 2):
            lower, x = put(units[index], x)
            upper, x = put(units[index + 1], x)
            row["devices"] += [lower, upper]
            row["stacks"].append((lower, upper))
        placed, x = put(None, x, units[-1].cell_name)
        row["dummies"].append(placed)
        if with_switches:
            x = draw.snap(x - UNIT_GAP + SWITCH_GAP)
            for name in NMOS_SWITCHES:
                placed, x = put(self.device(name), x)
                row["switches"].append(placed)
        for placed in row["devices"] + row["switches"]:
            self.cell.gate_contact(placed, "up")
        pads = [pad for placed in row["devices"] for pad in placed.gate_pads]
        row["bar"] = self.cell.box("Metal1", draw.union(*pads))
        row["top"] = max(pad[3] for placed in row["devices"] + row["switches"] for pad in placed.gate_pads)
        row["keepout"] = draw.union(*[placed.extent for placed in row["dummies"] + row["devices"] + row["switches"]],
                                    *[pad for placed in row["devices"] + row["switches"] for pad in placed.gate_pads])
        for lower, upper in row["stacks"]:
            self.bridge(lower, upper)
            if upper.net("d") == BIAS:
                self.tie(upper, row["bar"])
        return row

    def nmos(self):
        devices = [self.device(name) for name in NMOS_SWITCHES]
        devices += [device for stacks in self.stacks.values() for pair in stacks for device in pair]
        self.height = max(draw.union(*draw.shapes(self.cell.library[device.cell_name], "Activ"))[3]
                          for device in devices)
        self.queue = {family: iter(stacks) for family, stacks in self.stacks.items()}
        rows, low, tap_rows = [], 0, []
        for index, families in enumerate(BANK):
            row = self.bank_row(families, low, index == len(BANK) - 1)
            nets = {upper.net("d") for _, upper in row["stacks"]}
            quiet = [net for net in QUIET_NETS if net in nets]
            tracks = [SHIELD, *quiet, *([SHIELD] if quiet else [])]
            if "NS" in nets:
                tracks += [(), "NS", ()]
            bottom = draw.snap(row["top"] + TRACK_CLEAR - draw.TRACK_WIDTH / 2)
            row["channel"] = draw.Channel(self.cell, bottom, [() if track == SHIELD else track for track in tracks])
            row["shields"] = [draw.snap(bottom + draw.TRACK_PITCH * (slot + 0.5))
                              for slot, track in enumerate(tracks) if track == SHIELD]
            rows.append(row)
            if index == len(BANK) - 1:
                break
            tap_low = draw.snap(row["channel"].top + TAP_CLEAR)
            tap_rows.append(tap_low)
            low = draw.snap(tap_low + kit.TAP_THICKNESS_NM["ptap1"] / 1000 + TAP_TO_ACTIV)
        self.rows = rows

        # Drain drops onto the row tracks
        for row in rows:
            for _, upper in row["stacks"]:
                net = upper.net("d")
                if net == BIAS:
                    continue
                point, = upper.strip_points("d", "up")
                self.drop(row["channel"], net, point)

        # Risers at the right end
        right = max(row["keepout"][2] for row in rows)
        self.riser_x = {net: draw.snap(right + RISER_CLEAR + index * RISER_PITCH) for index, net in enumerate(ROW_NETS)}
        risers = draw.rect(0, 0, self.riser_x[ROW_NETS[-1]] + draw.METAL1_VIA_PAD[1], rows[-1]["channel"].top)
        keepout = draw.union(*[row["keepout"] for row in rows], risers)
        self.ground = self.cell.guard_ring("ptap1", draw.grow(keepout, MARGIN))

        # Substrate ties between rows
        length = kit.TILE_LENGTH_NM / 1000
        tile = self.cell.library[kit.tile_cell_name("ptap1", kit.TILE_LENGTH_NM, kit.TAP_THICKNESS_NM["ptap1"])]
        tile_metal = draw.union(*draw.shapes(tile, "Metal1"))
        inner = self.ground.inner
        count = int((inner[2] - inner[0] - 2 * TAP_END_GAP) / length)
        start = draw.snap(inner[0] + (inner[2] - inner[0] - count * length) / 2)
        rails = [self.ground.metal["bottom"]]
        for y in tap_rows:
            for index in range(count):
                self.cell.top.add(gdstk.Reference(tile, (draw.snap(start + index * length), y)))
            rail = draw.rect(self.ground.metal["left"][0], y + tile_metal[1],
                             self.ground.metal["right"][2], y + tile_metal[3])
            rails.append(self.cell.box("Metal1", rail))
        for row in rows:
            for y in row["shields"]:
                self.cell.box("Metal1", draw.rect(self.ground.metal["left"][0], y - draw.TRACK_WIDTH / 2,
                                                  self.ground.metal["right"][2], y + draw.TRACK_WIDTH / 2))

        # Supplies and dummies
        for row, rail in zip(rows, rails):
            for lower, _ in row["stacks"]:
                self.cell.strap(lower, "s", rail)
            for placed in row["dummies"]:
                self.cell.short_dummy(placed, rail)
            for placed in row["switches"]:
                for terminal in "sd":
                    if placed.net(terminal) == "VSS":
                        self.cell.strap(placed, terminal, rail)

    # UPPER ROWS
    def upper_row(self, order, left, pads_low):
        """A row with its gates down and its active bottoms in line, its keepout from x = left. A stack runs from
        its source end at the left, its devices bridged. Neighbours in a matched group, its dummies or one stack
        sit UNIT_GAP apart, others SWITCH_GAP. Group bars are drawn and diodes tied."""
        library = self.cell.library
        grouped = {name for members in GROUPS.values() for name in members}
        entries = []
        for name in order:
            entries += [(None, None)] if name is None else [(name, device) for device in self.chain(name)[::-1]]
        row, x = [], None
        for index, (name, device) in enumerate(entries):
            if device is None:
                beside = [entries[other] for other in (index - 1, index + 1) if 0 <= other < len(entries)]
                sizes = [other for base, other in beside if base in grouped]
                if not sizes:
                    raise SystemExit(f"{CELL}: a dummy of {order} stands beside no matched group")
            cell_name = (device or sizes[0]).cell_name
            activ = draw.union(*draw.shapes(library[cell_name], "Activ"))
            if x is None:
                x = draw.snap(left - library[cell_name].bounding_box()[0][0])
            origin = (x, pads_low + draw.METAL1_SPACE + draw.GATE_PAD[1] + activ[3])
            row.append(self.cell.place(cell_name, origin, 0, True, device))
            following = entries[index + 1][0] if index + 1 < len(entries) else name
            close = following == name or all(base is None or base in grouped for base in (name, following))
            x = draw.snap(x + activ[2] + (UNIT_GAP if close else SWITCH_GAP))
        for (name, _), (following, _), lower, upper in zip(entries, entries[1:], row, row[1:]):
            if name and following == name:
                self.bridge(lower, upper)
                self.middle_nets.add(lower.net("d"))
        real = [placed for placed in row if placed.device]
        for placed in real:
            self.cell.gate_contact(placed, "down")
        bars = {}
        for lead, members in GROUPS.items():
            group = [placed for placed in real if placed.device in sum((self.chain(name) for name in members), [])]
            if group:
                bar = self.cell.box("Metal1", draw.union(*[pad for placed in group for pad in placed.gate_pads]))
                bars.update((placed.device.name, bar) for placed in group)
                self.gate_leads.add(self.chain(lead)[0].name)
        for placed in real:
            if placed.net("d") == placed.net("g"):
                if placed.device.name in bars:
                    self.tie(placed, bars[placed.device.name])
                else:
                    self.cell.tie_diode(placed)
        return row

    def upper_ring(self, rows, left, pads_low, pcell):
        """Rows over the channel in one ring of pcell, the first nearest the channel. Where a row lies over
        another, a rail of the ring's net runs between them as far as the upper row reaches."""
        placed, rails = [], []
        for index, order in enumerate(rows):
            row = self.upper_row(order, left, pads_low)
            placed += row
            if index + 1 < len(rows):
                reach = keepout(self.sketch().upper_row(rows[index + 1], left, pads_low))[2]
                under = [unit for unit in row if unit.extent[0] < reach]
                low = draw.snap(keepout(under)[3] + TRACK_CLEAR)
                rails.append((under, reach, low))
                pads_low = draw.snap(low + draw.TRACK_WIDTH + TRACK_CLEAR)
        ring = self.cell.guard_ring(pcell, draw.grow(keepout(placed), MARGIN))
        rail_of = {}
        for under, reach, low in rails:
            rail = self.cell.box("Metal1", draw.rect(ring.metal["left"][0], low, reach, low + draw.TRACK_WIDTH))
            rail_of.update((id(unit), rail) for unit in under)
        for unit in placed:
            rail = rail_of.get(id(unit), ring.metal["top"])
            if not unit.device:
                self.cell.short_dummy(unit, rail)
                continue
            for terminal in "sd":
                if unit.net(terminal) == RING_NETS[pcell]:
                    self.cell.strap(unit, terminal, rail)
        return placed, ring

    # SWITCH BLOCK
    def reach(self, name):
        """Extent and gate pads of a device with its active lower left at the origin and its gates up."""
        placed = self.sketch().put(name, 0, 0)
        return draw.union(placed.extent, *placed.gate_pads)

    def put(self, name, x, y):
        """A device unturned, with its active lower left at (x, y)."""
        device = self.device(name)
        activ = draw.union(*draw.shapes(self.cell.library[device.cell_name], "Activ"))
        placed = self.cell.place_device(device, (draw.snap(x - activ[0]), draw.snap(y - activ[1])))
        self.cell.gate_contact(placed, "up")
        return placed

    def switch_block(self):
        cell = self.cell
        ptap = kit.TAP_THICKNESS_NM["ptap1"] / 1000
        ntap = kit.TAP_THICKNESS_NM["ntap1"] / 1000
        top = self.ground.inner[3]
        reach = {name: self.reach(name) for name in (CASCODE, SWITCH, DUMP, DECAP)}
        half = draw.TRACK_WIDTH / 2
        riser = draw.snap(self.ground.outer[2] + RING_GAP + ptap + MARGIN + half)

        # Cascode, switch and dump on one active bottom
        well_top = top - WELL_GAP
        base = draw.snap(min(top - MARGIN - max(reach[CASCODE][3], reach[SWITCH][3]),
                             well_top - draw.WELL_OVER_NTAP - ntap - MARGIN - reach[DUMP][3]))
        cascode = self.put(CASCODE, riser + half + draw.METAL1_SPACE, base)
        switch = self.put(SWITCH, cascode.activ[2] + SWITCH_GAP, base)
        well_left = switch.extent[2] + WELL_GAP
        dump = self.put(DUMP, well_left + draw.WELL_OVER_NTAP + ntap + MARGIN - reach[DUMP][0], base)
        island = cell.guard_ring("ntap1", hung(draw.grow(draw.union(dump.extent, *dump.gate_pads), MARGIN)))

        # Gate capacitor under them, its gate run up the ring's side into the cascode's gate bar
        low = min(island.outer[1] - draw.WELL_OVER_NTAP, cascode.extent[1], switch.extent[1]) - WELL_GAP
        decap = self.put(DECAP, cascode.activ[0], low - reach[DECAP][3])
        pad = decap.gate_pads[0]
        gate = draw.union(*cascode.gate_pads)
        vcas = [cell.box("Metal1", box) for box in (draw.rect(riser - half, pad[1], pad[0], pad[3]),
                                                    draw.rect(riser - half, pad[1], riser + half, gate[3]),
                                                    draw.rect(riser - half, gate[1], gate[0], gate[3]))]

        # NX
        points = cascode.strip_points("d", "down") + switch.strip_points("s", "down") + dump.strip_points("d", "down")
        if len({y for _, y in points}) != 1:
            raise SystemExit(f"{CELL}: the NX vias of {CASCODE}, {SWITCH} and {DUMP} are not in line")
        for x, y in points:
            cell.via(x, y, metal2="x")
        xs = sorted(x for x, _ in points)
        y = points[0][1]
        reach_x, reach_y = draw.METAL2_VIA_PAD[1] / 2, draw.METAL2_VIA_PAD[0] / 2
        self.log("NX", cell.box("Metal2", draw.rect(xs[0] - reach_x, y - reach_y, xs[-1] + reach_x, y + reach_y)))

        # Ring, joined to the bank's top bar
        devices = draw.union(*[placed.extent for placed in (cascode, switch, decap)],
                             *[pad for placed in (cascode, switch, decap) for pad in placed.gate_pads], *vcas)
        inner = draw.union(draw.grow(devices, MARGIN), draw.grow(island.outer, draw.WELL_OVER_NTAP + WELL_GAP))
        ring = cell.guard_ring("ptap1", hung(draw.rect(inner[0], inner[1], inner[2], top)))
        cell.box("Metal1", draw.rect(self.ground.metal["top"][2], ring.metal["top"][1], ring.metal["top"][0],
                                     ring.metal["top"][3]))
        for terminal in "sd":
            cell.strap(decap, terminal, ring.metal["bottom"])
        cell.strap(dump, "s", island.metal["bottom"])
        self.switches, self.island = ring, island
        self.switch_units = (cascode, switch, dump)

    # CELL
    def pads_low(self, channel, pcell):
        """Where the gate pads of an upper row start, so that its ring clears the channel by GAP."""
        return draw.snap(channel.top + GAP + kit.TAP_THICKNESS_NM[pcell] / 1000 + MARGIN + 0.1)

    def build(self):
        self.nmos()
        self.switch_block()
        cell = self.cell
        channel_low = draw.snap(self.ground.outer[3] + GAP)
        channel = draw.Channel(cell, channel_low, list(CHANNEL_NETS))
        ptap = kit.TAP_THICKNESS_NM["ptap1"] / 1000
        ntap = kit.TAP_THICKNESS_NM["ntap1"] / 1000
        level_row, self.level = self.upper_ring(LEVEL_ROWS, self.ground.outer[0] + ptap + MARGIN,
                                                self.pads_low(channel, "ptap1"), "ptap1")

        # Row tracks to the main channel
        for net in ROW_NETS:
            points = [(row["channel"].y[net], row["channel"]) for row in self.rows if net in row["channel"].y]
            self.riser(net, self.riser_x[net], points + [(channel.y[net], channel)])

        # Bias bars of every row joined and brought to the channel
        middle = self.rows[0]["devices"][len(self.rows[0]["devices"]) // 2]
        x = middle.gate_point()[0]
        self.riser(BIAS, x, [(draw.centre(row["bar"])[1], None) for row in self.rows] + [(channel.y[BIAS], channel)])

        # Device drops
        for placed in self.rows[-1]["switches"]:
            self.terminal_drops(channel, placed, "up")
        for placed in self.switch_units:
            self.terminal_drops(channel, placed, "up", BLOCK_NETS)
        self.drop(channel, "LV", (draw.centre(self.island.metal["right"])[0], draw.centre(self.island.metal["top"])[1]))
        self.row_drops(channel, level_row)

        # Level ring to the bank's top bar, across the channel over the first dummy, which drops nothing
        x = draw.centre(level_row[0].extent)[0]
        self.riser("VSS", x, [(draw.centre(self.level.metal["bottom"])[1], None),
                              (draw.centre(self.ground.metal["top"])[1], None)])

        # PMOS row, moved right until its drops keep clear of those from below
        left = self.level.outer[2] + WELL_GAP + draw.WELL_OVER_NTAP + ntap + MARGIN
        pads_low = self.pads_low(channel, "ntap1")
        for step in range(int(OFFSET_RANGE / OFFSET_STEP) + 1):
            trial = self.sketch()
            trial.row_drops(draw.Channel(trial.cell, channel_low, list(CHANNEL_NETS)),
                            trial.upper_ring(PMOS_ROWS, left + step * OFFSET_STEP, pads_low, "ntap1")[0])
            if not clashes(itertools.product(trial.metal2, self.metal2)):
                break
        else:
            raise SystemExit(f"{CELL}: no place of the PMOS row within {OFFSET_RANGE} um keeps its drops clear")
        pmos_row, self.supply = self.upper_ring(PMOS_ROWS, left + step * OFFSET_STEP, pads_low, "ntap1")
        self.row_drops(channel, pmos_row)
        self.follower_supply(next(placed for placed in level_row if placed.device and placed.device.name == FOLLOWER))
        self.check_metal2()

        # Ports
        rings = (self.ground, self.switches, self.level, self.supply)
        left = min(ring.outer[0] for ring in rings)
        right = max(ring.outer[2] for ring in rings)
        for net in INPUTS:
            cell.label(net, channel.extend(net, left))
        for net in OUTPUTS:
            cell.label(net, channel.extend(net, right))
        channel.draw()
        for row in self.rows:
            row["channel"].draw()
        for net, bar in (("VSS", self.ground.metal["bottom"]), ("VDD", self.supply.metal["top"])):
            cell.label(net, draw.rect(bar[0], bar[1], bar[0] + 2 * draw.TRACK_PITCH, bar[3]))
        unlabelled = set(self.circuit.ports) - set(INPUTS + OUTPUTS + SUPPLIES)
        if unlabelled:
            raise SystemExit(f"{CELL}: ports without a label: {sorted(unlabelled)}")
        cell.thick_oxide()
        return cell

    def follower_supply(self, follower):
        """The follower's drains run on Metal2 over the level ring's side to the PMOS ring's left bar."""
        points = follower.strip_points("d", "up")
        wall = self.supply.metal["left"]
        x = draw.centre(wall)[0]
        y = points[0][1]
        land = draw.snap(min(y, wall[3] - draw.METAL1_VIA_PAD[1] / 2))
        for point in points:
            self.cell.via(*point, metal2="x")
        half = draw.METAL2_WIDTH / 2
        self.log("VDD", self.cell.box("Metal2", draw.rect(points[0][0], y - half, x + half, y + half)))
        self.log("VDD", self.cell.metal2_vertical(x, land, y))
        self.cell.via(x, land)

    def row_drops(self, channel, row):
        for placed in row:
            if placed.device:
                self.terminal_drops(channel, placed, "down")

    def terminal_drops(self, channel, placed, direction, skip=()):
        """Drops of the gate and of every strip whose net is neither skipped, the middle of a stack nor the gate's
        own; a member of a group drops its gate only where it leads the group."""
        grouped = {device.name for members in GROUPS.values() for name in members for device in self.chain(name)}
        for terminal in "gsd":
            net = placed.net(terminal)
            if net in SUPPLIES or net in skip or net in self.middle_nets:
                continue
            if terminal == "g":
                if placed.device.name in grouped and placed.device.name not in self.gate_leads:
                    continue
                self.drop(channel, net, placed.gate_point())
                continue
            if net == placed.net("g"):
                continue
            for strip, point in zip(placed.strips_of(terminal), placed.strip_points(terminal, direction)):
                self.cell.patch(strip, point, direction)
                self.drop(channel, net, point)


def keepout(units):
    return draw.union(*[unit.extent for unit in units], *[pad for unit in units for pad in unit.gate_pads])


def clashes(pairs):
    """The pairs of logged Metal2 of two nets that come nearer than METAL2_SPACE."""
    return [(a, b) for a, b in pairs if a[0] != b[0] and draw.too_close(a[1], b[1])]


def hung(inner):
    """inner with its bottom moved down to whole tiles, so that a guard ring around it keeps inner's top."""
    length = kit.TILE_LENGTH_NM / 1000
    count = math.ceil((inner[3] - inner[1]) / length - 1e-9)
    return draw.rect(inner[0], inner[3] - count * length, inner[2], inner[3])


def main():
    options = draw.arguments(CELL)
    cell = Layout(options).build()
    print(f"wrote {cell.write(options.output)}")


if __name__ == "__main__":
    main()

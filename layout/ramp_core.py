import itertools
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
# Drain nets of the bank that run on row tracks. NS swings by about a volt at each switch edge and its
# charge lands on RAMP, so it runs last with a free track on each side, above a grounded track that keeps
# it off the others; one more grounded track keeps the IM bar clear of them all.
ROW_NETS = ("NS", "PD", "IBP")
QUIET_NETS = ("PD", "IBP")
SHIELD = "shield"
# Small NMOS beside the top row, and the PMOS row with its matched group between dummies.
NMOS_SWITCHES = ("XSW2", "XDM1")
PMOS_GROUP = ("XPS1", "XPD1", "XPD2", "XPS2")
PMOS_SINGLES = ("XPBH", "XSW1", "XDM2")
# The one device of the PMOS group whose gate drops to the channel; the bar joins the others.
GATE_DROP = "XPD2"
CHANNEL_NETS = ("IM", "IBP", "PD", "IBN", "NS", "PS", "RAMP", "CHGB", "DIS")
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
# The PMOS row starts this far right of the bank, so that its switches sit over those of the bank by RAMP.
PMOS_SHIFT = 50.0


class Layout:
    def __init__(self, options):
        try:
            self.circuit = read_subcircuit(options.netlist, CELL)
        except NetlistError as error:
            raise SystemExit(f"{CELL}: {error}") from None
        self.cell = draw.Cell(CELL, options.library)
        self.metal2 = []
        self.stacks = self.read_stacks()
        self.check_devices()

    # NETLIST
    def device(self, name):
        try:
            return self.circuit.device(name)
        except NetlistError as error:
            raise SystemExit(f"{CELL}: {error}") from None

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
        placed = set(NMOS_SWITCHES + PMOS_GROUP + PMOS_SINGLES)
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
        for (net_a, a), (net_b, b) in itertools.combinations(self.metal2, 2):
            if net_a == net_b:
                continue
            if draw.too_close(a, b):
                raise SystemExit(f"{CELL}: Metal2 of {net_a} at {a} comes too near {net_b} at {b}")

    def bridge(self, lower, upper):
        """The middle net of a stack: the lower device's drain strip joined across the gap to the upper's source."""
        drain, = lower.strips_of("d")
        source, = upper.strips_of("s")
        self.cell.box("Metal1", draw.rect(drain[0], max(drain[1], source[1]), source[2], min(drain[3], source[3])))

    def tie(self, placed, bar):
        """Drain strips of a diode run on Metal1 into the gate bar beside them."""
        for strip in placed.strips_of("d"):
            if bar[1] > strip[3]:
                box = draw.rect(strip[0], strip[3] - draw.METAL1_VIA_PAD[1], strip[2], bar[3])
            else:
                box = draw.rect(strip[0], bar[1], strip[2], strip[1] + draw.METAL1_VIA_PAD[1])
            self.cell.box("Metal1", box)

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

    # PMOS RING AND ROW
    def pmos(self, low, left):
        library = self.cell.library
        names = [None, *PMOS_GROUP, None, *PMOS_SINGLES]
        devices = [self.device(name) if name else None for name in names]
        group_cell = self.device(PMOS_GROUP[0]).cell_name
        pads_low = draw.snap(low)
        placed_all, x = [], left
        for index, device in enumerate(devices):
            cell_name = device.cell_name if device else group_cell
            activ = draw.union(*draw.shapes(library[cell_name], "Activ"))
            origin = (x, pads_low + draw.METAL1_SPACE + draw.GATE_PAD[1] + activ[3])
            placed_all.append(self.cell.place(cell_name, origin, 0, True, device))
            x = draw.snap(x + activ[2] + (UNIT_GAP if index < len(PMOS_GROUP) + 1 else SWITCH_GAP))
        real = [placed for placed in placed_all if placed.device]
        for placed in real:
            self.cell.gate_contact(placed, "down")
        group = [placed for placed in real if placed.device.name in PMOS_GROUP]
        bar = self.cell.box("Metal1", draw.union(*[pad for placed in group for pad in placed.gate_pads]))
        keepout = draw.union(*[placed.extent for placed in placed_all],
                             *[pad for placed in real for pad in placed.gate_pads])
        self.supply = self.cell.guard_ring("ntap1", draw.grow(keepout, MARGIN))
        rail = self.supply.metal["top"]
        for placed in placed_all:
            if not placed.device:
                self.cell.short_dummy(placed, rail)
                continue
            for terminal in "sd":
                if placed.net(terminal) == "VDD":
                    self.cell.strap(placed, terminal, rail)
            if placed.device.name in PMOS_GROUP and placed.net("d") == placed.net("g"):
                self.tie(placed, bar)
        self.pmos_real, self.pmos_bar = real, bar

    # CELL
    def build(self):
        self.nmos()
        cell = self.cell
        channel_low = draw.snap(self.ground.outer[3] + GAP)
        channel = draw.Channel(cell, channel_low, list(CHANNEL_NETS))
        pads_low = draw.snap(channel.top + GAP + kit.TAP_THICKNESS_NM["ntap1"] / 1000 + MARGIN + 0.1)
        self.pmos(pads_low, PMOS_SHIFT)

        # Row tracks to the main channel
        for net in ROW_NETS:
            points = [(row["channel"].y[net], row["channel"]) for row in self.rows if net in row["channel"].y]
            self.riser(net, self.riser_x[net], points + [(channel.y[net], channel)])

        # Bias bars of every row joined and brought to the channel
        middle = self.rows[0]["devices"][len(self.rows[0]["devices"]) // 2]
        x = middle.gate_point()[0]
        self.riser(BIAS, x, [(draw.centre(row["bar"])[1], None) for row in self.rows] + [(channel.y[BIAS], channel)])

        # Switch and PMOS drops
        for placed in self.rows[-1]["switches"]:
            self.terminal_drops(channel, placed, "up")
        for placed in self.pmos_real:
            self.terminal_drops(channel, placed, "down")
        self.check_metal2()

        # Ports
        left = min(self.ground.outer[0], self.supply.outer[0])
        right = max(self.ground.outer[2], self.supply.outer[2])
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

    def terminal_drops(self, channel, placed, direction):
        name = placed.device.name
        for terminal in "gsd":
            net = placed.net(terminal)
            if net in SUPPLIES:
                continue
            if terminal == "g":
                if name in PMOS_GROUP and name != GATE_DROP:
                    continue
                self.drop(channel, net, placed.gate_point())
                continue
            if name in PMOS_GROUP and net == placed.net("g"):
                continue
            for strip, point in zip(placed.strips_of(terminal), placed.strip_points(terminal, direction)):
                self.cell.patch(strip, point, direction)
                self.drop(channel, net, point)


def main():
    options = draw.arguments(CELL)
    cell = Layout(options).build()
    print(f"wrote {cell.write(options.output)}")


if __name__ == "__main__":
    main()

# Stage layout

import os
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0),
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "Metal5.pin": (67, 2), "Metal3.text": (30, 25),
}

# Wiring rules, in um
GRID = 0.005
VIA = 0.19                 # Via1 to Via4
WIRE = 0.22                # drops and tracks, 0.015 over each via side
PAD = 0.38                 # landing pads, above the 0.144 um2 minimum area
TRACK_PITCH = 0.5          # tracks 0.28 apart, above the 0.21 spacing
SPINE_PITCH = 0.6          # spines 0.38 apart, above the 0.21 spacing
GUARD_PITCH = 2.0          # guard and guarded spines, for less coupling over their length
GUARD_TRACK_PITCH = 1.0    # twice the track pitch, about half the coupling to the neighbouring track
SHIELD_CLEAR = 0.3         # shield to a landing pad, above the 0.24 spacing of wide metal
CHANNEL_MARGIN = 0.6       # first track to the nearest device
DEVICE_GAP = 0.6           # devices 1.2 um apart with their 0.31 well margins, clear of every spacing rule
WELL_GAP = 2.0             # wells on different nets, above the 1.8 um spacing


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return int(round(snap(value) * 1000))


class Canvas:
    """One top cell of the layout, with its own PCell variants."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans


def shapes_of(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    boxes = {(s.shape().bbox().transformed(s.trans())) for s in cell.begin_shapes_rec(index)}
    return sorted((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in boxes)


class Terminal:
    """A landing point that a drop joins to its net's track."""

    def __init__(self, net, x, y, up):
        self.net = net
        self.x = x
        self.y = y
        self.up = up


class Device:
    """A kit PCell with the landings of its terminals, before placement."""

    width = 0.0
    height = 0.0
    well = None

    def draw(self, canvas, x, y):
        raise NotImplementedError


class Mos(Device):
    """MOS with every source and drain strip dropped down, gates joined above.

    Strips alternate source and drain from the left, so an even finger count
    puts sources on both ends. flip starts from a drain, for a mirrored half.
    """

    def __init__(self, kind, w, l, ng, d, g, s, b=None, flip=False):
        self.kind = kind
        self.flip = flip
        self.params = {"w": w, "l": l, "ng": str(ng)}
        self.nets = (d, g, s)
        self.well = b if kind == "pmos" else None

    def draw(self, canvas, x, y):
        d, g, s = self.nets
        cell = canvas.pcell(self.kind, self.params)
        layout = canvas.layout
        active = shapes_of(layout, cell, "Activ")
        strips = [b for b in shapes_of(layout, cell, "Metal1")]
        strips = sorted({(b[0], b[2]) for b in strips})
        strip_y = (min(b[1] for b in shapes_of(layout, cell, "Metal1")),
                   max(b[3] for b in shapes_of(layout, cell, "Metal1")))
        fingers = sorted({(b[0], b[2]) for b in shapes_of(layout, cell, "GatPoly")})
        poly_top = max(b[3] for b in shapes_of(layout, cell, "GatPoly"))
        act_top = max(b[3] for b in active)
        canvas.place(cell, x, y)
        terminals = []

        # Widen each strip for its vias and drop it
        low, high = strip_y
        if high - low < VIA + 0.1:
            middle = (low + high) / 2
            low, high = middle - 0.15, middle + 0.15
        for index, (left, right) in enumerate(strips):
            centre = x + (left + right) / 2
            canvas.box("Metal1", centre - 0.105, y + low, centre + 0.105, y + high)

            # Lengthen a short strip downwards, away from the gate bar, for the Metal1 area minimum
            if high - low < 0.45:
                canvas.box("Metal1", centre - 0.105, y + high - 0.45, centre + 0.105, y + high)
            canvas.box("Metal2", centre - WIRE / 2, y + low, centre + WIRE / 2, y + high)
            count = max(1, int((high - low - 0.1 + 0.22) // 0.41))
            span = (count - 1) * 0.41
            first = (low + high) / 2 - span / 2
            for k in range(count):
                canvas.square("Via1", centre, y + first + k * 0.41, VIA)
            source = (index % 2 == 0) != self.flip
            terminals.append(Terminal(s if source else d, centre, y + high, False))

        # Join the gate fingers with a bar above the active
        bar = act_top + 0.30
        for left, right in fingers:
            canvas.box("GatPoly", x + left, y + poly_top - 0.01, x + right, y + bar + 0.30)
        middle = (fingers[0][0] + fingers[-1][1]) / 2
        bar_left = min(fingers[0][0], middle - 0.25)
        bar_right = max(fingers[-1][1], middle + 0.25)
        canvas.box("GatPoly", x + bar_left, y + bar, x + bar_right, y + bar + 0.30)
        count = max(1, int((bar_right - bar_left - 0.14 + 0.18) // 0.36))
        span = (count - 1) * 0.36
        for k in range(count):
            canvas.square("Cont", x + middle - span / 2 + k * 0.36, y + bar + 0.15, 0.16)
        reach = max(span / 2 + 0.13, 0.2)
        canvas.box("Metal1", x + middle - reach, y + bar + 0.02, x + middle + reach, y + bar + 0.28)
        landing = y + bar + 0.15
        up_stack(canvas, x + middle, landing, "Metal1")
        terminals.append(Terminal(g, x + middle, landing, True))

        return terminals

    def size(self, canvas):
        cell = canvas.pcell(self.kind, self.params)
        active = shapes_of(canvas.layout, cell, "Activ")
        act_right = max(b[2] for b in active)
        act_top = max(b[3] for b in active)
        return act_right + 0.62, act_top + 0.6 + 0.31


def up_stack(canvas, x, y, bottom):
    """Vias from a landing on bottom up to Metal4, where an up drop starts."""
    levels = ["Metal1", "Metal2", "Metal3", "Metal4"]
    vias = ["Via1", "Via2", "Via3"]
    start = levels.index(bottom)
    for level in range(start, 3):
        canvas.square(vias[level], x, y, VIA)
        if level + 1 < 3:
            canvas.square(levels[level + 1], x, y, PAD)
    canvas.square("Metal4", x, y, PAD)


def down_stack(canvas, x, y, top):
    """Vias from a landing on top down to Metal2, where a down drop starts."""
    levels = ["Metal2", "Metal3", "Metal4", "Metal5"]
    vias = ["Via2", "Via3", "Via4"]
    start = levels.index(top)
    for level in range(start, 0, -1):
        canvas.square(vias[level - 1], x, y, VIA)
        if level - 1 > 0:
            canvas.square(levels[level - 1], x, y, PAD)
    canvas.square("Metal2", x, y, PAD)


class Tap(Device):
    """Substrate or well tap, dropped down to its net."""

    def __init__(self, kind, net):
        self.kind = kind
        self.net = net
        self.well = net if kind == "ntap1" else None

    def params(self):
        return {"w": "1u", "l": "1u"} if self.kind == "ntap1" else {}

    def draw(self, canvas, x, y):
        cell = canvas.pcell(self.kind, self.params())
        metal = shapes_of(canvas.layout, cell, "Metal1")
        canvas.place(cell, x, y)
        left = min(b[0] for b in metal)
        right = max(b[2] for b in metal)
        top = max(b[3] for b in metal)
        bottom = min(b[1] for b in metal)
        centre = x + (left + right) / 2
        canvas.square("Via1", centre, y + (top + bottom) / 2, VIA)
        canvas.box("Metal2", centre - WIRE / 2, y + bottom, centre + WIRE / 2, y + top)
        return [Terminal(self.net, centre, y + top, False)]

    def size(self, canvas):
        cell = canvas.pcell(self.kind, self.params())
        box = cell.bbox()
        return box.width() / 1000 + 0.2, box.height() / 1000 + 0.3


class WellTap(Tap):
    """Well tap as tall as the tallest well in its row, set in from the ends of its well.

    Neighbouring wells on one net are merged at the height of the first, so a
    tap that starts every run of wells carries the row's height. A tap at the
    end of a well sits 1 um in, or its own buried layer notches the one that
    the DRC deck generates from a well over 3 um high.
    """

    row = ()
    inset = (0.0, 0.0)
    height = 0.0

    def draw(self, canvas, x, y):
        return super().draw(canvas, x + self.inset[0], y)

    def size(self, canvas):
        width, height = super().size(canvas)
        wells = [device.size(canvas)[1] for device in self.row if device.well and not isinstance(device, Tap)]
        return width + sum(self.inset), max([height, self.height] + wells)


class Resistor(Device):
    """Poly resistor laid along the row, first end down and second end up.

    The first end is on the left, or on the right for a mirrored half.
    """

    def __init__(self, kind, w, l, first, second, mirror=False):
        self.kind = kind
        self.params = {"w": w, "l": l}
        self.nets = (first, second)
        self.mirror = mirror

    def draw(self, canvas, x, y):
        cell = canvas.pcell(self.kind, self.params)
        box = cell.bbox()

        # Turn the PCell's bottom pin to the left, or to the right when mirrored
        pins = sorted(shapes_of(canvas.layout, cell, "Metal1"), key=lambda b: b[1])
        if self.mirror:
            offset_x, offset_y, rotation = x + box.top / 1000, y - box.left / 1000, 1
        else:
            offset_x, offset_y, rotation = x - box.bottom / 1000, y + box.right / 1000, 3
        canvas.place(cell, offset_x, offset_y, rotation=rotation)
        terminals = []
        for pin, net, up in ((pins[0], self.nets[0], False), (pins[-1], self.nets[1], True)):
            moved = db.DBox(*pin).transformed(db.DCplxTrans(1, 90 * rotation, False, offset_x, offset_y))
            cx, cy = moved.center().x, moved.center().y
            canvas.square("Via1", cx, cy, VIA)
            canvas.square("Metal2", cx, cy, PAD)
            if up:
                up_stack(canvas, cx, cy, "Metal2")
            terminals.append(Terminal(net, cx, cy, up))
        return terminals

    def size(self, canvas):
        box = canvas.pcell(self.kind, self.params).bbox()
        return box.height() / 1000 + 0.2, box.width() / 1000 + 0.6


class Capacitor(Device):
    """MIM capacitor, bottom plate dropped down, top plate lifted up.

    The top plate leaves the MIM on a TopMetal1 strap to a Metal5 island above
    the bottom plate, so its drop never crosses the bottom plate's Metal5.
    stagger moves the top terminal right and the bottom one left of the
    centre, so that the drops of units stacked in a column never run side by
    side. flip turns the unit upside down, top plate dropped and bottom plate
    lifted, so that in a channel under guarded top-plate tracks neither kind
    of drop crosses the other's tracks.
    """

    STRAP = 1.64
    SPUR = 1.2

    def __init__(self, w, l, top, bottom, stagger=0.0, flip=False):
        self.params = {"w": w, "l": l}
        self.nets = (top, bottom)
        self.stagger = stagger
        self.flip = flip

    def draw(self, canvas, x, y):
        if self.flip:
            return self.draw_flipped(canvas, x, y)
        cell = canvas.pcell("cmim", self.params)
        plate = shapes_of(canvas.layout, cell, "Metal5")[0]
        mim = shapes_of(canvas.layout, cell, "TopMetal1")[0]
        ox, oy = x - plate[0], y - plate[1] + self.SPUR
        canvas.place(cell, ox, oy)
        centre = ox + (mim[0] + mim[2]) / 2
        terminals = []

        # Drop the bottom plate from a spur below it
        bottom_x = centre - self.stagger
        bottom_y = y + 0.4
        canvas.box("Metal5", bottom_x - 0.3, y + 0.1, bottom_x + 0.3, oy + plate[1] + 0.01)
        down_stack(canvas, bottom_x, bottom_y, "Metal5")
        terminals.append(Terminal(self.nets[1], bottom_x, bottom_y, False))

        # Lift the top plate over the bottom plate's edge
        top_x = centre + self.stagger
        island_y = oy + plate[3] + 0.5 + 0.31
        canvas.box("TopMetal1", top_x - self.STRAP / 2, oy + mim[3] - 0.5,
                   top_x + self.STRAP / 2, island_y + 0.21 + 0.42)
        canvas.square("TopVia1", top_x, island_y, 0.42)
        canvas.square("Metal5", top_x, island_y, 0.62)
        canvas.square("Via4", top_x, island_y, VIA)
        canvas.square("Metal4", top_x, island_y, PAD)
        terminals.append(Terminal(self.nets[0], top_x, island_y, True))
        return terminals

    def draw_flipped(self, canvas, x, y):
        cell = canvas.pcell("cmim", self.params)
        plate = shapes_of(canvas.layout, cell, "Metal5")[0]
        mim = shapes_of(canvas.layout, cell, "TopMetal1")[0]
        height = self.size(canvas)[1]
        ox, oy = x - plate[0], y + height - self.SPUR - plate[3]
        canvas.place(cell, ox, oy)
        centre = ox + (mim[0] + mim[2]) / 2

        # Lift the bottom plate from a spur above it
        bottom_x = centre - self.stagger
        bottom_y = y + height - 0.4
        canvas.box("Metal5", bottom_x - 0.3, oy + plate[3] - 0.01, bottom_x + 0.3, y + height - 0.1)
        canvas.square("Via4", bottom_x, bottom_y, VIA)
        canvas.square("Metal4", bottom_x, bottom_y, PAD)

        # Drop the top plate under the bottom plate's edge
        top_x = centre + self.stagger
        island_y = oy + plate[1] - 0.5 - 0.31
        canvas.box("TopMetal1", top_x - self.STRAP / 2, island_y - 0.21 - 0.42,
                   top_x + self.STRAP / 2, oy + mim[1] + 0.5)
        canvas.square("TopVia1", top_x, island_y, 0.42)
        canvas.square("Metal5", top_x, island_y, 0.62)
        down_stack(canvas, top_x, island_y, "Metal5")
        return [Terminal(self.nets[1], bottom_x, bottom_y, True), Terminal(self.nets[0], top_x, island_y, False)]

    def size(self, canvas):
        cell = canvas.pcell("cmim", self.params)
        plate = shapes_of(canvas.layout, cell, "Metal5")[0]
        return plate[2] - plate[0] + 0.4, plate[3] - plate[1] + self.SPUR + 0.5 + 0.31 + 0.63 + 0.2


class Gap(Device):
    """Empty space in a row."""

    def __init__(self, width):
        self.width = width

    def draw(self, canvas, x, y):
        return []

    def size(self, canvas):
        return self.width, 0.0


class Block:
    """Rows of devices with a channel of tracks above, between and below them.

    Down terminals of a row reach the channel below it on Metal2, up terminals
    the channel above it on Metal4. Each net has one Metal3 track in each
    channel that it uses. A net in several channels, or a port, also has a
    Metal4 spine on its side of the block, left or right. Spines are ordered
    outwards by name, tracks downwards by order and then by name.

    Guarded nets, such as the summing nodes, keep other signals off their
    wiring. Their tracks lead each channel between a track of the first guard
    net above and one of the second below, both as long as the guarded tracks.
    Their spines are the innermost, on Metal5, where the tracks of other nets
    cross them two layers apart, with each side's guard spine next outside,
    over a Metal4 plane of that guard net.

    Quiet nets, such as the bottom plates, come next: their tracks follow the
    guard tracks, and a track and a spine of the shield net stand between
    them and the tracks and spines of the switching nets. Local nets, inside
    one group of devices, join their channels on a Metal4 spine beside their
    own devices instead of one at the side of the block.
    """

    def __init__(self, canvas, ports, right=(), order=(), guarded=(), guards=None, quiet=(), shield=None, local=()):
        self.canvas = canvas
        self.local = set(local)
        self.ports = list(ports)
        self.right = set(right)
        self.rows = []
        self.guarded = list(guarded)
        self.guards = guards
        self.quiet = list(quiet)
        self.shield = shield
        lead = [guards[0], *self.guarded, guards[1]] if guards else []
        lead += self.quiet + ([shield] if shield else [])
        self.order = lead + [net for net in order if net not in lead]

    def rank(self, net):
        """Tracks of nets in order come first, in that order, then the rest by name."""
        if net in self.order:
            return (self.order.index(net), net)
        return (len(self.order), net)

    def depths(self, nets):
        """Depth of each track of a channel below its first.

        Tracks next to a guarded one sit twice as far apart, for less coupling.
        """
        ordered = sorted(nets, key=self.rank)
        depth = {}
        for index, net in enumerate(ordered):
            if index == 0:
                depth[net] = 0.0
                continue
            above = ordered[index - 1]
            near = above in self.guarded or net in self.guarded
            depth[net] = depth[above] + (GUARD_TRACK_PITCH if near else TRACK_PITCH)
        return depth

    def on_right(self, net):
        if self.guards and net in self.guards:
            return net == self.guards[1]
        return net in self.right

    def spine_rank(self, net):
        """Spines go outwards from the guarded nets, then the guard, the quiet nets, the shield and the rest by name.

        The right side takes the guarded nets in reverse order, so that it mirrors the left.
        The quiet nets go outwards in their listed order on both sides, which lists each
        left net just before its mirror on the right.
        """
        if net in self.guarded:
            index = self.guarded.index(net)
            return (0, len(self.guarded) - index if self.on_right(net) else index, net)
        if self.guards and net in self.guards:
            return (1, 0, net)
        if net in self.quiet:
            return (2, self.quiet.index(net), net)
        return (4, 0, net)

    def row(self, devices):
        self.rows.append(devices)

    def draw(self):
        canvas = self.canvas

        # Size rows and centre them on x = 0
        sized = []
        for devices in self.rows:
            devices = separate_wells(devices)
            sizes = [device.size(canvas) for device in devices]
            width = sum(w for w, _ in sizes) + DEVICE_GAP * max(0, len(devices) - 1)
            height = max((h for _, h in sizes), default=0.0)
            sized.append((devices, sizes, width, height))
        half = max(width for _, _, width, _ in sized) / 2

        # Collect the nets of each channel, which set its height
        placed = sized
        channel_nets = [set() for _ in range(len(placed) + 1)]
        for index, (devices, sizes, width, height) in enumerate(placed):
            for device in devices:
                for net, up in device_nets(device):
                    channel_nets[index if up else index + 1].add(net)
        guarded_channels = [index for index, nets in enumerate(channel_nets) if nets & set(self.guarded)]
        for index in guarded_channels:
            channel_nets[index].update(self.guards)

        # Keep a shield track between the quiet tracks and those of the switching nets
        calm = set(self.quiet) | set(self.guarded) | set(self.guards or ())
        for nets in channel_nets:
            if self.shield and nets & set(self.quiet) and nets - calm - {self.shield}:
                nets.add(self.shield)
        heights = [2 * CHANNEL_MARGIN + max(self.depths(nets).values(), default=0.0) for nets in channel_nets]

        # Stack rows downwards below their channels
        y = 0.0
        row_origin = []
        for index, (devices, sizes, width, height) in enumerate(placed):
            y -= heights[index] + height
            row_origin.append(y)

        terminals = []
        wells = []
        for index, (devices, sizes, width, height) in enumerate(placed):
            x = -width / 2
            base = row_origin[index]
            for device, (w, h) in zip(devices, sizes):
                found = device.draw(canvas, x + 0.31, base + 0.31)
                for terminal in found:
                    channel = index if terminal.up else index + 1
                    terminals.append((channel, terminal))
                if device.well:
                    wells.append((device.well, x, base, x + w, base + h))
                x += w + DEVICE_GAP

        # Merge wells of one net that touch along a row
        merged = []
        for net, x1, y1, x2, y2 in sorted(wells, key=lambda item: (item[2], item[1])):
            if merged and merged[-1][0] == net and abs(merged[-1][2] - y1) < 1e-6 \
                    and x1 - merged[-1][3] < DEVICE_GAP + 0.01:
                merged[-1][3] = x2
            else:
                merged.append([net, x1, y1, x2, y2])
        for net, x1, y1, x2, y2 in merged:
            canvas.box("NWell", x1, y1, x2, y2)

        # Give each net a track in every channel that it uses
        tracks = {}
        channel_y = []
        for index, nets in enumerate(channel_nets):
            top = 0.0 if index == 0 else row_origin[index - 1]
            for net, depth in self.depths(nets).items():
                tracks[(index, net)] = top - CHANNEL_MARGIN - depth
            channel_y.append(top)

        # Spines for nets in several channels and for ports
        uses = {}
        for (channel, net) in tracks:
            uses.setdefault(net, []).append(channel)
        spined = sorted((net for net in uses if (len(uses[net]) > 1 and net not in self.local) or net in self.ports),
                        key=self.spine_rank)
        spine_x = {}
        shield_x = {}
        offsets = {False: [], True: []}
        for net in spined:
            side = self.on_right(net)
            column = offsets[side]

            # A side's shield spine stands between its last quiet spine and its switching ones
            if self.shield and self.spine_rank(net)[0] > 2 and side not in shield_x \
                    and any(self.on_right(other) == side for other in self.quiet if other in spined):
                column.append(column[-1] + SPINE_PITCH)
                shield_x[side] = column[-1] if side else -column[-1]
            pitch = GUARD_PITCH if self.spine_rank(net)[0] < 2 else SPINE_PITCH
            column.append(column[-1] + pitch if column else half + 1.0)
            spine_x[net] = column[-1] if side else -column[-1]

        # Local nets join their channels on a Metal4 spine beside their own devices
        local_x = self.local_spines(terminals, tracks, uses, spine_x)

        # Draw drops
        reach = {}
        for channel, terminal in terminals:
            track = tracks[(channel, terminal.net)]
            x = terminal.x
            if terminal.up:
                canvas.box("Metal4", x - WIRE / 2, terminal.y, x + WIRE / 2, track + 0.145)
                canvas.square("Via3", x, track, VIA)
            else:
                canvas.box("Metal2", x - WIRE / 2, track - 0.145, x + WIRE / 2, terminal.y)
                canvas.square("Via2", x, track, VIA)
            low, high = reach.get((channel, terminal.net), (x, x))
            reach[(channel, terminal.net)] = (min(low, x), max(high, x))

        # Run the guard tracks along the guarded ones
        for index in guarded_channels:
            ends = []
            for net in self.guarded:
                if (index, net) in tracks:
                    ends += list(reach.get((index, net), ()))
                    if net in spine_x:
                        ends.append(spine_x[net])
            for net in self.guards:
                low, high = reach.get((index, net), (min(ends), max(ends)))
                reach[(index, net)] = (min(low, *ends), max(high, *ends))

        # Run the shield net's tracks out to both shield spines
        shield_ys = {}
        for side, xs in shield_x.items():
            quiet = [net for net in self.quiet if net in spine_x and self.on_right(net) == side]
            ys = [tracks[(channel, net)] for net in quiet for channel in uses[net]]
            low, high = min(ys) - 0.4, max(ys) + 0.4    # 0.4 past the last track, as the spines
            shield_ys[side] = (low, high)
            joins = [channel for channel in uses.get(self.shield, []) if low <= tracks[(channel, self.shield)] <= high]
            if not joins:
                raise SystemExit(f"layout: no {self.shield} track meets the shield spine of the {'right' if side else 'left'} side")
            for channel in joins:
                low_x, high_x = reach.get((channel, self.shield), (xs, xs))
                reach[(channel, self.shield)] = (min(low_x, xs), max(high_x, xs))
                self.canvas.square("Via3", xs, tracks[(channel, self.shield)], VIA)

        # Draw tracks, out to the spine where there is one, and name each net once
        named = set()
        for (channel, net), y in sorted(tracks.items()):
            low, high = reach.get((channel, net), (None, None))
            if net in local_x:
                xs = local_x[net]
                low, high = min(low, xs), max(high, xs)
                canvas.square("Via3", xs, y, VIA)
            if net in spine_x:
                xs = spine_x[net]
                low = xs if low is None else min(low, xs)
                high = xs if high is None else max(high, xs)
                canvas.square("Via3", xs, y, VIA)
                if net in self.guarded:
                    canvas.square("Metal4", xs, y, PAD)
                    canvas.square("Via4", xs, y, VIA)
            if high - low < 0.4:
                low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
            canvas.box("Metal3", low - 0.15, y - WIRE / 2, high + 0.15, y + WIRE / 2)
            if net not in self.ports and net not in named:
                canvas.label("Metal3.text", net, (low + high) / 2, y)
                named.add(net)

        # Draw spines and port labels
        for net, xs in spine_x.items():
            ys = [tracks[(channel, net)] for channel in uses[net]]
            if self.guards and net in self.guards:
                ys += [tracks[(channel, other)] for other in self.guarded if other in spine_x
                       and self.on_right(other) == self.on_right(net) for channel in uses[other]]
            low, high = min(ys) - 0.4, max(ys) + 0.4    # 0.4 past the last track, over its via and pad
            layer = "Metal5" if net in self.guarded else "Metal4"
            canvas.box(layer, xs - WIRE / 2, low, xs + WIRE / 2, high)
            if net in self.ports:
                canvas.box(layer + ".pin", xs - WIRE / 2, low, xs + WIRE / 2, high)
                canvas.label(layer + ".pin", net, xs, (low + high) / 2)
        # Local spines
        for net, xs in local_x.items():
            ys = [tracks[(channel, net)] for channel in uses[net]]
            canvas.box("Metal4", xs - WIRE / 2, min(ys) - 0.2, xs + WIRE / 2, max(ys) + 0.2)  # 0.2 past the via, its 0.015 overlap and more

        # Shield spines, between the quiet spines and the switching ones
        for side, xs in shield_x.items():
            low, high = shield_ys[side]
            canvas.box("Metal4", xs - WIRE / 2, low, xs + WIRE / 2, high)

        # Shield the guarded spines from the tracks that cross under them
        for side in (False, True):
            self.plane(side, spine_x, tracks, uses)

        missing = [net for net in self.ports if net not in spine_x]
        if missing:
            raise SystemExit(f"layout: ports with no device: {' '.join(missing)}")


    def local_spines(self, terminals, tracks, uses, spine_x):
        """Place a Metal4 spine for each local net near its drops, clear of every Metal4 drop and pad.

        A side spine would take the net's tracks across half the block, and a
        bootstrapped gate loses its drive to every femtofarad of them.
        """
        # Metal4 that a spine must keep clear of: up drops with their pads, and pads at every terminal
        blocked = []
        for channel, terminal in terminals:
            track = tracks[(channel, terminal.net)]
            low, high = sorted((terminal.y, track))
            blocked.append((terminal.x, PAD / 2, low - PAD / 2, high + PAD / 2))
        clear = WIRE / 2 + 0.25    # 0.25 of space, above the 0.24 spacing of wide Metal4
        placed = {}
        for net in sorted(self.local):
            if net in spine_x or len(uses.get(net, [])) < 2:
                continue
            ys = [tracks[(channel, net)] for channel in uses[net]]
            low, high = min(ys) - 0.2, max(ys) + 0.2    # as drawn below
            drops = [terminal.x for _, terminal in terminals if terminal.net == net]
            centre = sum(drops) / len(drops)
            for step in range(4000):
                xs = snap(centre + (step // 2 + 1) * GRID * (1 if step % 2 else -1)) if step else snap(centre)
                free = all(abs(xs - x) >= half + clear or high < y1 or low > y2 for x, half, y1, y2 in blocked)
                if free:
                    break
            else:
                raise SystemExit(f"layout: no room for the local spine of {net}")
            placed[net] = xs
            blocked.append((xs, WIRE / 2, low, high))
        return placed

    def plane(self, side, spine_x, tracks, uses):
        """Metal4 plane of the side's guard net under its guarded Metal5 spines.

        Tracks of the other nets cross the guarded spines on Metal3. Without the
        plane, a phase driver's track couples a few hundredths of a femtofarad to
        a top plate at each crossing, on the side where its spine is, and its
        edges then put charge on one side of the summing node alone.
        """
        if not self.guards:
            return
        guard = self.guards[1] if side else self.guards[0]
        nets = [net for net in self.guarded if net in spine_x and self.on_right(net) == side]
        if not nets or guard not in spine_x:
            return
        inner = min(abs(spine_x[net]) for net in nets) - GUARD_PITCH / 2
        outer = abs(spine_x[guard])
        ys = [tracks[(channel, net)] for net in nets for channel in uses[net]]
        low, high = min(ys) - 0.4, max(ys) + 0.4    # as the spines
        x1, x2 = (inner, outer) if side else (-outer, -inner)
        plane = db.Region(db.Box(um(x1), um(low), um(x2), um(high)))
        hole = PAD + 2 * SHIELD_CLEAR
        for net in nets:
            for channel in uses[net]:
                y = tracks[(channel, net)]
                plane -= db.Region(db.Box(um(spine_x[net] - hole / 2), um(y - hole / 2),
                                          um(spine_x[net] + hole / 2), um(y + hole / 2)))
        self.canvas.region("Metal4", plane)


def separate_wells(devices):
    """Widen the gap between neighbours whose wells are on different nets."""
    spaced = []
    for device in devices:
        previous = spaced[-1] if spaced else None
        if previous is not None and previous.well and device.well and previous.well != device.well:
            spaced.append(Gap(WELL_GAP))
        spaced.append(device)
    return spaced


def device_nets(device):
    if isinstance(device, Mos):
        d, g, s = device.nets
        return [(g, True), (s, False), (d, False)]
    if isinstance(device, Tap):
        return [(device.net, False)]
    if isinstance(device, Resistor):
        return [(device.nets[0], False), (device.nets[1], True)]
    if isinstance(device, Capacitor):
        return [(device.nets[1], device.flip), (device.nets[0], not device.flip)]
    return []


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(canvas, path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    canvas.layout.write(path)
    print(f"layout: wrote {path}")


# Opamp

OPAMP_PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "ph1", "ph2", "vdd", "vss"]

# Keep the CMFB's sense and refresh nodes between vcm and vss tracks, because a coupling from one
# output or one refresh plate alone lets the differential output into the common-mode loop
OPAMP_GUARDED = ["cmfb", "r1c", "r2c"]

# Shared nets alternate sides in name order, so that mirrored pairs sit at equal or neighbouring places
OPAMP_RIGHT = ["inn", "outn", "x1n", "a1n", "s1n", "tailn", "kn", "zn", "r1n", "r2n", "rmb", "tc2",
               "cmfb", "cmx", "krep", "nrep", "ph1", "ph2", "r1c", "vbn2", "vbp", "vcm", "vss"]


def well_row(canvas, devices):
    # Find the highest PCell well, with devices 0.31 um above the row base
    tops = []
    for device in devices:
        params = device.params() if isinstance(device, Tap) else device.params
        cell = canvas.pcell(device.kind, params)
        tops.append(0.31 + max(box[3] for box in shapes_of(canvas.layout, cell, "NWell")))
    devices[0].height = max(tops)
    return devices


def nmos(w, l, ng, d, g, s, flip=False):
    return Mos("nmos", w, l, ng, d, g, s, flip=flip)


def pmos(w, l, ng, d, g, s, flip=False):
    return Mos("pmos", w, l, ng, d, g, s, "vdd", flip=flip)


def ntap():
    return WellTap("ntap1", "vdd")


def ptap():
    return Tap("ptap1", "vss")


def pswitch(d, g, s, flip=False):
    return pmos("1u", "0.2u", 1, d, g, s, flip)


def nswitch(d, g, s, flip=False):
    return nmos("1u", "0.2u", 1, d, g, s, flip)


def switch_row(make, tap, p1, p2, inverters):
    """Transmission-gate halves of both refresh sets, p-side left."""
    left = [make("r1p", p2, "outp"), make("r1p", p1, "vcm"), make("r2p", p1, "outp"), make("r2p", p2, "vcm")]
    centre = [make("r1c", p2, "cmfb"), make("r1c", p1, "cmref")]
    right = [make("r2n", p2, "vcm", True), make("r2n", p1, "outn", True),
             make("r1n", p1, "vcm", True), make("r1n", p2, "outn", True)]
    tail = [make("r2c", p2, "cmref"), make("r2c", p1, "cmfb")]
    return [tap()] + left + [tap()] + centre + inverters + tail + [tap()] + right + [tap()]


def opamp_block(canvas):
    block = Block(canvas, OPAMP_PORTS, right=OPAMP_RIGHT, guarded=OPAMP_GUARDED, guards=("vcm", "vss"))

    # Place the output devices and replicas
    block.row(well_row(canvas, [
        ntap(), pmos("26u", "0.25u", 13, "outp", "x1p", "vdd"), ntap(),
        pmos("2.3u", "0.25u", 1, "rma", "x1p", "vdd"), pmos("2.3u", "0.25u", 1, "cmref", "x1p", "rmb"), ntap(),
        pmos("0.5u", "0.25u", 1, "vbnc", "vbp", "vdd"), pmos("1u", "0.25u", 1, "vbp", "vbp", "vdd"),
        pmos("1u", "0.25u", 1, "vbn2", "vbp", "vdd"), ntap(),
        pmos("2.3u", "0.25u", 1, "cmref", "x1n", "rma", True), pmos("2.3u", "0.25u", 1, "rmb", "x1n", "vdd", True),
        ntap(), pmos("26u", "0.25u", 13, "outn", "x1n", "vdd", True), ntap(),
    ]))

    # Place the loads, cascodes and common-mode loads
    block.row(well_row(canvas, [
        ntap(), pmos("4u", "0.25u", 2, "a1p", "cmc", "vdd"), pmos("4u", "0.25u", 2, "x1p", "vbpc", "a1p"), ntap(),
        pmos("1u", "0.25u", 1, "ad", "cmc", "vdd"), pmos("1u", "0.25u", 1, "cmc", "vbpc", "ad"),
        pmos("1u", "0.25u", 1, "cmx", "vbpc", "dx", True), pmos("1u", "0.25u", 1, "dx", "cmx", "vdd", True),
        ntap(), pmos("4u", "0.25u", 2, "x1n", "vbpc", "a1n"), pmos("4u", "0.25u", 2, "a1n", "cmc", "vdd"), ntap(),
    ]))

    # Interleave the cascode units, with the common-mode amplifier
    cascode_p = [nmos("2u", "0.5u", 1, "x1p", "vbnc", "s1p", flip) for flip in (False, True)]
    cascode_n = [nmos("2u", "0.5u", 1, "x1n", "vbnc", "s1n", flip) for flip in (False, True)]
    block.row([
        ptap(), nmos("1.2u", "1u", 1, "tc1", "ibias", "vss"), nmos("2u", "1u", 1, "cmc", "vbp", "tc1"),
        nmos("2u", "1u", 1, "cmx", "x1p", "tc1"), ptap(),
        cascode_p[0], cascode_n[0], cascode_n[0], cascode_p[0], ptap(),
        cascode_n[1], cascode_p[1], cascode_p[1], cascode_n[1],
        ptap(), nmos("2u", "1u", 1, "cmx", "x1n", "tc2", True), nmos("2u", "1u", 1, "cmc", "vbp", "tc2", True),
        nmos("1.2u", "1u", 1, "tc2", "ibias", "vss", True), ptap(),
    ])

    # Interleave the input units between the tails
    input_p = [nmos("2u", "1u", 1, "s1p", "inp", "tailp", flip) for flip in (False, True)]
    input_n = [nmos("2u", "1u", 1, "s1n", "inn", "tailn", flip) for flip in (False, True)]
    block.row([
        ptap(), nmos("4.8u", "1u", 2, "tailp", "ibias", "vss"), ptap(),
        input_p[0], input_n[0], input_n[0], input_p[0], ptap(),
        input_n[1], input_p[1], input_p[1], input_n[1],
        ptap(), nmos("4.8u", "1u", 2, "tailn", "ibias", "vss"), ptap(),
    ])

    # Lay the nulling resistors
    block.row([Resistor("rppd", "1u", "50u", "x1p", "zp")])
    block.row([Resistor("rppd", "1u", "50u", "x1n", "zn", mirror=True)])

    # Place the Miller and sense capacitors
    block.row([
        Capacitor("10u", "10u", "zp", "outp"), Capacitor("4.5u", "4.5u", "cmfb", "outp"),
        Capacitor("4.5u", "4.5u", "cmfb", "outn"), Capacitor("10u", "10u", "zn", "outn"),
    ])

    # Place the sink cascodes and bias
    block.row([
        ptap(), nmos("26u", "0.5u", 13, "outp", "vbn2", "kp"), ptap(),
        nmos("4u", "1u", 2, "ibias", "ibias", "vss"), nmos("1.2u", "1u", 1, "vbpc", "ibias", "vss"),
        nmos("1.2u", "1u", 1, "nfol", "ibias", "vss"), nmos("1u", "1u", 1, "vdd", "vcm", "nfol"), ptap(),
        nmos("1u", "0.5u", 1, "vbnc", "vbnc", "nrep"), nmos("1u", "0.5u", 1, "vbn2", "vbn2", "nsk"),
        nmos("2u", "0.5u", 1, "cmref", "vbn2", "krep"),
        ptap(), nmos("26u", "0.5u", 13, "outn", "vbn2", "kn", True), ptap(),
    ])

    # Place the sinks on cmref
    block.row([
        ptap(), nmos("28u", "1u", 14, "kp", "cmref", "vss"), ptap(), nmos("4.7u", "1u", 2, "krep", "cmref", "vss"),
        ptap(), nmos("28u", "1u", 14, "kn", "cmref", "vss"), ptap(),
    ])

    # Place the sinks on cmfb
    block.row([
        ptap(), nmos("28u", "1u", 14, "kp", "cmfb", "vss"), ptap(),
        Mos("nmos", "0.15u", "1u", 1, "cmfb", "cmref", "cmref"),
        ptap(), nmos("28u", "1u", 14, "kn", "cmfb", "vss"), ptap(),
    ])

    # Lay the bias and degeneration resistors
    block.row([Resistor("rhigh", "0.5u", "36u", "nfol", "nrep"), Resistor("rhigh", "0.5u", "2.2u", "tailp", "tailn")])
    block.row([Resistor("rhigh", "0.5u", "27u", "vbpc", "vbp"), Resistor("rhigh", "0.5u", "21u", "vss", "nsk")])

    # Place the PMOS switches and phase inverters
    block.row(well_row(canvas, switch_row(
        pswitch, ntap, "ph1b", "ph2b",
        [pmos("1u", "0.13u", 1, "ph1b", "ph1", "vdd"), pmos("1u", "0.13u", 1, "ph2b", "ph2", "vdd", True)])))

    # Place the NMOS switches and phase inverters
    block.row(switch_row(
        nswitch, ptap, "ph1", "ph2",
        [nmos("0.5u", "0.13u", 1, "ph1b", "ph1", "vss"), nmos("0.5u", "0.13u", 1, "ph2b", "ph2", "vss", True)]))

    # Interleave the refresh capacitors of both sets
    block.row([
        Capacitor("4.5u", "4.5u", "r1c", "r1p"), Capacitor("4.5u", "4.5u", "r2c", "r2p"),
        Capacitor("4.5u", "4.5u", "r2c", "r2n"), Capacitor("4.5u", "4.5u", "r1c", "r1n"),
    ])

    block.draw()
    return block


# Stage core switches

# Transmission gate sizes, NMOS then PMOS, as w, l, ng
GATES = {
    "top": (("1.8u", "0.3u", 1), ("1.8u", "0.3u", 1)),
    "sum": (("3u", "0.3u", 2), ("1u", "0.3u", 1)),
    "out": (("10u", "0.25u", 4), ("20u", "0.25u", 8)),
    "ref": (("6u", "0.25u", 2), ("6u", "0.25u", 2)),
}

# Stage core spines on the right: the n side, set B controls, phase 1, vcm, vrefn and vss
N_SIDE = ["ta_n", "tb_n", "sa_n", "fa_n", "sb_n", "fb_n", "outn", "sumn", "vinn"]
BOOT_N = ["xboot_n_" + node for node in ("gate", "top", "bottom", "clamp", "mid", "knee", "slow")]
BOOT_P = ["xboot_p_" + node for node in ("gate", "top", "bottom", "clamp", "mid", "knee", "slow")]
CONTROLS_B = ["b_cso", "b_cso_buf", "b_cso_bar", "b_cfo", "b_cfo_buf", "b_cfo_bar", "b_clr", "b_clr_buf",
              "b_clr_bar", "b_rp", "b_rp_bar", "b_rc", "b_rc_bar", "b_rn", "b_rn_bar"]
SHARED = ["ph1", "ph1_bar", "ph1e", "ph1e_buf", "ph1e_bar", "vcm", "vrefn", "vss"]

# Keep b_clr_buf and b_rp_bar on the left and move a_cfo and a_cso right, so that both sides hold
# as many spines inside the top plates and the top-plate spines mirror.
SWITCH_RIGHT = set(N_SIDE + BOOT_N + CONTROLS_B + SHARED + ["a_cfo", "a_cso"]) - {"b_clr_buf", "b_rp_bar"}

# Keep the top plates and summing nodes between a vcm and a vss track in every channel, the n side
# mirroring the p side, because a femtofarad from a bottom plate or an output acts as feedback
# capacitance, and a difference between the sides turns the output's common-mode steps into offset
SCCORE_GUARDED = ["ta_p", "tb_p", "sump", "sumn", "tb_n", "ta_n"]
SCCORE_GUARDS = ("vcm", "vss")

# Bottom plates, outputs, inputs and references: quiet nets, each pair p then n, whose tracks and
# spines keep a vdd shield between them and the switching nets. A femtofarad from the edge of a
# top-plate switch's driver to one bottom plate only kicks one side of a set as it samples.
SCCORE_QUIET = ["sa_p", "sa_n", "fa_p", "fa_n", "sb_p", "sb_n", "fb_p", "fb_n", "outp", "outn",
                "vrefp", "vrefn", "vinp", "vinn"]
SCCORE_SHIELD = "vdd"

# Track order in every channel below the shield track, ahead of the other nets by name
SCCORE_ORDER = [
    "b_clr", "b_clr_bar", "b_clr_buf", "ph1", "ph1_bar", "ph1e", "ph1e_bar", "ph1e_buf",
    "ph2", "ph2_bar", "ph2e", "ph2e_bar", "ph2e_buf",
]


def switch_nmos(w, l, ng, d, g, s, mirror=False):
    return Mos("nmos", w, l, ng, d, g, s, flip=mirror and ng % 2 == 1)


def switch_pmos(w, l, ng, d, g, s, body="vdd", mirror=False):
    return Mos("pmos", w, l, ng, d, g, s, body, flip=mirror and ng % 2 == 1)


def taps():
    return [WellTap("ntap1", "vdd")], [Tap("ptap1", "vss")]


def tgate(kind, a, b, on, onb, mirror=False):
    n, p = GATES[kind]
    return [switch_pmos(*p, a, onb, b, mirror=mirror)], [switch_nmos(*n, a, on, b, mirror=mirror)]


def driver(name, wn1, wp1, wn2, wp2):
    on, onb = name + "_buf", name + "_bar"
    upper = [switch_pmos(wp1, "0.13u", 1, onb, name, "vdd"), switch_pmos(wp2, "0.13u", 1, on, onb, "vdd")]
    lower = [switch_nmos(wn1, "0.13u", 1, onb, name, "vss"), switch_nmos(wn2, "0.13u", 1, on, onb, "vss")]
    return upper, lower


def driver1(name, wn, wp):
    onb = name + "_bar"
    return [switch_pmos(wp, "0.13u", 1, onb, name, "vdd")], [switch_nmos(wn, "0.13u", 1, onb, name, "vss")]


def bootswitch(instance, vin, outs, outf, mirror=False):
    gate, top, bottom, clamp, mid, knee, slow = (
        f"{instance}_{node}" for node in ("gate", "top", "bottom", "clamp", "mid", "knee", "slow"))
    on, onb = "a_smp_buf", "a_smp_bar"

    # Keep XM3 and XM5 in a well of their own on top
    upper = [
        Capacitor("10u", "10u", top, bottom),
        WellTap("ntap1", top),
        switch_pmos("1u", "0.13u", 1, top, gate, "vdd", top, mirror),
        switch_pmos("2u", "0.13u", 1, gate, mid, top, top, mirror),
        WellTap("ntap1", "vdd"),
        switch_pmos("1u", "0.13u", 1, clamp, on, "vdd", mirror=mirror),
        switch_pmos("0.5u", "0.13u", 1, mid, on, "vdd", mirror=mirror),
    ]
    lower = [
        Tap("ptap1", "vss"),
        switch_nmos("2u", "0.13u", 1, vin, gate, outs, mirror),
        switch_nmos("2u", "0.13u", 1, vin, gate, outf, mirror),
        switch_nmos("1u", "0.13u", 1, bottom, gate, vin, mirror),
        switch_nmos("1u", "0.13u", 1, bottom, clamp, "vss", mirror),
        switch_nmos("0.3u", "0.13u", 1, clamp, on, slow, mirror),
        switch_nmos("0.3u", "1.5u", 1, slow, "vdd", "vss", mirror),
        Tap("ptap1", "vss"),
        switch_nmos("0.5u", "0.13u", 1, mid, on, bottom, mirror),
        switch_nmos("0.5u", "0.13u", 1, mid, gate, bottom, mirror),
        switch_nmos("1u", "0.13u", 1, knee, onb, bottom, mirror),
        switch_nmos("1u", "0.13u", 1, gate, "vdd", knee, mirror),
    ]
    return upper, lower


def bank_half(bank, side, mirror):
    sample, feedback, out = f"s{bank}_{side}", f"f{bank}_{side}", "out" + side
    plus, minus = ("vrefp", "vrefn") if side == "p" else ("vrefn", "vrefp")
    control = {name: (f"{bank}_{name}_buf", f"{bank}_{name}_bar") for name in ("cso", "cfo")}
    control.update({name: (f"{bank}_{name}", f"{bank}_{name}_bar") for name in ("rp", "rc", "rn")})
    gates = [
        taps(),
        tgate("out", sample, out, *control["cso"], mirror),
        tgate("out", feedback, out, *control["cfo"], mirror),
        taps(),
        tgate("ref", sample, plus, *control["rp"], mirror),
        tgate("ref", sample, "vcm", *control["rc"], mirror),
        tgate("ref", sample, minus, *control["rn"], mirror),
    ]

    # Clear set B's bottom plates here, away from the channels of the top plates
    if bank == "b":
        gates += [
            taps(),
            tgate("ref", sample, "vcm", "b_clr_buf", "b_clr_bar", mirror),
            tgate("ref", feedback, "vcm", "b_clr_buf", "b_clr_bar", mirror),
        ]
    return gates


def bank_centre(bank):
    drivers = [
        taps(),
        driver(bank + "_cso", "1u", "2u", "1u", "2u"),
        driver(bank + "_cfo", "1u", "2u", "1u", "2u"),
        driver1(bank + "_rp", "1u", "2u"),
        driver1(bank + "_rc", "1u", "2u"),
        driver1(bank + "_rn", "1u", "2u"),
    ]

    # Keep the clear's edges out of the channels of the top plates, because set A amplifies
    # while set B clears, and a few hundredths of a femtofarad from them shift its residue
    if bank == "b":
        drivers.append(driver("b_clr", "1u", "2u", "2u", "4u"))
    return drivers + [taps()]


def top_half(side, mirror):
    return [
        taps(),
        tgate("sum", "ta_" + side, "sum" + side, "ph2", "ph2_bar", mirror),
        tgate("sum", "tb_" + side, "sum" + side, "ph1", "ph1_bar", mirror),
        tgate("top", "ta_" + side, "vcm", "ph1e_buf", "ph1e_bar", mirror),
        tgate("top", "tb_" + side, "vcm", "ph2e_buf", "ph2e_bar", mirror),
    ]


def top_centre():
    return [
        taps(),
        driver("ph1e", "1u", "2u", "2u", "4u"),
        driver1("ph2", "0.5u", "1u"),
        driver1("ph1", "0.5u", "1u"),
        driver("ph2e", "1u", "2u", "2u", "4u"),
        taps(),
    ]


def pair(left, centre, right):
    """A PMOS row over an NMOS row, with the n half mirroring the p half."""
    rows = []
    for level in (0, 1):
        devices = [device for group in left + centre for device in group[level]]
        devices += [device for group in right for device in group[level]][::-1]
        rows.append(devices)

    # Make every tap full height, since a merged well takes the height of its first device.
    # Keep a tap at the end of a well 1 um in, or its nBuLay notches the one generated from the well.
    upper = rows[0]
    for index, device in enumerate(upper):
        if isinstance(device, WellTap):
            before = upper[index - 1].well if index > 0 else None
            after = upper[index + 1].well if index + 1 < len(upper) else None
            device.row = upper
            device.inset = (0.0 if before == device.well else 1.0, 0.0 if after == device.well else 1.0)
    return rows


def switch_rows():
    rows = []

    # Bootstrapped input switches and their driver
    rows += pair([bootswitch("xboot_p", "vinp", "sa_p", "fa_p")],
                 [taps(), driver("a_smp", "0.5u", "1u", "1u", "2u"), taps()],
                 [bootswitch("xboot_n", "vinn", "sa_n", "fa_n", mirror=True)])

    # Bottom-plate switches of set A, then set B drawn alike
    for bank in ("a", "b"):
        rows += pair(bank_half(bank, "p", False), bank_centre(bank), bank_half(bank, "n", True))

    # Top-plate switches of both sets, with the clear switches and phase drivers
    rows += pair(top_half("p", False), top_centre(), top_half("n", True))
    return rows, SWITCH_RIGHT


# Stage core capacitor array

UNIT = "6u"
BAR = 0.62
STAGGER = 1.5              # top and bottom drops of a column 3 um apart
ARRAY_GAP = 3.0            # between core columns, so a top plate couples little to its neighbour's bottom plate

# Core units, top row first, by their schematic instances
# Give each row the tops of one side only, p in the outer rows and n in the inner ones. Each top
# plate then has a track in two core channels instead of four, and no p-side track runs beside
# an n-side one across the array.
PATTERN = [
    ["XCA_SP1", "XCA_FP1", "XCB_SP1", "XCB_FP1"],
    ["XCB_SN1", "XCB_FN1", "XCA_FN1", "XCA_SN1"],
    ["XCA_SN2", "XCA_FN2", "XCB_FN2", "XCB_SN2"],
    ["XCB_FP2", "XCB_SP2", "XCA_FP2", "XCA_SP2"],
]

# Plates of each unit, top first
PLATES = {
    "XCA_SP1": ("ta_p", "sa_p"), "XCA_SP2": ("ta_p", "sa_p"),
    "XCA_FP1": ("ta_p", "fa_p"), "XCA_FP2": ("ta_p", "fa_p"),
    "XCA_SN1": ("ta_n", "sa_n"), "XCA_SN2": ("ta_n", "sa_n"),
    "XCA_FN1": ("ta_n", "fa_n"), "XCA_FN2": ("ta_n", "fa_n"),
    "XCB_SP1": ("tb_p", "sb_p"), "XCB_SP2": ("tb_p", "sb_p"),
    "XCB_FP1": ("tb_p", "fb_p"), "XCB_FP2": ("tb_p", "fb_p"),
    "XCB_SN1": ("tb_n", "sb_n"), "XCB_SN2": ("tb_n", "sb_n"),
    "XCB_FN1": ("tb_n", "fb_n"), "XCB_FN2": ("tb_n", "fb_n"),
}

# n-side tops on the right
ARRAY_RIGHT = {"ta_n", "tb_n"}


# Dummies beside the core take no track, because a vss track would run beside
# a top plate across the whole channel and load one set alone. They reach vss
# on a Metal5 bar down their column instead. The top and bottom rows still
# leave a short vss stub at the spine in the channel next to the core, because
# the engine counts both plates of every Capacitor.
class Dummy(Capacitor):
    """Unit with both plates on vss, joined to its channel above, below or neither."""

    def __init__(self, joins, column=None):
        super().__init__(UNIT, UNIT, "vss", "vss")
        self.joins = joins
        self.column = column

    def draw(self, canvas, x, y):
        bottom, top = super().draw(canvas, x, y)

        # Short the top plate to the bottom plate
        canvas.box("Metal5", bottom.x - BAR / 2, bottom.y, bottom.x + BAR / 2, top.y)

        # Bar up to the spur of the dummy above, which the engine has drawn already
        if self.column is not None:
            above = self.column.get(round(bottom.x, 3))
            if above is not None:
                canvas.box("Metal5", top.x - BAR / 2, top.y, top.x + BAR / 2, above)
            self.column[round(bottom.x, 3)] = bottom.y

        # Join the outer rows to their channel
        if self.joins is None:
            return []
        return [top] if self.joins == "up" else [bottom]


class SideDummy(Device):
    """Dummy that the engine routes nothing to, so vss stays out of the core channels."""

    def __init__(self, column):
        self.unit = Dummy(None, column)

    def draw(self, canvas, x, y):
        return self.unit.draw(canvas, x, y)

    def size(self, canvas):
        return self.unit.size(canvas)


def check_pattern():
    """Stop on a pattern that breaks the centroids or the channel balance."""
    size = len(PATTERN)
    units = [name for row in PATTERN for name in row]
    if sorted(units) != sorted(PLATES):
        raise ValueError("array: the pattern must hold every unit exactly once")
    for r, row in enumerate(PATTERN):
        for c, name in enumerate(row):
            # Mirror every unit through the centre, so each capacitor's centroid is the array's
            twin = PATTERN[size - 1 - r][size - 1 - c]
            if twin[:-1] != name[:-1] or twin == name:
                raise ValueError(f"array: {name} at row {r}, column {c} has no mirrored twin")

        # Match top-plate units of A and B in each channel
        tops = [PLATES[name][0] for name in row]
        for side in ("p", "n"):
            if tops.count(f"ta_{side}") != tops.count(f"tb_{side}"):
                raise ValueError(f"array: row {r} routes set A and set B {side}-side tops unequally")


def array_rows():
    check_pattern()
    width = len(PATTERN[0]) + 2
    column = {}

    # Ring the core with dummies, tied to vss in the outer channels only
    edges = (0, width - 1)
    rows = [spaced([Dummy("up", column if index in edges else None) for index in range(width)])]
    for names in PATTERN:
        core = [Capacitor(UNIT, UNIT, *PLATES[name], stagger=STAGGER, flip=True) for name in names]
        rows.append(spaced([SideDummy(column), *core, SideDummy(column)]))
    rows.append(spaced([Dummy("down", column if index in edges else None) for index in range(width)]))
    return rows, set(ARRAY_RIGHT)


def spaced(units):
    """A row of units with the core's columns set apart, the same in every row."""
    row = units[:2]
    for unit in units[2:-1]:
        row += [Gap(ARRAY_GAP), unit]
    return row + units[-1:]


# Stage core

SCCORE_PORTS = ["vinp", "vinn", "sump", "sumn", "outp", "outn", "vrefp", "vrefn", "vcm", "ph1", "ph2",
                "ph1e", "ph2e", "a_smp", "a_cso", "a_cfo", "a_rp", "a_rc", "a_rn", "b_cso", "b_cfo",
                "b_clr", "b_rp", "b_rc", "b_rn", "vdd", "vss"]


def sccore_block(canvas):
    switches, switch_right = switch_rows()
    array, array_right = array_rows()
    block = Block(canvas, SCCORE_PORTS, right=switch_right | array_right, order=SCCORE_ORDER,
                  guarded=SCCORE_GUARDED, guards=SCCORE_GUARDS, quiet=SCCORE_QUIET, shield=SCCORE_SHIELD,
                  local=BOOT_P + BOOT_N)
    for devices in switches + array:
        block.row(devices)
    block.draw()
    return block


def main(folder):
    canvas = Canvas(new_layout(), "opamp")
    opamp_block(canvas)
    write(canvas, os.path.join(folder, "opamp.gds"))

    canvas = Canvas(new_layout(), "sccore")
    sccore_block(canvas)
    write(canvas, os.path.join(folder, "sccore.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: stage.py OUTPUT_FOLDER")
    main(sys.argv[1])

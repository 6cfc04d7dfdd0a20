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
    "Metal3.pin": (30, 2), "Metal4.pin": (50, 2), "Metal3.text": (30, 25),
}

# Wiring rules, in um
GRID = 0.005
VIA = 0.19                 # Via1 to Via4
WIRE = 0.22                # drops and tracks, 0.015 over each via side
PAD = 0.38                 # landing pads, above the 0.144 um2 minimum area
TRACK_PITCH = 0.5          # tracks 0.28 apart, above the 0.21 spacing
SPINE_PITCH = 0.6
CHANNEL_MARGIN = 0.6       # first track to the nearest device
DEVICE_GAP = 0.6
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
        act_left = min(b[0] for b in active)
        act_right = max(b[2] for b in active)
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

        self.extent = (x + min(act_left, 0) - 0.31, y - 0.31, x + act_right + 0.31, y + bar + 0.30)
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


class Resistor(Device):
    """Poly resistor laid along the row, left end down and right end up."""

    def __init__(self, kind, w, l, left, right):
        self.kind = kind
        self.params = {"w": w, "l": l}
        self.nets = (left, right)

    def draw(self, canvas, x, y):
        cell = canvas.pcell(self.kind, self.params)
        box = cell.bbox()
        # Rotate by 270 degrees: the PCell's bottom pin goes left
        pins = sorted(shapes_of(canvas.layout, cell, "Metal1"), key=lambda b: b[1])
        offset_x = x - box.bottom / 1000
        offset_y = y + box.right / 1000
        canvas.place(cell, offset_x, offset_y, rotation=3)
        terminals = []
        for pin, net, up in ((pins[0], self.nets[0], False), (pins[-1], self.nets[1], True)):
            moved = db.DBox(*pin).transformed(db.DCplxTrans(1, 270, False, offset_x, offset_y))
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
    """

    STRAP = 1.64
    SPUR = 1.2

    def __init__(self, w, l, top, bottom):
        self.params = {"w": w, "l": l}
        self.nets = (top, bottom)

    def draw(self, canvas, x, y):
        cell = canvas.pcell("cmim", self.params)
        plate = shapes_of(canvas.layout, cell, "Metal5")[0]
        mim = shapes_of(canvas.layout, cell, "TopMetal1")[0]
        ox, oy = x - plate[0], y - plate[1] + self.SPUR
        canvas.place(cell, ox, oy)
        centre = ox + (mim[0] + mim[2]) / 2
        terminals = []

        # Drop the bottom plate from a spur below it
        bottom_y = y + 0.4
        canvas.box("Metal5", centre - 0.3, y + 0.1, centre + 0.3, oy + plate[1] + 0.01)
        down_stack(canvas, centre, bottom_y, "Metal5")
        terminals.append(Terminal(self.nets[1], centre, bottom_y, False))

        # Lift the top plate over the bottom plate's edge
        island_y = oy + plate[3] + 0.5 + 0.31
        canvas.box("TopMetal1", centre - self.STRAP / 2, oy + mim[3] - 0.5,
                   centre + self.STRAP / 2, island_y + 0.21 + 0.42)
        canvas.square("TopVia1", centre, island_y, 0.42)
        canvas.square("Metal5", centre, island_y, 0.62)
        canvas.square("Via4", centre, island_y, VIA)
        canvas.square("Metal4", centre, island_y, PAD)
        terminals.append(Terminal(self.nets[0], centre, island_y, True))
        return terminals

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
    """

    def __init__(self, canvas, ports, right=(), order=()):
        self.canvas = canvas
        self.ports = list(ports)
        self.right = set(right)
        self.order = list(order)
        self.rows = []

    def rank(self, net):
        """Tracks of nets in order come first, in that order, then the rest by name."""
        if net in self.order:
            return (self.order.index(net), net)
        return (len(self.order), net)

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
        heights = [2 * CHANNEL_MARGIN + TRACK_PITCH * max(0, len(nets) - 1) for nets in channel_nets]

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
            ordered = sorted(nets, key=self.rank)
            for k, net in enumerate(ordered):
                tracks[(index, net)] = top - CHANNEL_MARGIN - k * TRACK_PITCH
            channel_y.append(top)

        # Spines for nets in several channels and for ports
        uses = {}
        for (channel, net) in tracks:
            uses.setdefault(net, []).append(channel)
        spined = sorted(net for net in uses if len(uses[net]) > 1 or net in self.ports)
        spine_x = {}
        left_count = right_count = 0
        for net in spined:
            if net in self.right:
                spine_x[net] = half + 1.0 + right_count * SPINE_PITCH
                right_count += 1
            else:
                spine_x[net] = -half - 1.0 - left_count * SPINE_PITCH
                left_count += 1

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

        # Draw tracks, out to the spine where there is one, and name each net once
        named = set()
        for (channel, net), y in sorted(tracks.items()):
            low, high = reach.get((channel, net), (None, None))
            if net in spine_x:
                xs = spine_x[net]
                low = xs if low is None else min(low, xs)
                high = xs if high is None else max(high, xs)
                canvas.square("Via3", xs, y, VIA)
            if high - low < 0.4:
                low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
            canvas.box("Metal3", low - 0.15, y - WIRE / 2, high + 0.15, y + WIRE / 2)
            if net not in self.ports and net not in named:
                canvas.label("Metal3.text", net, (low + high) / 2, y)
                named.add(net)

        # Draw spines and port labels
        for net, xs in spine_x.items():
            ys = [tracks[(channel, net)] for channel in uses[net]]
            low, high = min(ys) - 0.4, max(ys) + 0.4
            canvas.box("Metal4", xs - WIRE / 2, low, xs + WIRE / 2, high)
            if net in self.ports:
                canvas.box("Metal4.pin", xs - WIRE / 2, low, xs + WIRE / 2, high)
                canvas.label("Metal4.pin", net, xs, (low + high) / 2)
        missing = [net for net in self.ports if net not in spine_x]
        if missing:
            raise SystemExit(f"layout: ports with no device: {' '.join(missing)}")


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
        nets = [(g, True), (s, False)]
        if int(device.params["ng"]) >= 1:
            nets.append((d, False))
        return nets
    if isinstance(device, Tap):
        return [(device.net, False)]
    if isinstance(device, Resistor):
        return [(device.nets[0], False), (device.nets[1], True)]
    if isinstance(device, Capacitor):
        return [(device.nets[1], False), (device.nets[0], True)]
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


SCCORE_PORTS = ["vinp", "vinn", "sump", "sumn", "outp", "outn", "vrefp", "vrefn", "vcm", "ph1", "ph2",
                "ph1e", "ph2e", "a_smp", "a_cso", "a_cfo", "a_rp", "a_rc", "a_rn", "b_cso", "b_cfo",
                "b_clr", "b_rp", "b_rc", "b_rn", "vdd", "vss"]


def sccore_block(canvas):
    from sccore_array import array_rows
    from sccore_switches import ORDER, switch_rows

    switches, switch_right = switch_rows()
    array, array_right = array_rows()
    block = Block(canvas, SCCORE_PORTS, right=switch_right | array_right, order=ORDER)
    for devices in switches + array:
        block.row(devices)
    block.draw()
    return block


def main(folder):
    from opamp_part import opamp_block

    canvas = Canvas(new_layout(), "opamp")
    opamp_block(canvas)
    write(canvas, os.path.join(folder, "opamp.gds"))

    canvas = Canvas(new_layout(), "sccore")
    sccore_block(canvas)
    write(canvas, os.path.join(folder, "sccore.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: stage.py OUTPUT_FOLDER")
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import stage
    stage.main(sys.argv[1])

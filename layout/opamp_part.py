# Opamp layout

import klayout.db as db

from stage import Mos, Tap, Resistor, Capacitor, Gap, Block
from stage import PAD, VIA, Terminal, shapes_of, up_stack

PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "ph1", "ph2", "vdd", "vss"]
# Shared nets alternate sides in name order, because the engine orders each
# side's spines by name. Mirrored pairs then sit at equal or neighbouring places.
RIGHT = ["inn", "outn", "x1n", "a1n", "s1n", "tailn", "kn", "zn", "r1n", "r2n", "rmb", "tc2",
         "cmfb", "cmx", "krep", "nrep", "ph1", "ph2", "r1c", "vbn2", "vbp", "vcm", "vss"]


class MirroredResistor(Resistor):
    """Poly resistor turned the other way, left end up and right end down."""

    def draw(self, canvas, x, y):
        cell = canvas.pcell(self.kind, self.params)
        box = cell.bbox()
        pins = sorted(shapes_of(canvas.layout, cell, "Metal1"), key=lambda b: b[1])
        offset_x = x + box.top / 1000
        offset_y = y - box.left / 1000
        canvas.place(cell, offset_x, offset_y, rotation=1)
        terminals = []
        for pin, net, up in ((pins[0], self.nets[0], False), (pins[-1], self.nets[1], True)):
            moved = db.DBox(*pin).transformed(db.DCplxTrans(1, 90, False, offset_x, offset_y))
            cx, cy = moved.center().x, moved.center().y
            canvas.square("Via1", cx, cy, VIA)
            canvas.square("Metal2", cx, cy, PAD)
            if up:
                up_stack(canvas, cx, cy, "Metal2")
            terminals.append(Terminal(net, cx, cy, up))
        return terminals


class WellTap(Tap):
    """Tap whose well reaches the top of the row's highest PCell well.

    The engine merges the wells of a row at the height of the first one, which
    leaves notches between taller neighbours, so the first tap of a PMOS row is
    stretched. The well stays under 3 um high, where the deck would generate a
    buried layer narrower than its 1 um minimum.
    """

    height = 0.0

    def size(self, canvas):
        width, height = Tap.size(self, canvas)
        return width, max(height, self.height)


class NarrowMos(Mos):
    """MOS whose source and drain strips are too short for the Metal1 area rule.

    Each strip is lengthened downwards to 0.45 um, away from the gate bar.
    """

    def draw(self, canvas, x, y):
        terminals = Mos.draw(self, canvas, x, y)
        for terminal in terminals:
            if not terminal.up:
                canvas.box("Metal1", terminal.x - 0.105, terminal.y - 0.45, terminal.x + 0.105, terminal.y)
        return terminals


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
    block = Block(canvas, PORTS, right=RIGHT)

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
    block.row([MirroredResistor("rppd", "1u", "50u", "x1n", "zn")])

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
        NarrowMos("nmos", "0.15u", "1u", 1, "cmfb", "cmref", "cmref"),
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

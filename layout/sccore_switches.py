# Stage core switches

from stage import Capacitor, Mos, Tap

# Transmission gate sizes, NMOS then PMOS, as w, l, ng
GATES = {
    "top": (("1.8u", "0.3u", 1), ("1.8u", "0.3u", 1)),
    "sum": (("3u", "0.3u", 2), ("1u", "0.3u", 1)),
    "out": (("10u", "0.25u", 4), ("20u", "0.25u", 8)),
    "ref": (("6u", "0.25u", 2), ("6u", "0.25u", 2)),
}

# Spines on the right: the n side, set B controls, phase 1, vcm, vrefn and vss
N_SIDE = ["ta_n", "tb_n", "sa_n", "fa_n", "sb_n", "fb_n", "outn", "sumn", "vinn"]
BOOT_N = ["xboot_n_" + node for node in ("gate", "top", "bottom", "clamp", "mid", "knee", "slow")]
CONTROLS_B = ["b_cso", "b_cso_buf", "b_cso_bar", "b_cfo", "b_cfo_buf", "b_cfo_bar", "b_clr", "b_clr_buf",
              "b_clr_bar", "b_rp", "b_rp_bar", "b_rc", "b_rc_bar", "b_rn", "b_rn_bar"]
SHARED = ["ph1", "ph1_bar", "ph1e", "ph1e_buf", "ph1e_bar", "vcm", "vrefn", "vss"]

# Keep b_clr_buf and b_rp_bar on the left, because their tracks sort next to fb_n and would run beside it.
# Move a_cfo and a_cso right instead, so the top plates keep mirrored spines.
RIGHT = set(N_SIDE + BOOT_N + CONTROLS_B + SHARED + ["a_cfo", "a_cso"]) - {"b_clr_buf", "b_rp_bar"}

# Track order in every channel, ahead of the other nets by name
ORDER = []


class Transistor(Mos):
    """Mos whose short contact strips still meet the Metal1 area minimum."""

    def draw(self, canvas, x, y):
        terminals = super().draw(canvas, x, y)

        # Lengthen each strip downwards. The engine leaves a 0.3u device 0.063 um2 of Metal1 a strip.
        for terminal in terminals:
            if not terminal.up:
                canvas.box("Metal1", terminal.x - 0.105, terminal.y - 0.45, terminal.x + 0.105, terminal.y)
        return terminals


class WellTap(Tap):
    """Well tap as tall as the tallest well in its row, set in from the ends of its well."""

    row = ()
    inset = (0.0, 0.0)

    def draw(self, canvas, x, y):
        return super().draw(canvas, x + self.inset[0], y)

    def size(self, canvas):
        width, height = super().size(canvas)
        wells = [device.size(canvas)[1] for device in self.row if device.well and not isinstance(device, Tap)]
        return width + sum(self.inset), max([height] + wells)


def nmos(w, l, ng, d, g, s, mirror=False):
    return Transistor("nmos", w, l, ng, d, g, s, flip=mirror and ng % 2 == 1)


def pmos(w, l, ng, d, g, s, body="vdd", mirror=False):
    return Transistor("pmos", w, l, ng, d, g, s, body, flip=mirror and ng % 2 == 1)


def taps():
    return [WellTap("ntap1", "vdd")], [Tap("ptap1", "vss")]


def tgate(kind, a, b, on, onb, mirror=False):
    n, p = GATES[kind]
    return [pmos(*p, a, onb, b, mirror=mirror)], [nmos(*n, a, on, b, mirror=mirror)]


def driver(name, wn1, wp1, wn2, wp2):
    on, onb = name + "_buf", name + "_bar"
    upper = [pmos(wp1, "0.13u", 1, onb, name, "vdd"), pmos(wp2, "0.13u", 1, on, onb, "vdd")]
    lower = [nmos(wn1, "0.13u", 1, onb, name, "vss"), nmos(wn2, "0.13u", 1, on, onb, "vss")]
    return upper, lower


def driver1(name, wn, wp):
    onb = name + "_bar"
    return [pmos(wp, "0.13u", 1, onb, name, "vdd")], [nmos(wn, "0.13u", 1, onb, name, "vss")]


def bootswitch(instance, vin, outs, outf, mirror=False):
    gate, top, bottom, clamp, mid, knee, slow = (
        f"{instance}_{node}" for node in ("gate", "top", "bottom", "clamp", "mid", "knee", "slow"))
    on, onb = "a_smp_buf", "a_smp_bar"

    # Keep XM3 and XM5 in a well of their own on top
    upper = [
        Capacitor("10u", "10u", top, bottom),
        WellTap("ntap1", top),
        pmos("1u", "0.13u", 1, top, gate, "vdd", top, mirror),
        pmos("2u", "0.13u", 1, gate, mid, top, top, mirror),
        WellTap("ntap1", "vdd"),
        pmos("1u", "0.13u", 1, clamp, on, "vdd", mirror=mirror),
        pmos("0.5u", "0.13u", 1, mid, on, "vdd", mirror=mirror),
    ]
    lower = [
        Tap("ptap1", "vss"),
        nmos("2u", "0.13u", 1, vin, gate, outs, mirror),
        nmos("2u", "0.13u", 1, vin, gate, outf, mirror),
        nmos("1u", "0.13u", 1, bottom, gate, vin, mirror),
        nmos("1u", "0.13u", 1, bottom, clamp, "vss", mirror),
        nmos("0.3u", "0.13u", 1, clamp, on, slow, mirror),
        nmos("0.3u", "1.5u", 1, slow, "vdd", "vss", mirror),
        Tap("ptap1", "vss"),
        nmos("0.5u", "0.13u", 1, mid, on, bottom, mirror),
        nmos("0.5u", "0.13u", 1, mid, gate, bottom, mirror),
        nmos("1u", "0.13u", 1, knee, onb, bottom, mirror),
        nmos("1u", "0.13u", 1, gate, "vdd", knee, mirror),
    ]
    return upper, lower


def bank_half(bank, side, mirror):
    sample, feedback, out = f"s{bank}_{side}", f"f{bank}_{side}", "out" + side
    plus, minus = ("vrefp", "vrefn") if side == "p" else ("vrefn", "vrefp")
    control = {name: (f"{bank}_{name}_buf", f"{bank}_{name}_bar") for name in ("cso", "cfo")}
    control.update({name: (f"{bank}_{name}", f"{bank}_{name}_bar") for name in ("rp", "rc", "rn")})
    return [
        taps(),
        tgate("out", sample, out, *control["cso"], mirror),
        tgate("out", feedback, out, *control["cfo"], mirror),
        taps(),
        tgate("ref", sample, plus, *control["rp"], mirror),
        tgate("ref", sample, "vcm", *control["rc"], mirror),
        tgate("ref", sample, minus, *control["rn"], mirror),
    ]


def bank_centre(bank):
    return [
        taps(),
        driver(bank + "_cso", "1u", "2u", "1u", "2u"),
        driver(bank + "_cfo", "1u", "2u", "1u", "2u"),
        driver1(bank + "_rp", "1u", "2u"),
        driver1(bank + "_rc", "1u", "2u"),
        driver1(bank + "_rn", "1u", "2u"),
        taps(),
    ]


def top_half(side, mirror):
    return [
        taps(),
        tgate("sum", "ta_" + side, "sum" + side, "ph2", "ph2_bar", mirror),
        tgate("sum", "tb_" + side, "sum" + side, "ph1", "ph1_bar", mirror),
        tgate("top", "ta_" + side, "vcm", "ph1e_buf", "ph1e_bar", mirror),
        tgate("top", "tb_" + side, "vcm", "ph2e_buf", "ph2e_bar", mirror),
        taps(),
        tgate("ref", "sb_" + side, "vcm", "b_clr_buf", "b_clr_bar", mirror),
        tgate("ref", "fb_" + side, "vcm", "b_clr_buf", "b_clr_bar", mirror),
    ]


def top_centre():
    return [
        taps(),
        driver("ph1e", "1u", "2u", "2u", "4u"),
        driver1("ph2", "0.5u", "1u"),
        driver("b_clr", "1u", "2u", "2u", "4u"),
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
    return rows, RIGHT

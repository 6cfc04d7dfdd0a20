"""Top-plate wiring capacitance of sets A and B."""

import argparse
import re
import sys

SETS = {"a": ("ta_p", "ta_n"), "b": ("tb_p", "tb_n")}
PLATES = [net for nets in SETS.values() for net in nets]
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
FF = 1e-15


class NetlistError(Exception):
    pass


def value_of(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(lines):
    """Join continuation lines onto the line they extend, keeping the first line number."""
    joined = []
    for number, line in enumerate(lines, 1):
        text = re.split(r"[$;]", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with no line before it")
            joined[-1][1] += " " + text[1:].strip()
        else:
            joined.append([number, text])
    return joined


def read(path):
    """Wiring capacitors as (net, net, farads), and every net named in the netlist."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error

    wires = []
    nets = set()
    for number, text in statements(lines):
        fields = text.split()
        head = fields[0].lower()

        # Collect ports and device nodes, skip other dot commands
        if head.startswith("."):
            if head == ".subckt":
                nets.update(fields[2:])
            continue
        if not head[0].isalpha():
            raise NetlistError(f"line {number}: cannot parse '{text}'")
        nets.update(field for field in fields[1:] if "=" not in field)
        if not head.startswith("cw"):
            continue

        # Read a wiring capacitor
        if len(fields) != 4:
            raise NetlistError(f"line {number}: expected 'Cw<n> net net value', found '{text}'")
        try:
            farads = value_of(fields[3])
        except ValueError:
            raise NetlistError(f"line {number}: cannot read the value '{fields[3]}'") from None
        wires.append((fields[1], fields[2], farads))
    return wires, nets


def top_plates(wires):
    """Capacitance in fF on each set's top plates, with the one between its own two plates taken once."""
    totals = {}
    for name, own in SETS.items():
        total = 0.0
        for first, second, farads in wires:
            if first != second and (first in own or second in own):
                total += farads
        totals[name] = total / FF
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist with Cw wiring capacitors")
    args = parser.parse_args(argv)
    try:
        print(f"plates: reading {args.netlist}", flush=True)
        wires, nets = read(args.netlist)
        missing = [net for net in PLATES if net not in nets]
        if missing:
            raise NetlistError(f"{args.netlist} has no net {', '.join(missing)}")
    except NetlistError as error:
        print(f"plates: error: {error}", file=sys.stderr)
        return 1

    print(f"plates: {len(wires)} wiring capacitors", flush=True)
    totals = top_plates(wires)
    print(f"top_a_ff = {totals['a']:.4f}")
    print(f"top_b_ff = {totals['b']:.4f}")
    print(f"top_diff_ff = {abs(totals['a'] - totals['b']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

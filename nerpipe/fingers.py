"""Join the fingers of extracted transistors into multi-finger devices.

Magic extracts every finger of a drawn transistor as a device of its own, which
more than doubles the model evaluations of a transient run. Fingers in parallel
(same gate, bulk, model and length, drain and source in either order) become one
device with the summed width, junction areas and perimeters and ng set to their
count, which is how the schematic enters them. Every other line is kept.
"""

import argparse
import pathlib
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DRAIN = {"ad": "drain", "pd": "drain", "as": "source", "ps": "source"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class FingerError(ValueError):
    """A netlist line that cannot be read."""


def value(text, where):
    found = NUMBER.match(text)
    if not found:
        raise FingerError(f"{where}: cannot read the value '{text}'")
    return float(found.group(1)) * SCALE[found.group(2)]


def device(line, where):
    """Name, nets, model and parameters of one transistor line."""
    words = line.split()
    if len(words) < 6:
        raise FingerError(f"{where}: a transistor line needs four nets and a model")
    name, nets, model = words[0], words[1:5], words[5]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise FingerError(f"{where}: cannot read the parameter '{word}'")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise FingerError(f"{where}: the transistor {name} has no {key}")
    if "ng" in params and params["ng"] != "1":
        raise FingerError(f"{where}: the transistor {name} already has ng={params['ng']}")
    return name, nets, model, params


def merge(lines, source="netlist"):
    """The netlist with parallel fingers joined, and how many devices went."""
    kept = []
    groups = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS:
            kept.append(line)
            continue
        name, (drain, gate, source_net, bulk), model, params = device(line, f"{source}:{number}")
        key = (frozenset((drain, source_net)), gate, bulk, model, value(params["l"], f"{source}:{number}"))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source_net, bulk), "model": model,
                           "params": params, "w": 0.0, "junctions": {}, "count": 0}
            kept.append(key)
        group = groups[key]
        group["w"] += value(params["w"], f"{source}:{number}")

        # Sum each junction on its own net, since a finger may face either way
        ends = {"drain": drain, "source": source_net}
        for item, end in DRAIN.items():
            if item in params:
                slot = (item[0], ends[end])
                group["junctions"][slot] = group["junctions"].get(slot, 0.0) + value(
                    params[item], f"{source}:{number}")
        group["count"] += 1

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        drain, _, source_net, _ = group["nets"]
        params["w"] = f"{group['w']:.6g}"
        for key, end in DRAIN.items():
            if key in params:
                net = drain if end == "drain" else source_net
                params[key] = f"{group['junctions'].get((key[0], net), 0.0):.6g}"
        params["ng"] = str(group["count"])
        text = " ".join(f"{key}={params[key]}" for key in params)
        out.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}")
    devices = sum(group["count"] for group in groups.values())
    return out, devices - len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("output", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        lines = pathlib.Path(args.netlist).read_text().splitlines()
    except OSError as error:
        print(f"fingers: cannot read {args.netlist}: {error}", file=sys.stderr)
        return 1
    if any(line.startswith("+") for line in lines):
        print(f"fingers: {args.netlist} has continuation lines, which this reader does not join",
              file=sys.stderr)
        return 1
    try:
        out, joined = merge(lines, args.netlist)
    except FingerError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if joined == 0 and not any(line.split() and line.split()[0][0] in "Xx" for line in lines):
        print(f"fingers: {args.netlist} holds no device", file=sys.stderr)
        return 1
    pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.output).write_text("\n".join(out) + "\n")
    print(f"fingers: {args.netlist}: joined {joined} fingers into their devices, wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

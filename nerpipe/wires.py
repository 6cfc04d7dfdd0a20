"""Write the simulated copy of a cell netlist, with its estimated wire loads.

LVS matches a drawn cell against its schematic and refuses ideal capacitors, so
the schematic of a drawn cell keeps its estimated wire loads in comment lines
that begin with '*wire '. The benches of the whole converter simulate the copy
written here, in which each such line is an element again. Every other line is
kept as it is, includes too, so the copies of all cells go into one folder.
"""

import argparse
import pathlib
import sys

MARK = "*wire "


class WireError(ValueError):
    """A wire line that cannot be read."""


def uncomment(text, where):
    """The netlist text with each wire line made an element."""
    lines = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith(MARK):
            element = line[len(MARK):]
            words = element.split()
            if len(words) < 4 or not words[0][:1].upper() == "C":
                raise WireError(f"{where}:{number}: a wire line must hold a capacitor with two nets and a value")
            line = element
        elif line.lower().startswith("*wire"):
            raise WireError(f"{where}:{number}: write '{MARK.strip()}' and one space before the element")
        lines.append(line)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", help="cell netlist")
    parser.add_argument("target", help="simulated copy to write")
    args = parser.parse_args(argv)
    try:
        text = pathlib.Path(args.source).read_text()
        copy = uncomment(text, args.source)
    except (OSError, WireError) as error:
        print(f"wires: error: {error}", file=sys.stderr)
        return 1
    target = pathlib.Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(copy)
    count = sum(1 for line in text.split("\n") if line.startswith(MARK))
    print(f"wires: {args.source}: {count} wire loads, wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Logic bench and reset test of the sequencer and correction."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "nerpipe_logic.sv"
BENCH = ROOT / "benches" / "logic" / "logic_bench.cpp"
RESET = ROOT / "benches" / "logic" / "reset_test.sv"

CODES = 6 * 4096      # six offset cases of 4096 inputs
OUTPUT_BITS = 13      # sample hold last clear valid code[7:0]
BUILD_SECONDS = 600
RUN_SECONDS = 300


class LogicError(RuntimeError):
    """A build or simulation that failed, or output that cannot be read."""


def figure(text, name):
    """The one count printed as 'name = N'."""
    found = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise LogicError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise LogicError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def bench_figures(text):
    codes = figure(text, "codes")
    if codes != CODES:
        raise LogicError(f"the bench judged {codes} codes, expected {CODES}")
    return {"failures": figure(text, "failures")}


def reset_figures(text):
    count = figure(text, "unknown_after_reset")
    if count > OUTPUT_BITS:
        raise LogicError(f"{count} unknown output bits, but the logic has {OUTPUT_BITS}")
    return {"unknown_after_reset": count}


def run(command, seconds, show=True):
    """Run a tool and return its output; any failure to run or finish is an error."""
    print(f"logic: {' '.join(str(part) for part in command)}", flush=True)
    # Keep a calling make's job server and flags away from Verilator's own make
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=seconds, env=environment)
    except FileNotFoundError as error:
        raise LogicError(f"{command[0]} is missing: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {seconds} s") from error
    if show or result.returncode:
        for line in result.stdout.splitlines():
            if not re.match(r"^\w+ = ", line):
                print(line, flush=True)
    if result.returncode:
        print(result.stderr[-4000:], file=sys.stderr)
        raise LogicError(f"{command[0]} stopped with status {result.returncode}")
    return result.stdout


def logic_bench(work, rtl=RTL):
    """Build the Verilator bench from scratch and count its failures."""
    folder = pathlib.Path(work) / "verilator"
    shutil.rmtree(folder, ignore_errors=True)
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "--threads", "1", "--Mdir", folder,
         "--top-module", "nerpipe_logic", "-o", "logic_bench", rtl, BENCH], BUILD_SECONDS, show=False)
    return bench_figures(run([folder / "logic_bench"], RUN_SECONDS))


def reset_test(work, rtl=RTL):
    """Build the Icarus reset test and count the output bits left unknown."""
    compiled = pathlib.Path(work) / "reset_test.vvp"
    compiled.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", compiled, "-s", "nerpipe_reset", RESET, rtl], BUILD_SECONDS)
    return reset_figures(run(["vvp", "-n", compiled], RUN_SECONDS))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="folder for the builds")
    parser.add_argument("--rtl", default=RTL, help="logic source, the product's by default")
    args = parser.parse_args(argv)
    try:
        pathlib.Path(args.work).mkdir(parents=True, exist_ok=True)
        rtl = pathlib.Path(args.rtl).resolve()
        if not rtl.is_file():
            raise LogicError(f"no logic source at {rtl}")
        print("logic: Verilator bench, ideal stage, 4096 inputs in each offset case", flush=True)
        result = logic_bench(args.work, rtl)
        print("logic: Icarus reset test", flush=True)
        result.update(reset_test(args.work, rtl))
    except LogicError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

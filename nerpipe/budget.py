"""Simulation budget of a signoff run, counted in Newton iterations.

Counts repeat exactly from run to run, so they gate. The wall time of make check
does not repeat, so it is printed against its limit and gates nothing.
"""

import argparse
import dataclasses
import pathlib
import re
import sys

TOTAL_LIMIT = 2_400_000
MODEL_LIMIT = 60_000
RUN_LIMIT = 250_000
HALF_PHASE_LIMIT = 1_100
SAMPLE_LIMIT = 12_000
WALL_LIMIT_S = 40 * 60
CONVERTER_RUN = "converter/tt"
SAMPLE_RUNS = "matching/"
MODEL_RUNS = "model/"

COUNT = re.compile(r"^(Total iterations|Transient timepoints|Accepted timepoints) = (\S+)\s*$")
HALF_PHASES = re.compile(r"^half_phases = (\S+)\s*$")


class BudgetError(ValueError):
    """A run log that cannot be counted."""


@dataclasses.dataclass
class Run:
    name: str
    iterations: int
    points: int | None
    half_phases: float | None = None


def _number(text, path, kind):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{path}: cannot read the {kind} '{text}'") from None
    if value < 0 or value != value:
        raise BudgetError(f"{path}: the {kind} is {text}")
    return value


def resets(deck):
    """How many times the deck's control section resets the counts."""
    try:
        lines = pathlib.Path(deck).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {deck}: {error}") from None
    return sum(1 for line in lines if line.strip().lower() == "reset")


def read_log(path, name, blocks=1):
    """The counts of one run log, summed over the blocks that reset divides.

    rusage counts from the last reset, so a deck prints it once before each
    reset and once at its end, and the run's count is the sum of those prints.
    """
    try:
        lines = pathlib.Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    totals = {"Total iterations": [], "Accepted timepoints": []}
    half_phases = None
    for line in lines:
        found = COUNT.match(line.strip())
        if found:
            value = _number(found.group(2), path, found.group(1).lower())
            totals.setdefault(found.group(1), []).append(value)
        found = HALF_PHASES.match(line.strip())
        if found:
            half_phases = _number(found.group(1), path, "half-phase count")
    iterations = totals["Total iterations"]
    if not iterations:
        raise BudgetError(f"{path}: no 'Total iterations' line, so the run cannot be counted")
    if len(iterations) != blocks:
        raise BudgetError(
            f"{path}: {len(iterations)} 'Total iterations' lines for {blocks} blocks between resets, "
            "so the run cannot be counted")
    points = totals["Accepted timepoints"]
    if points and len(points) != blocks:
        raise BudgetError(f"{path}: {len(points)} 'Accepted timepoints' lines for {blocks} blocks")
    return Run(name, int(sum(iterations)), int(sum(points)) if points else None, half_phases)


def run_name(folder, log):
    """A run's name from its path: converter/tt, or faults/NAME/stability/tt under a fault."""
    parts = log.parent.relative_to(folder).parts
    return "/".join(part for part in parts if part not in ("spec", "run"))


def runs(folder, prefix="", required=True):
    """Every ngspice run below a signoff output folder, by its path from there."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"no signoff output folder {folder}")
    # Count only folders with a deck, because a fault's own folder holds signoff's log.
    logs = sorted(log for log in folder.rglob("run.log") if (log.parent / "run.sp").is_file())
    if not logs and required:
        raise BudgetError(f"no ngspice run.log below {folder}")
    return [read_log(log, prefix + run_name(folder, log), resets(log.parent / "run.sp") + 1) for log in logs]


def pending_keys(path):
    keys = set()
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def judge(found):
    """Each limit as (key, text, met)."""
    total = sum(run.iterations for run in found)
    worst = max(found, key=lambda run: run.iterations)
    verdicts = [
        ("budget-total", f"whole run {total} iterations, limit {TOTAL_LIMIT}", total <= TOTAL_LIMIT),
        ("budget-run", f"largest run {worst.name} {worst.iterations} iterations, limit {RUN_LIMIT}",
         worst.iterations <= RUN_LIMIT),
    ]
    converter = [run for run in found if run.name == CONVERTER_RUN]
    if converter:
        run = converter[0]
        if not run.half_phases:
            raise BudgetError(f"the run {CONVERTER_RUN} does not print its half-phase count")
        per = run.iterations / run.half_phases
        verdicts.append(("budget-converter",
                         f"converter at tt {per:.0f} iterations a half-phase, limit {HALF_PHASE_LIMIT}",
                         per <= HALF_PHASE_LIMIT))
    samples = [run for run in found if run.name.startswith(SAMPLE_RUNS)]
    if samples:
        worst = max(samples, key=lambda run: run.iterations)
        verdicts.append(("budget-matching",
                         f"largest matching sample {worst.name} {worst.iterations} iterations, limit {SAMPLE_LIMIT}",
                         worst.iterations <= SAMPLE_LIMIT))
    # The model's decks at one corner count together
    corners = {}
    for run in found:
        if run.name.startswith(MODEL_RUNS):
            corner = "/".join(run.name.split("/")[:2])
            corners[corner] = corners.get(corner, 0) + run.iterations
    if corners:
        worst = max(corners, key=corners.get)
        verdicts.append(("budget-model",
                         f"largest model corner {worst} {corners[worst]} iterations, limit {MODEL_LIMIT}",
                         corners[worst] <= MODEL_LIMIT))
    return verdicts


def wall_report(wall_s):
    met = "met" if wall_s <= WALL_LIMIT_S else "unmet"
    return f"budget: ci-time: {met} (make check {wall_s / 60:.1f} minutes, limit {WALL_LIMIT_S // 60}); seconds do not repeat, so this gates nothing"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff run, such as build/signoff/nerpipe")
    parser.add_argument("more", nargs="*",
                        help="output folders of further configurations, whose runs are named after them")
    parser.add_argument("--wall", type=float, help="wall time of make check in seconds")
    parser.add_argument("--pending", help="pending list whose own keys hold limits open")
    args = parser.parse_args(argv)
    try:
        found = runs(args.folder)
        for folder in args.more:
            name = pathlib.Path(folder).name
            extra = runs(folder, name + ":", required=False)
            if not extra:
                print(f"budget: {name}: no ngspice runs")
            found += extra
        verdicts = judge(found)
        keys = pending_keys(args.pending) if args.pending else set()
    except (BudgetError, OSError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1

    print(f"budget: {'run':44s} {'iterations':>11s} {'points':>9s}")
    for run in found:
        points = "none" if run.points is None else str(run.points)
        print(f"budget: {run.name:44s} {run.iterations:11d} {points:>9s}")
    print(f"budget: {'total of ' + str(len(found)) + ' runs':44s} {sum(run.iterations for run in found):11d} "
          f"{sum(run.points or 0 for run in found):9d}")

    failed = 0
    for key, text, met in verdicts:
        if met and key in keys:
            print(f"budget: {key}: met ({text}), so its row must leave signoff/pending")
            failed += 1
        elif met:
            print(f"budget: {key}: met ({text})")
        elif key in keys:
            print(f"budget: {key}: unmet, listed in signoff/pending ({text})")
        else:
            print(f"budget: {key}: unmet ({text})")
            failed += 1
    if args.wall is not None:
        print(wall_report(args.wall))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures of the logic's flow"""

import argparse
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast", "typ")
ORFS_PATH = "ihp-sg13g2/nerpipe_logic/base"
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def route_violations(text):
    """Entries of the detailed router's violation report; an empty report means none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"route report line {number} is not part of a violation: {line!r}")
    return count


def route_metric(text):
    """The router's own count of violations after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise ReportError("route metrics hold no detailedroute__route__drc_errors count")
    return value


def _number(text, key):
    match = re.search(rf"^{key} (\S+)\s*$", text, re.M)
    if not match:
        raise ReportError(f"no {key} line")
    try:
        value = float(match.group(1))
    except ValueError:
        raise ReportError(f"{key} is not a number: {match.group(1)!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{key} is {match.group(1)}")
    return value


def power_watts(text):
    """Total power from report_power's table, in watts."""
    match = re.search(r"^power\n(.*)", text, re.M | re.S)
    if not match:
        raise ReportError("no power section")
    rows = [line.split() for line in match.group(1).splitlines() if line.startswith("Total")]
    if len(rows) != 1 or len(rows[0]) != 6:
        raise ReportError("the power section has no single Total row of four powers and a share")
    try:
        internal, switching, leakage, total = (float(value) for value in rows[0][1:5])
    except ValueError:
        raise ReportError(f"unreadable power row: {' '.join(rows[0])}") from None
    if total <= 0 or not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise ReportError(f"the power row does not add up: {' '.join(rows[0])}")
    return total


def corner_report(text, corner):
    """Slacks, size, area and power of one corner's timing report."""
    named = re.search(r"^corner (\S+)$", text, re.M)
    if not named or named.group(1) != corner:
        raise ReportError(f"the report is not of the {corner} corner")
    liberty = re.search(r"^liberty (\S+)$", text, re.M)
    if not liberty or f"_{corner}_" not in liberty.group(1):
        raise ReportError(f"the {corner} report was timed with another library")
    figures = {
        "setup_ns": _number(text, "setup_slack_ns"),
        "hold_ns": _number(text, "hold_slack_ns"),
        "area_um2": _number(text, "cell_area_um2"),
        "power_w": power_watts(text),
    }
    for name in ("setup_ns", "hold_ns"):
        if abs(figures[name]) >= NO_PATH_NS:
            raise ReportError(f"the {corner} report has no constrained {name[:-3]} path")
    problems = _number(text, "check_setup")
    if problems != 0:
        raise ReportError(f"check_setup found {int(problems)} problems at the {corner} corner")
    die = re.search(r"^die_um (\S+) (\S+)$", text, re.M)
    if not die:
        raise ReportError("no die_um line")
    figures["die_um"] = (float(die.group(1)), float(die.group(2)))
    return figures


def worst_slack(report):
    """Worse of the setup and the hold slack."""
    return min(report["setup_ns"], report["hold_ns"])


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(folder):
    folder = pathlib.Path(folder)
    drc = route_violations(read(folder / "orfs/reports" / ORFS_PATH / "5_route_drc.rpt"))
    counted = route_metric(read(folder / "orfs/logs" / ORFS_PATH / "5_2_route.json"))
    if drc != counted:
        raise ReportError(f"the route report lists {drc} violations and the router counted {counted}")

    reports = {corner: corner_report(read(folder / f"{corner}.rpt"), corner) for corner in CORNERS}
    areas = {report["area_um2"] for report in reports.values()}
    if len(areas) != 1:
        raise ReportError(f"the corners read different designs, areas {sorted(areas)}")

    typical = reports["typ"]
    result = {"route_violations": drc}
    for corner in CORNERS:
        report = reports[corner]
        result[f"slack_{corner}_ns"] = worst_slack(report)
        result[f"setup_slack_{corner}_ns"] = report["setup_ns"]
        result[f"hold_slack_{corner}_ns"] = report["hold_ns"]
    result["area_um2"] = typical["area_um2"]
    result["die_width_um"], result["die_height_um"] = typical["die_um"]
    result["power_mw"] = typical["power_w"] * 1e3
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the logic's flow")
    parser.add_argument("folder", help="the folder that flow/run.sh wrote")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.folder)
    except ReportError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

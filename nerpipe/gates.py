"""Order of the switch gates inside the stage core at the end of each phase.

When a phase ends, the set that sampled must freeze first: its top-plate switch
is off before the set that amplified starts to let go of the opamp through its
summing switch (and before the opamp's CMFB switches of that phase open). Then
each set's bottom plates open: the sampling set's after its own top plate, the
amplifying set's after its summing switch.

A gate is read against the supply: an NMOS gate has started to turn its switch
off once it falls below 90 % of vdd and has turned it off below 10 %, a PMOS
gate the other way round. Those levels assume nothing about the threshold
voltage, so the margins hold for any channel voltage between the rails.
"""

import argparse
import dataclasses
import sys

import numpy as np

from nerpipe import waves

NS = 1e-9
START, OFF = 0.9, 0.1      # fractions of vdd for an NMOS gate; a PMOS gate mirrors them
WINDOW = (-1 * NS, 8 * NS)  # around the early phase's falling edge
TOP_LEAD_MIN = 0.3 * NS

# Gates at the end of each phase. In phase 1 set A samples and set B amplifies.
# Names are those inside the stage core, and the opamp's inverted phases drive
# its CMFB PMOS switches.
PHASE1 = {
    "early": "ph1e",
    "top": [("ph1e_buf", "n"), ("ph1e_bar", "p")],
    "summing": [("ph1", "n"), ("ph1_bar", "p"), ("op_ph1b", "p")],
    "sampling_bottoms": [("a_smp_buf", "n"), ("a_smp_bar", "p"), ("a_cso_buf", "n"), ("a_cso_bar", "p"),
                         ("a_cfo_buf", "n"), ("a_cfo_bar", "p")],
    "amplifying_bottoms": [("b_cso_buf", "n"), ("b_cso_bar", "p"), ("b_cfo_buf", "n"), ("b_cfo_bar", "p"),
                           ("b_clr_buf", "n"), ("b_clr_bar", "p"), ("b_rp", "n"), ("b_rp_bar", "p"),
                           ("b_rc", "n"), ("b_rc_bar", "p"), ("b_rn", "n"), ("b_rn_bar", "p")],
}


PHASE2 = {
    "early": "ph2e",
    "top": [("ph2e_buf", "n"), ("ph2e_bar", "p")],
    "summing": [("ph2", "n"), ("ph2_bar", "p"), ("op_ph2b", "p")],
    "sampling_bottoms": [("b_cso_buf", "n"), ("b_cso_bar", "p"), ("b_cfo_buf", "n"), ("b_cfo_bar", "p"),
                         ("b_clr_buf", "n"), ("b_clr_bar", "p")],
    "amplifying_bottoms": [("a_cso_buf", "n"), ("a_cso_bar", "p"), ("a_cfo_buf", "n"), ("a_cfo_bar", "p"),
                           ("a_rp", "n"), ("a_rp_bar", "p"), ("a_rc", "n"), ("a_rc_bar", "p"),
                           ("a_rn", "n"), ("a_rn_bar", "p")],
}
GATES = sorted({name for phase in (PHASE1, PHASE2) for key, value in phase.items() if key != "early"
                for name, _ in value})


@dataclasses.dataclass
class Edge:
    phase: int
    early: float            # the early phase falls through half the supply
    top_off: float          # the sampling set's top-plate switch is off
    summing_start: float    # the amplifying set's summing or CMFB switch starts to turn off
    summing_off: float
    sampling_bottom_start: float   # nan where none of its bottom plates was on
    amplifying_bottom_start: float

    @property
    def top_lead(self):
        return self.summing_start - self.top_off

    @property
    def bottom_lag(self):
        lags = [self.sampling_bottom_start - self.top_off, self.amplifying_bottom_start - self.summing_off]
        lags = [lag for lag in lags if np.isfinite(lag)]
        return min(lags) if lags else np.nan


def turn_off(time, gate, kind, vdd, level, begin, end):
    """First time in [begin, end] that a gate which was on passes the level towards off, or nan if it was off."""
    inside = (time >= begin) & (time <= end)
    if not np.any(inside):
        raise waves.RecordError(f"no samples between {begin / NS:.2f} and {end / NS:.2f} ns")
    first = int(np.argmax(inside))
    on_level = vdd * (1 - OFF) if kind == "n" else vdd * OFF
    was_on = gate[first] > on_level if kind == "n" else gate[first] < on_level
    if not was_on:
        return np.nan
    threshold = vdd * level if kind == "n" else vdd * (1 - level)
    found = waves.crossings(time[inside], gate[inside], threshold, -1 if kind == "n" else +1)
    if len(found) == 0:
        return np.nan
    return float(found[0])


def group(time, record, gates, vdd, level, begin, end, pick):
    """Earliest (pick=min) or latest (pick=max) turn-off among the gates that were on."""
    found = [turn_off(time, record[name], kind, vdd, level, begin, end) for name, kind in gates]
    found = [value for value in found if np.isfinite(value)]
    return pick(found) if found else np.nan


def edges(record):
    time, vdd = record["time"], float(np.median(record["vdd"]))
    found = []
    for number, phase in ((1, PHASE1), (2, PHASE2)):
        early = record[phase["early"]]
        for instant in waves.crossings(time, early, vdd / 2, -1):
            begin, end = instant + WINDOW[0], instant + WINDOW[1]
            if begin < time[0] or end > time[-1]:
                continue
            top_off = group(time, record, phase["top"], vdd, OFF, begin, end, max)
            summing_start = group(time, record, phase["summing"], vdd, START, begin, end, min)
            summing_off = group(time, record, phase["summing"], vdd, OFF, begin, end, max)
            if not (np.isfinite(top_off) and np.isfinite(summing_start) and np.isfinite(summing_off)):
                raise waves.RecordError(
                    f"phase {number} edge at {instant / NS:.2f} ns: a top-plate or summing gate did not turn off")
            found.append(Edge(
                number, float(instant), top_off, summing_start, summing_off,
                group(time, record, phase["sampling_bottoms"], vdd, START, begin, end, min),
                group(time, record, phase["amplifying_bottoms"], vdd, START, begin, end, min)))
    if not any(edge.phase == 1 for edge in found) or not any(edge.phase == 2 for edge in found):
        raise waves.RecordError("the record holds no whole edge of one of the phases")
    return sorted(found, key=lambda edge: edge.early)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("record", help="wrdata file with time, vdd, the early phases and every gate")
    args = parser.parse_args(argv)
    try:
        found = edges(waves.read(args.record, ["vdd", "ph1e", "ph2e", *GATES]))
    except waves.RecordError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for edge in found:
        print(f"gates: phase {edge.phase} ends at {edge.early / NS:9.3f} ns, top-plate lead {edge.top_lead / NS:+.3f} ns, "
              f"bottom-plate lag {edge.bottom_lag / NS:+.3f} ns", flush=True)
    worst_lead = min(found, key=lambda edge: edge.top_lead)
    lags = [edge for edge in found if np.isfinite(edge.bottom_lag)]
    if not lags:
        print("gates: no bottom-plate switch was on at any edge", file=sys.stderr)
        return 1
    worst_lag = min(lags, key=lambda edge: edge.bottom_lag)
    print(f"gates: {len(found)} edges, worst top-plate lead at {worst_lead.early / NS:.3f} ns, "
          f"worst bottom-plate lag at {worst_lag.early / NS:.3f} ns")
    print(f"top_plate_lead_ns = {worst_lead.top_lead / NS:.4f}")
    print(f"bottom_plate_lag_ns = {worst_lag.bottom_lag / NS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

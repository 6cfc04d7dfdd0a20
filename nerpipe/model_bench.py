"""Parameters of the error and noise model from block simulations at one corner.

The stage deck samples 16 held inputs with set A, holds each at gain 1 and lets
set B amplify it with a known digit, so every first residue of the converter's
16 inputs is simulated. A chain of amplifications by both sets follows, with
every digit on each set. The hold, set A and set B are fitted to
y = G x - Gd d Vref + o + c p, read where the next set's top plates open, as the
converter uses them. Combs of comparators give the three thresholds, and .noise
of the stage in its hold and amplify configurations gives the opamp's noise.
"""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from nerpipe import matching, model, waves

VREF = 0.4
NS = 1e-9
HALF = 50 * NS
BOLTZMANN = 1.380649e-23

# The converter's 16 held inputs in volts, the last one chosen so that its chain gives each set every digit
INPUTS = [-0.3984, -0.3512, -0.3007, -0.2491, -0.1953, -0.1488, -0.1016, -0.0517,
          -0.0007, 0.0458, 0.1031, 0.1463, 0.2027, 0.2546, 0.3990, 0.3081]
CHAIN = 7   # amplifications after the last first residue, set A first
SEED = 1
# Sigma of the A/B differences over the 30 mismatch samples of the matching rows, schematic,
# clean-clone CI run D; the model's mismatch figures take three times these, and three times
# the specification's limits.
MEASURED_OFFSET_SIGMA_MV = 0.378
MEASURED_GAIN_SIGMA_PCT = 0.101
RESIDUE_LIMIT = 1.5e-3
WINDOW = 48 * NS  # from a main phase edge to the next set's top plates opening

# Unit capacitance of cap_cmim: area and perimeter terms of the kit
CMIM_AREA = 1.5e-3   # F/m2
CMIM_EDGE = 40e-12   # F/m

ROOT = pathlib.Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    """A simulation that failed or left a result that cannot be read."""


@dataclasses.dataclass
class HalfPhase:
    index: int
    a: str            # hold, pixel, sample, amp
    b: str            # clear, zero, sample, amp
    digit: int = 0    # digit of the amplifying set
    pixel: float = 0.0

    @property
    def main(self):
        return "ph1" if self.index % 2 else "ph2"


def ideal_digit(value):
    return 1 if value > VREF / 4 else (-1 if value < -VREF / 4 else 0)


def schedule(inputs=INPUTS, chain=CHAIN):
    """Half-phases of the stage deck: a hold of each input with its first residue, then a chain."""
    phases = [HalfPhase(0, "hold", "clear")]
    for number, pixel in enumerate(inputs):
        before = inputs[number - 1] if number else None
        amplify = "amp" if before is not None else "zero"
        digit = ideal_digit(before) if before is not None else 0
        phases.append(HalfPhase(len(phases), "pixel", amplify, digit, pixel))
        phases.append(HalfPhase(len(phases), "hold", "sample", 0, pixel))

    # Follow the last input through the chain with ideal digits
    residue = inputs[-1]
    digit = ideal_digit(residue)
    residue = 2 * residue - digit * VREF
    phases.append(HalfPhase(len(phases), "sample", "amp", digit))
    for step in range(chain):
        digit = ideal_digit(residue)
        residue = 2 * residue - digit * VREF
        if len(phases) % 2:
            phases.append(HalfPhase(len(phases), "sample", "amp", digit))
        else:
            phases.append(HalfPhase(len(phases), "amp", "sample", digit))
    return phases


def _pwl(levels, vdd="{vdd}"):
    """A PWL source text from (start, end) intervals in ns where the control is high."""
    points = ["0 0"]
    for start, end in levels:
        if start <= 0:
            points = [f"0 {vdd}"]
        else:
            points += [f"{start:.1f}n 0", f"{start + 0.2:.1f}n {vdd}"]
        points += [f"{end:.1f}n {vdd}", f"{end + 0.2:.1f}n 0"]
    return "pwl(" + " ".join(points) + ")"


def controls(phases):
    """High intervals in ns of every stage control, at the clock generator's order of edges."""
    high = {name: [] for name in ("ph1", "ph2", "ph1e", "ph2e", "a_smp", "a_cso", "a_cfo", "a_rp", "a_rc", "a_rn",
                                  "b_cso", "b_cfo", "b_clr", "b_rp", "b_rc", "b_rn")}
    for phase in phases:
        # Main phase from 2 ns after the previous edge's early fall to 0.5 ns after this one's
        start = 0.0 if phase.index == 0 else 50.0 * (phase.index - 1) + 22.0
        end = 50.0 * phase.index + 20.5
        high[phase.main].append((start, end))
        high[phase.main + "e"].append((start, end - 0.5))
        start_set, end_set = (start + 0.2 if start else 0.0), end + 0.2
        on = []
        on += {"hold": ["a_cso", "a_cfo"], "pixel": ["a_smp"], "sample": ["a_cso", "a_cfo"],
               "amp": ["a_cfo", "a_r" + {1: "p", 0: "c", -1: "n"}[phase.digit]]}[phase.a]
        on += {"clear": ["b_clr"], "zero": ["b_cfo", "b_rc"], "sample": ["b_cso", "b_cfo"],
               "amp": ["b_cfo", "b_r" + {1: "p", 0: "c", -1: "n"}[phase.digit]]}[phase.b]
        for name in on:
            high[name].append((start_set, end_set))
    return {name: sorted(intervals) for name, intervals in high.items()}


def stage_deck(phases, header, netlist):
    high = controls(phases)
    stop = 50.0 * phases[-1].index + 21.0
    lines = ["nerpipe model: stage with known digits", "",
             f".include {header}", f".include {netlist}", f".include {ROOT}/cells/stage.spice",
             f".include {ROOT}/benches/stage_fixture.spice", ""]

    # Change the pixel while set A holds, 5 ns after its sampling ended
    vinp, vinn = ["0 0.6"], ["0 0.6"]
    for phase in phases:
        if phase.a == "pixel":
            change = 50.0 * (phase.index - 2) + 25.0
            if change > 0:
                vinp.append(f"{change:.1f}n {vinp[-1].split()[1]}")
                vinn.append(f"{change:.1f}n {vinn[-1].split()[1]}")
            vinp.append(f"{max(change + 20.0, 1.0):.1f}n {0.6 + phase.pixel / 2:.5f}")
            vinn.append(f"{max(change + 20.0, 1.0):.1f}n {0.6 - phase.pixel / 2:.5f}")
    lines += ["* Held pixel, then drive every control through 100 Ohm",
              f"vinp vinp_src 0 pwl({' '.join(vinp)})", f"vinn vinn_src 0 pwl({' '.join(vinn)})"]
    for name, intervals in high.items():
        lines.append(f"v{name} {name}_src 0 {_pwl(intervals)}")
    resets = [(50.0 * index + 10.2, 50.0 * index + 12.7) for index in range(len(phases))]
    lines.append(f"vrst comp_rst_src 0 {_pwl(resets)}")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 0.1n {stop:.1f}n 0 2n",
              "let vout = v(outp) - v(outn)",
              "let vin = v(vinp_src) - v(vinn_src)",
              "wrdata stage.txt vout vin ph1 ph2 ph1e ph2e",
              "rusage totiter tranpoints accept",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, timeout=3600):
    """Run one deck in its own folder, on one thread, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n" + "".join(
        f"osdi '{kit}/{name}.osdi'\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")))
    (folder / "run.sp").write_text(deck)
    print(f"model: running {folder.name}", flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{folder.name}: ngspice did not run: {error}") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.search(r"(?i)\berror\b|timestep too small|simulation\(s\) aborted|singular matrix", line)]
    if result.returncode or trouble:
        raise BenchError(f"{folder.name}: ngspice failed (exit {result.returncode}): {' / '.join(trouble[:3])}")
    counts = re.findall(r"^Total iterations = (\d+)", log, re.M)
    if not counts:
        raise BenchError(f"{folder.name}: the log holds no iteration count")
    print(f"model: {folder.name} took {int(counts[-1])} Newton iterations", flush=True)
    return log



# Stage record

def stage_reads(record, phases):
    """Each half-phase's output where the sampling set's top plates open, and the pixel it held."""
    time = record["time"]
    level = waves.logic_level(record["ph1"])
    falls = {name: waves.crossings(time, record[name], level, -1) for name in ("ph1e", "ph2e")}
    reads = []
    for phase in phases:
        expected = 50 * NS * phase.index + 20 * NS
        found = falls[phase.main + "e"]
        near = found[np.abs(found - expected) < 1 * NS]
        if len(near) != 1:
            raise waves.RecordError(f"expected one {phase.main}e fall near {expected / NS:.1f} ns, found {len(near)}")
        reads.append((float(near[0]), waves.at(time, record["vout"], float(near[0])),
                      waves.at(time, record["vin"], float(near[0]))))
    return reads


@dataclasses.dataclass
class StageFit:
    hold_gain: float
    hold_offset: float
    sets: dict          # A and B: matching.Fit
    first: list         # (input, digit, transistor r1, held value) of the 16 inputs
    steps: dict         # A, B and hold: list of (start time, start value, end value)


def fit_stage(record, phases):
    reads = stage_reads(record, phases)
    held, amplified, first, steps = [], [], [], {"A": [], "B": [], "hold": []}
    previous = 0
    for phase, (instant, vout, vin) in zip(phases, reads):
        if phase.index == 0:
            continue
        start = 50 * NS * (phase.index - 1) + 22 * NS
        before = reads[phase.index - 1]
        if phase.a == "hold":
            # The pixel is what set A sampled at the end of the half-phase before
            held.append((before[2], vout))
            steps["hold"].append((start, before[1], vout))
            previous = 0
            continue
        side = "A" if phase.a == "amp" else ("B" if phase.b == "amp" else None)
        if side is None:
            previous = 0
            continue
        amplified.append(matching.Phase(side, start, before[0], instant, phase.digit, before[1], vout, True, previous))
        steps[side].append((start, before[1], vout))
        if side == "B" and phases[phase.index - 1].a == "hold":
            first.append((phases[phase.index - 1].pixel, phase.digit, vout, before[1]))
        previous = phase.digit

    rows = np.array([[x, 1.0] for x, _ in held])
    gain, offset = np.linalg.lstsq(rows, np.array([y for _, y in held]), rcond=None)[0]
    if abs(gain - 1) > 0.1:
        raise waves.RecordError(f"the hold has a fitted gain of {gain:.4f}, far from 1")
    return StageFit(float(gain), float(offset), matching.fit(amplified), first, steps)


def time_constant(record, steps, least_step=0.1, delay=10 * NS, span=5 * NS, resolution=0.2e-3):
    """Median settling time constant and largest slope of the large steps of one configuration.

    The error to the final value is read at one instant after the phase starts, late
    enough to be past slewing and the second pole, and its envelope over the next span
    after a further span, so that a step that rings is read by its envelope. Where that
    envelope is below the record's resolution, the resolution stands in for it, which
    bounds tau from above.
    """
    time, vout = record["time"], record["vout"]
    taus, slopes = [], []
    for start, begin, end in steps:
        if abs(end - begin) < least_step:
            continue
        early = abs(waves.at(time, vout, start + delay) - end)
        window = (time >= start + delay + span) & (time <= start + delay + 2 * span)
        if np.count_nonzero(window) < 2 or early < 2 * resolution:
            continue
        late = max(float(np.max(np.abs(vout[window] - end))), resolution)
        if early > late:
            taus.append(span / math.log(early / late))
        chosen = (time >= start) & (time <= start + 10 * NS)
        if np.count_nonzero(chosen) > 2:
            slopes.append(float(np.max(np.abs(np.gradient(vout[chosen], time[chosen])))))
    if len(taus) < 2 or not slopes:
        raise waves.RecordError(f"only {len(taus)} steps of at least {least_step} V give a time constant")
    return float(np.median(taus)), float(max(slopes))


# Comparator thresholds

COMPARATORS = {"hi": ("vrefp", "vrefn", "0"), "lo": ("vrefn", "vrefp", "0"), "last": ("vrefp", "vrefn", "{vdd}")}
NOMINAL = {"hi": VREF / 4, "lo": -VREF / 4, "last": 0.0}


def comparator_deck(levels, header, netlist):
    """Copies of the comparator at each input level, reset together and read after one decision."""
    lines = ["nerpipe model: comparator thresholds", "",
             f".include {header}", f".include {netlist}", "",
             "* References, reset and last select",
             "vsup vdd 0 {vdd}",
             "vrefp vrefp 0 0.8", "vrefn vrefn 0 0.4", "vcm vcm 0 0.6",
             "vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)", "rrst rst_src rst 100", ""]
    for kind, values in levels.items():
        refp, refn, last = COMPARATORS[kind]
        lines.append(f"* Comb of {kind}, each input through the stage output's 100 Ohm and 0.4 pF")
        for number, level in enumerate(values):
            node = f"{kind}{number}"
            lines += [f"vp{node} sp{node} 0 {0.6 + level / 2:.6f}", f"vn{node} sn{node} 0 {0.6 - level / 2:.6f}",
                      f"rp{node} sp{node} p{node} 100", f"rn{node} sn{node} n{node} 100",
                      f"cp{node} p{node} 0 0.4p", f"cn{node} n{node} 0 0.4p",
                      f"x{node} p{node} n{node} {refp} {refn} vcm {last} rst d{node} db{node} vdd 0 comparator"]
    lines += ["", *[f".meas tran decision_{kind}{number} find v(d{kind}{number}) at=9.8n"
                    for kind, values in levels.items() for number in range(len(values))],
              ".option method=gear reltol=1e-4", ".control", "tran 0.05n 10n uic",
              "rusage totiter tranpoints accept", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def comparator_decisions(log, levels, vdd):
    """Each copy's decision, 1 where its output ends high, read from the deck's prints."""
    printed = dict(re.findall(r"^decision_(\w+)\s*=\s*(\S+)", log, re.M))
    decisions = {}
    for kind, values in levels.items():
        row = []
        for number in range(len(values)):
            text = printed.get(f"{kind}{number}")
            if text is None:
                raise BenchError(f"no decision printed for comparator {kind}{number}")
            value = float(text)
            if abs(value - vdd / 2) < 0.3 * vdd:
                raise BenchError(f"comparator {kind}{number} ended undecided at {value:.3f} V")
            row.append(1 if value > vdd / 2 else 0)
        decisions[kind] = row
    return decisions


def threshold(levels, decisions):
    """Input level where a comb's decisions turn from 0 to 1, counting the zeros so that a
    metastable copy near the threshold moves it by at most one spacing."""
    levels = np.asarray(levels)
    zeros = len(decisions) - sum(decisions)
    if zeros == 0 or zeros == len(decisions):
        raise BenchError(f"the comb from {levels[0]:+.4f} to {levels[-1]:+.4f} V never changes its decision")
    return float(levels[0] + (zeros - 0.5) * (levels[1] - levels[0]))


# Noise

def noise_deck(header, netlist):
    return "\n".join([
        "nerpipe model: opamp noise of the stage in hold and amplify", "",
        f".include {header}", f".include {netlist}", f".include {ROOT}/benches/loop_stage.spice", "",
        ".option rshunt=1e12 noopiter", "",
        "* Set A holds, and set A amplifies with vcm selected, loops closed",
        "xh sumnh sumph sumph sumnh outph outnh loop_stage acso=1 acfo=1 arc=0",
        "xa sumna sumpa sumpa sumna outpa outna loop_stage acso=0 acfo=1 arc=1",
        "vdummy dummy 0 dc 0 ac 1", "rdummy dummy 0 1k", "",
        ".control",
        "noise v(outph,outnh) vdummy dec 20 10k 10g",
        "print onoise_total",
        "noise v(outpa,outna) vdummy dec 20 10k 10g",
        "print onoise_total",
        "rusage totiter", ".endc", ".end"]) + "\n"


def noise_totals(log):
    totals = [float(value) for value in re.findall(r"^onoise_total\s*=\s*(\S+)", log, re.M)]
    if len(totals) != 2 or not all(math.isfinite(value) and value > 0 for value in totals):
        raise BenchError(f"expected two positive onoise_total prints, found {totals}")
    return {"hold": totals[0], "amplify": totals[1]}


def sampling_capacitance(netlist):
    """Capacitance of one side of one set, from the stage core's cap_cmim units at the kit's density."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"^\.subckt sccore .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"{netlist} holds no sccore")
    units = []
    for line in body.group(0).splitlines():
        found = re.search(r"\bcap_cmim\b.*\bw=([\d.]+)u\b.*\bl=([\d.]+)u\b", line, re.I)
        if found:
            width, length = (float(value) * 1e-6 for value in found.groups())
            units.append(CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length))
    if len(units) != 16:
        raise BenchError(f"sccore holds {len(units)} cap_cmim units, not the 16 of two sets")
    return sum(units) / 4


def comb(centres, half_width, count=21):
    return {kind: list(np.linspace(centre - half_width, centre + half_width, count)) for kind, centre in centres.items()}


def thresholds(folder, header, netlist, vdd):
    """Thresholds of comp_hi, comp_lo and comp_hi in the last decision, from a coarse and a fine comb."""
    centres = {kind: 0.0 for kind in COMPARATORS}
    for name, half_width in (("comparator_coarse", 0.6), ("comparator_middle", 0.06), ("comparator_fine", 0.006)):
        levels = comb(centres, half_width)
        log = run_ngspice(folder / name, comparator_deck(levels, header, netlist))
        decisions = comparator_decisions(log, levels, vdd)
        centres = {kind: threshold(levels[kind], decisions[kind]) for kind in levels}
    return centres


def noise(folder, header, netlist, temperature):
    log = run_ngspice(folder / "noise", noise_deck(header, netlist))
    totals = noise_totals(log)
    capacitance = sampling_capacitance(netlist)
    # Differential kT/C of one set, both sides
    totals["sample"] = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / capacitance)
    return totals, capacitance


def settled(fit, tau, window):
    """Gain, DAC gain, offset and carry of a set once settled, from those read at speed.

    An amplification starts from the output that the set sampled, so the linear
    settling error e^(-t/tau) (T - x) is linear in x and d, and the fit at speed
    holds it: G = (1 - e) Gs + e, Gd = (1 - e) Gds, o = (1 - e) os. The model adds
    the settling error of each step itself, so it takes the settled values.
    """
    left = math.exp(-window / tau)
    return {"gain": (fit.gain - left) / (1 - left), "dac_gain": fit.dac_gain / (1 - left),
            "offset": fit.offset / (1 - left), "carry": fit.carry / (1 - left)}


def parameters(fitted, timing, found, totals, corner, source, window=WINDOW):
    """The model's parameter file, as model.parse reads it."""
    sets = {}
    for side, value in fitted.sets.items():
        sets[side] = settled(value, timing[side][0], window)
        sets[side].update(tau_s=timing[side][0], slew_v_per_s=timing[side][1])
    carry = (sets["A"].pop("carry") + sets["B"].pop("carry")) / 2
    return {"corner": corner, "source": source, "vref": VREF,
            "hold": {"gain": fitted.hold_gain, "offset": fitted.hold_offset},
            "sets": sets, "hold_tau_s": timing["hold"][0], "hold_slew_v_per_s": timing["hold"][1],
            "carry": carry, "window_s": window,
            "thresholds": dict(found),
            "noise_v": {"sample": totals["sample"], "hold": totals["hold"], "amplify": totals["amplify"]},
            "noise_note": "estimate: kT/C of one set's capacitors at the corner's temperature, and the "
                          "stage's differential output noise from .noise from 10 kHz to 10 GHz in the hold "
                          "and amplify configurations; ngspice has no periodic noise analysis"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        if not header or not netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not (math.isfinite(temperature) and math.isfinite(vdd)):
            raise BenchError("SIGNOFF_TEMP and SIGNOFF_VDD must give the corner's temperature and supply")
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
        source = "extracted" if "parasitic" in pathlib.Path(netlist).read_text()[:20000].lower() else "schematic"

        # Fit the stage
        phases = schedule()
        run_ngspice(folder / "stage", stage_deck(phases, header, netlist))
        record = waves.read(folder / "stage" / "stage.txt", ["vout", "vin", "ph1", "ph2", "ph1e", "ph2e"])
        fitted = fit_stage(record, phases)
        print(f"model: hold gain {fitted.hold_gain:.5f}  offset {fitted.hold_offset * 1e3:+.3f} mV")
        for side, value in fitted.sets.items():
            print(f"model: set {side} gain {value.gain:.5f}  dac gain {value.dac_gain:.5f}  "
                  f"offset {value.offset * 1e3:+.3f} mV  largest fit residual {value.worst * 1e3:.4f} mV")
        print(f"model: carry {fitted.sets['A'].carry * 1e3:+.4f} mV per digit before")
        timing = {side: time_constant(record, fitted.steps[side]) for side in fitted.steps}
        for side, (tau, slope) in timing.items():
            print(f"model: {side} tau {tau / NS:.3f} ns  slope {slope / 1e6:.1f} V/us")

        # Find the thresholds and the noise
        found = thresholds(folder, header, netlist, vdd)
        for kind, value in found.items():
            print(f"model: threshold {kind} {value * 1e3:+.2f} mV (nominal {NOMINAL[kind] * 1e3:+.1f})")
        totals, capacitance = noise(folder, header, netlist, temperature)
        print(f"model: set capacitance {capacitance * 1e15:.1f} fF a side, kT/C {totals['sample'] * 1e3:.4f} mV")
        print(f"model: stage output noise, hold {totals['hold'] * 1e3:.4f} mV, amplify {totals['amplify'] * 1e3:.4f} mV "
              "(estimate from .noise)")

        # Write the parameters and read them back as the model does
        data = parameters(fitted, timing, found, totals, corner, source)
        (folder / "params.json").write_text(json.dumps(data, indent=2) + "\n")
        params = model.parse(data)
    except (BenchError, waves.RecordError, model.ParamsError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # Compare the model's first residue with the stage's
    worst = 0.0
    for pixel, digit, transistor, _ in fitted.first:
        error = float(model.first_residue(pixel, digit, params)) - transistor
        worst = max(worst, abs(error))
        print(f"model: input {pixel * 1e3:+9.2f} mV  d1 {digit:+d}  stage r1 {transistor * 1e3:+9.3f} mV  "
              f"model minus stage {error * 1e3:+.4f} mV")
    print(f"residue_error_mv = {worst * 1e3:.4f}")

    # Convert the sine, nominal and with the sets pulled apart
    print(f"model: sine at -1 dBFS, 4096 points, seed {SEED}", flush=True)
    print(f"enob_bits = {model.enob(params, SEED):.4f}")
    for name, offset_sigma, gain_sigma in (("mismatch", 1.0, 0.2),
                                           ("measured_mismatch", MEASURED_OFFSET_SIGMA_MV, MEASURED_GAIN_SIGMA_PCT)):
        values = [model.enob(model.with_mismatch(params, offset, gain), SEED)
                  for _, offset, gain in model.mismatch_cases(offset_sigma, gain_sigma)]
        print(f"model: three sigma of {offset_sigma} mV and {gain_sigma} %, both signs: "
              + ", ".join(f"{value:.4f}" for value in values))
        print(f"enob_{name}_bits = {min(values):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

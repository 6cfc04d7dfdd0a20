"""Behavioural model of the converter."""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

BITS = 8
CODES = 2 ** BITS
DIGITS = 7
SAMPLE_RATE = 2e6
POINTS = 4096
CYCLES = 683  # prime, so the 4096 samples fall on 4096 different phases of the sine
LEVEL_DBFS = -1.0
RAMP_STEPS_PER_LSB = 1024


class ParamsError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Hold:
    gain: float
    offset: float
    tau_s: float
    slew_v_per_s: float


@dataclasses.dataclass(frozen=True)
class Set:
    gain: float
    dac_gain: float
    offset: float
    tau_s: float
    slew_v_per_s: float


@dataclasses.dataclass(frozen=True)
class Thresholds:
    hi: float
    lo: float
    last: float


@dataclasses.dataclass(frozen=True)
class Noise:
    sample: float
    hold: float
    amplify: float
    # The pixel is sampled on the same capacitors as every residue, so it takes the sample figure
    # unless a case sets its own.
    pixel: float = None

    @property
    def input(self):
        return self.sample if self.pixel is None else self.pixel


@dataclasses.dataclass(frozen=True)
class Params:
    corner: str
    source: str
    vref: float
    hold: Hold
    sets: dict
    carry: float
    window_s: float
    thresholds: Thresholds
    noise: Noise
    noise_note: str = ""

    @property
    def lsb(self):
        return 2 * self.vref / CODES


# Parameter file

SET_KEYS = ["gain", "dac_gain", "offset", "tau_s", "slew_v_per_s"]
TOP_KEYS = ["corner", "source", "vref", "hold", "sets", "hold_tau_s", "hold_slew_v_per_s",
            "carry", "window_s", "thresholds", "noise_v"]
OPTIONAL_KEYS = ["noise_note"]


def _table(value, where, keys, optional=()):
    if not isinstance(value, dict):
        raise ParamsError(f"{where} must be an object, found {type(value).__name__}")
    missing = [key for key in keys if key not in value]
    if missing:
        raise ParamsError(f"{where} lacks {', '.join(missing)}")
    unknown = [key for key in value if key not in keys and key not in optional]
    if unknown:
        raise ParamsError(f"{where} holds unknown keys {', '.join(unknown)}")
    return value


def _number(table, key, where, positive=False, nonnegative=False):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}.{key} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError(f"{where}.{key} is not finite: {value}")
    if positive and not value > 0:
        raise ParamsError(f"{where}.{key} must be positive, found {value}")
    if nonnegative and value < 0:
        raise ParamsError(f"{where}.{key} must not be negative, found {value}")
    return value


def _text(table, key, where):
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise ParamsError(f"{where}.{key} must be a non-empty string, found {value!r}")
    return value


def parse(data):
    """Parameters from the decoded JSON object."""
    top = _table(data, "parameters", TOP_KEYS, OPTIONAL_KEYS)
    hold = _table(top["hold"], "hold", ["gain", "offset"])
    sets = _table(top["sets"], "sets", ["A", "B"])
    thresholds = _table(top["thresholds"], "thresholds", ["hi", "lo", "last"])
    noise = _table(top["noise_v"], "noise_v", ["sample", "hold", "amplify"])

    built = {}
    for name in ("A", "B"):
        table = _table(sets[name], f"sets.{name}", SET_KEYS)
        where = f"sets.{name}"
        built[name] = Set(_number(table, "gain", where), _number(table, "dac_gain", where),
                          _number(table, "offset", where), _number(table, "tau_s", where, positive=True),
                          _number(table, "slew_v_per_s", where, positive=True))

    params = Params(
        corner=_text(top, "corner", "parameters"),
        source=_text(top, "source", "parameters"),
        vref=_number(top, "vref", "parameters", positive=True),
        hold=Hold(_number(hold, "gain", "hold"), _number(hold, "offset", "hold"),
                  _number(top, "hold_tau_s", "parameters", positive=True),
                  _number(top, "hold_slew_v_per_s", "parameters", positive=True)),
        sets=built,
        carry=_number(top, "carry", "parameters"),
        window_s=_number(top, "window_s", "parameters", positive=True),
        thresholds=Thresholds(*(_number(thresholds, key, "thresholds") for key in ("hi", "lo", "last"))),
        noise=Noise(*(_number(noise, key, "noise_v", nonnegative=True) for key in ("sample", "hold", "amplify"))),
        noise_note=top.get("noise_note", ""),
    )
    if not params.thresholds.lo < params.thresholds.hi:
        raise ParamsError(f"thresholds.lo ({params.thresholds.lo}) must lie below thresholds.hi ({params.thresholds.hi})")
    if not isinstance(params.noise_note, str):
        raise ParamsError(f"parameters.noise_note must be a string, found {params.noise_note!r}")
    return params


def load(path):
    """Parameters from a JSON file written by the simulation side."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error.strerror}") from error
    # Reject NaN and Infinity here, because Python's json module accepts both as numbers.
    def refuse(word):
        raise ParamsError(f"{path} holds {word}, which is not a number")
    try:
        data = json.loads(text, parse_constant=refuse)
    except json.JSONDecodeError as error:
        raise ParamsError(f"{path} is not valid JSON: {error}") from error
    return parse(data)


# Settling and finite gain

def settling_error(step, window, tau, slew):
    """Error left at the end of a phase after a step, in volts.

    This is the settling error model of Gustafsson, Reconfigurable Analog to Digital Converters
    for Low Power Wireless Applications (doctoral thesis, KTH, 2008), section 6.4, equations 6.1
    to 6.3. The opamp slews until the remaining step equals slew times tau, then settles linearly.
    A negative step gives the same error with its sign.
    """
    step = np.asarray(step, dtype=float)
    size = np.abs(step)
    slewing = np.maximum(size - slew * tau, 0.0) / slew

    # E1, bandwidth-limited
    linear = size * np.exp(-window / tau)

    # E2, slewing for t_s, then settling linearly
    slewed_part = slewing * slew
    both = size - (slewed_part + (size - slewed_part) * (1 - np.exp(-(window - np.minimum(slewing, window)) / tau)))

    # E3, slew-limited for the whole window
    slewed = size - window * slew

    error = np.where(size <= slew * tau, linear, np.where(slewing < window, both, slewed))
    return np.sign(step) * error


def finite_gain_error(open_loop_gain, feedback_factor):
    """Relative gain error 1/(1 + A beta) of a closed loop with finite opamp gain, after Gustafsson, section 6.4.

    The gains of the parameter file are fitted to the transistor stage and already hold this error,
    so the model never applies it.
    """
    return 1.0 / (1.0 + open_loop_gain * feedback_factor)


def settle(target, start, window, tau, slew):
    return target - settling_error(target - start, window, tau, slew)


# Stage

def decide(value, thresholds):
    return np.where(value > thresholds.hi, 1, np.where(value < thresholds.lo, -1, 0))


def hold(sampled, start, params):
    target = params.hold.gain * sampled + params.hold.offset
    return settle(target, start, params.window_s, params.hold.tau_s, params.hold.slew_v_per_s)


def amplify(side, sampled, digit, previous, start, params):
    stage = params.sets[side]
    target = stage.gain * sampled - stage.dac_gain * digit * params.vref + stage.offset + params.carry * previous
    return settle(target, start, params.window_s, stage.tau_s, stage.slew_v_per_s)


def side_of(number):
    """Set that amplifies residue r_number, B for odd numbers."""
    return "B" if number % 2 else "A"


def first_residue(x, digit, params):
    """Noiseless r1 of set B for a held input x and a given first digit."""
    x = np.asarray(x, dtype=float)
    zero = np.full(x.shape, params.sets["B"].offset)
    held = hold(x, zero, params)
    return amplify("B", held, digit, 0, held, params)


def convert(inputs, params, rng=None, noise=True, residues=False):
    """Codes of held inputs, and with residues=True also every residue r1 to r7 (row 0 is r1)."""
    x = np.atleast_1d(np.asarray(inputs, dtype=float))
    if not np.all(np.isfinite(x)):
        raise ValueError("the inputs hold a value that is not finite")
    rng = np.random.default_rng(0) if rng is None else rng

    def drawn(rms):
        return rng.normal(0.0, rms, x.shape) if noise and rms > 0 else 0.0

    # HP1: set A samples the pixel while set B amplifies zero
    sampled = x + drawn(params.noise.input)
    # Take HP1 as settled at set B's offset, because set B amplifies a cleared input for a whole window.
    output = np.full(x.shape, params.sets["B"].offset)

    # HP2: set A holds the pixel, set B samples it
    output = hold(sampled, output, params) + drawn(params.noise.hold)
    digits = [decide(output, params.thresholds)]
    sampled = output + drawn(params.noise.sample)

    # HP3 to HP9: the sets amplify in turn
    found = []
    previous = np.zeros(x.shape, dtype=int)
    for number in range(1, DIGITS + 1):
        digit = digits[-1]
        output = amplify(side_of(number), sampled, digit, previous, output, params) + drawn(params.noise.amplify)
        found.append(output)
        previous = digit
        if number < DIGITS:
            digits.append(decide(output, params.thresholds))
            sampled = output + drawn(params.noise.sample)

    # Add the digits with their redundant weights
    last = (output > params.thresholds.last).astype(int)
    weights = 2 ** np.arange(DIGITS - 1, -1, -1)
    codes = np.clip(weights @ np.array(digits) + CODES // 2 - 1 + last, 0, CODES - 1)
    if residues:
        return codes, np.array(found)
    return codes


def with_mismatch(params, offset_diff_v, gain_diff_frac):
    """Sets A and B pulled apart by an input-referred offset difference and a relative gain difference.

    Positive values put set A above set B. The residue offsets move by offset_diff_v each, so they
    differ by twice the input-referred figure at a stage gain of 2. The gains move by half the
    relative difference each, and each DAC gain moves by the same amount in volts per volt as its
    gain, because both come from the ratio Cs/Cf (G = 1 + Cs/Cf, Gd = Cs/Cf).
    """
    moved = {}
    for side, sign in (("A", 1), ("B", -1)):
        stage = params.sets[side]
        change = sign * stage.gain * gain_diff_frac / 2
        moved[side] = dataclasses.replace(stage, gain=stage.gain + change, dac_gain=stage.dac_gain + change,
                                          offset=stage.offset + sign * offset_diff_v)
    return dataclasses.replace(params, sets=moved)


# Dynamic figures

def sine(params):
    amplitude = 10 ** (LEVEL_DBFS / 20) * params.vref
    return amplitude * np.sin(2 * np.pi * CYCLES * np.arange(POINTS) / POINTS)


def _bins(params, seed):
    codes = convert(sine(params), params, rng=np.random.default_rng(seed))
    return np.fft.fft(codes.astype(float)) / POINTS


def enob(params, seed=0):
    """Full-scale-referred ENOB of a coherent -1 dBFS sine, from an unwindowed FFT."""
    bins = _bins(params, seed)
    power = np.abs(bins) ** 2

    # Split the power into the signal and everything else but DC
    signal = power[CYCLES] + power[POINTS - CYCLES]
    rest = power.sum() - power[0] - signal
    if not rest > 0:
        raise ValueError("the spectrum holds no noise or distortion, so SINAD is unbounded")
    sinad = 10 * np.log10(signal / rest)

    # Refer to a full-scale sine of the measured amplitude
    amplitude = np.sqrt(2 * signal)
    full_scale = params.vref / params.lsb
    return (sinad + 20 * np.log10(full_scale / amplitude) - 1.76) / 6.02


def spectrum(params, seed=0):
    """Frequencies in Hz and power of each bin from 1 to Nyquist in dB against a full-scale sine."""
    bins = _bins(params, seed)[1: POINTS // 2 + 1]
    power = 2 * np.abs(bins) ** 2
    power[-1] /= 2
    full_scale = (params.vref / params.lsb) ** 2 / 2
    frequency = np.arange(1, len(bins) + 1) * SAMPLE_RATE / POINTS
    return frequency, 10 * np.log10(np.maximum(power / full_scale, 1e-30))


# Static figures

@dataclasses.dataclass
class Linearity:
    transitions: np.ndarray  # T1 to T255 in volts
    dnl: np.ndarray          # codes 1 to 254, in LSB
    inl: np.ndarray          # at T1 to T255, in LSB
    missing: list

    @property
    def dnl_codes(self):
        return np.arange(1, CODES - 1)

    @property
    def inl_codes(self):
        return np.arange(1, CODES)


def ramp(params):
    step = params.lsb / RAMP_STEPS_PER_LSB
    start = -1.1 * params.vref
    count = int(round(2.2 * params.vref / step)) + 1
    return start + step * np.arange(count), step


def dnl_inl(params):
    """DNL and INL of the noiseless model against the line through its end transitions.

    Each transition T_k is found on a fine ramp as the level below which exactly the ramp's
    codes under k lie, so a non-monotonic stage still gives widths that add up.
    """
    levels, step = ramp(params)
    codes = convert(levels, params, noise=False)
    counts = np.bincount(codes, minlength=CODES)
    missing = [int(code) for code in np.flatnonzero(counts == 0)]

    # Place each transition after the ramp points of all lower codes
    below = np.cumsum(counts)[:-1]
    transitions = levels[0] + step * (below - 0.5)

    # Refer widths to the end-point line
    span = transitions[-1] - transitions[0]
    if not span > 0:
        raise ValueError("the first and last code transitions coincide, so no LSB can be drawn")
    lsb = span / (CODES - 2)
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(CODES - 1)
    return Linearity(transitions, dnl, inl, missing)


# Plots

def plots(params, folder, seed=0):
    """Transfer curve, DNL and INL, and spectrum as small PNGs in folder."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = f"{params.corner}, {params.source}"
    written = []

    def save(figure, name):
        figure.tight_layout()
        path = folder / name
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)

    # Draw the transfer curve around mid-scale
    levels = np.linspace(-8, 8, 16 * 64 + 1) * params.lsb
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.step(levels * 1e3, np.floor((levels + params.vref) / params.lsb), where="post", linewidth=0.8,
              linestyle="--", color="grey", label="ideal")
    axes.plot(levels * 1e3, convert(levels, params, noise=False), linewidth=1.0, label="model, noiseless")
    axes.set_xlabel("held input (mV, differential)")
    axes.set_ylabel("code")
    axes.set_title(f"Transfer curve around mid-scale, {title}")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, "model_transfer.png")

    # Draw DNL and INL
    found = dnl_inl(params)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    upper.plot(found.dnl_codes, found.dnl, linewidth=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"DNL and INL, {title}")
    lower.plot(found.inl_codes, found.inl, linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, "model_dnl_inl.png")

    # Draw the spectrum
    frequency, power = spectrum(params, seed)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0))
    axes.plot(frequency / 1e3, power, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-110, 5)
    axes.set_title(f"Spectrum at {LEVEL_DBFS:g} dBFS, {enob(params, seed):.2f} bits, {title}")
    axes.grid(alpha=0.3)
    save(figure, "model_spectrum.png")
    return written


# Command line

def mismatch_cases(offset_sigma_mv, gain_sigma_pct):
    """Three-sigma offset and gain differences of the sets in all four sign pairs."""
    cases = []
    for offset_sign, offset_name in ((1, "plus"), (-1, "minus")):
        for gain_sign, gain_name in ((1, "plus"), (-1, "minus")):
            cases.append((f"offset_{offset_name}_gain_{gain_name}",
                          offset_sign * 3 * offset_sigma_mv * 1e-3, gain_sign * 3 * gain_sigma_pct / 100))
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--plots", help="folder for the PNG plots")
    parser.add_argument("--seed", type=int, default=0, help="seed of the noise")
    parser.add_argument("--codes", action="store_true", help="print the transition, DNL and INL of every code")
    parser.add_argument("--offset-sigma-mv", type=float, default=1.0, help="sigma of the input-referred A/B offset difference")
    parser.add_argument("--gain-sigma-pct", type=float, default=0.2, help="sigma of the A/B gain difference")
    args = parser.parse_args(argv)

    try:
        params = load(args.params)
    except ParamsError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    a, b = params.sets["A"], params.sets["B"]
    print(f"model: corner {params.corner}, {params.source} parameters from {args.params}", flush=True)
    print(f"model: set A gain {a.gain:.5f} dac {a.dac_gain:.5f} offset {a.offset * 1e3:+.3f} mV, "
          f"set B gain {b.gain:.5f} dac {b.dac_gain:.5f} offset {b.offset * 1e3:+.3f} mV", flush=True)
    print(f"model: noise {params.noise.sample * 1e3:.3f} mV a sampling, {params.noise.hold * 1e3:.3f} mV a hold, "
          f"{params.noise.amplify * 1e3:.3f} mV an amplification", flush=True)

    # Measure the static figures
    print(f"model: code transitions from a ramp of {RAMP_STEPS_PER_LSB} steps an LSB", flush=True)
    found = dnl_inl(params)
    print(f"dnl_max_lsb = {found.dnl.max():.4f}")
    print(f"dnl_min_lsb = {found.dnl.min():.4f}")
    print(f"inl_max_lsb = {found.inl.max():.4f}")
    print(f"inl_min_lsb = {found.inl.min():.4f}")
    print(f"missing_codes = {len(found.missing)}")
    if args.codes:
        # List every code: its lower transition, its width error and the INL at that transition
        print("model: code  transition (mV)  DNL (LSB)  INL (LSB)")
        for code in range(CODES):
            low = f"{found.transitions[code - 1] * 1e3:+10.3f}" if code else "      none"
            dnl = f"{found.dnl[code - 1]:+.4f}" if 0 < code < CODES - 1 else "   none"
            inl = f"{found.inl[code - 1]:+.4f}" if code else "   none"
            print(f"model: {code:4d}  {low}      {dnl}    {inl}")
    if found.missing:
        print(f"model: error: missing codes {' '.join(str(code) for code in found.missing)}", file=sys.stderr)

    # Measure the dynamic figures
    print(f"model: sine of {CYCLES} cycles in {POINTS} points at {LEVEL_DBFS:g} dBFS, seed {args.seed}", flush=True)
    print(f"enob_bits = {enob(params, args.seed):.4f}", flush=True)
    worst = None
    for name, offset, gain in mismatch_cases(args.offset_sigma_mv, args.gain_sigma_pct):
        value = enob(with_mismatch(params, offset, gain), args.seed)
        print(f"model: A minus B offset {offset * 1e3:+.2f} mV input-referred, gain {gain * 100:+.2f} %", flush=True)
        print(f"enob_{name}_bits = {value:.4f}", flush=True)
        worst = value if worst is None else min(worst, value)
    print(f"enob_mismatch_bits = {worst:.4f}")

    if args.plots:
        for path in plots(params, args.plots, args.seed):
            print(f"model: wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Linear model of the charge-pump loop, from the fitted parameters in SI units.

The open-loop gain is

    G(s) = Icp/(2 pi) * Z(s) * (2 pi Kvco / s) / N * exp(-s T/2),  T = 1/f_ref,

where Z is the impedance on vtune: R in series with C1, in parallel with the total C2 (the
filter's own, the oscillator's varactors and the wire) and with the oscillator's small-signal
conductance osc_i1. The exponential is the detector's sampling delay of half a reference period.
"""

import math

import numpy

POSITIVE = ("icp", "kvco", "lpf_r", "lpf_c1", "ratio", "f_ref")
NOT_NEGATIVE = ("lpf_c2", "osc_cvt", "c_vtune_wire")
SIGNED = ("osc_i1",)

GAIN_SCALES = {"low_gain": 0.6, "high_gain": 1.45}

HALF_POWER = 1 / math.sqrt(2)
GOLDEN = (math.sqrt(5) - 1) / 2
STEPS = 200


class LoopModelError(ValueError):
    pass


def check(params):
    """The model's parameters as floats; a missing, non-numeric, non-finite or out-of-range one raises."""
    if not isinstance(params, dict):
        raise LoopModelError(f"parameters must be a dict, got {type(params).__name__}")
    checked = {}
    for key in POSITIVE + NOT_NEGATIVE + SIGNED:
        if key not in params:
            raise LoopModelError(f"parameter {key} is missing")
        value = params[key]
        if isinstance(value, bool):
            raise LoopModelError(f"parameter {key} is a bool")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LoopModelError(f"parameter {key} is not a number: {value!r}") from None
        if not math.isfinite(value):
            raise LoopModelError(f"parameter {key} is {value}")
        if key in POSITIVE and value <= 0:
            raise LoopModelError(f"parameter {key} must be positive, got {value:g}")
        if key in NOT_NEGATIVE and value < 0:
            raise LoopModelError(f"parameter {key} must not be negative, got {value:g}")
        checked[key] = value
    return checked


def frequency(f):
    f = numpy.asarray(f, dtype=float)
    if not (numpy.isfinite(f).all() and (f > 0).all()):
        raise LoopModelError("frequencies must be finite and positive")
    return f


def c2_total(params):
    p = check(params)
    return p["lpf_c2"] + p["osc_cvt"] + p["c_vtune_wire"]


def impedance(params, f):
    """Z on vtune (ohm) at f (Hz)."""
    p = check(params)
    s = 2j * math.pi * frequency(f)
    series = p["lpf_r"] + 1 / (s * p["lpf_c1"])
    admittance = 1 / series + s * c2_total(p) + p["osc_i1"]
    return 1 / admittance


def open_loop(params, f):
    """G at f (Hz), phase at the oscillator's output against the reference times N."""
    p = check(params)
    s = 2j * math.pi * frequency(f)
    pump = p["icp"] / (2 * math.pi)
    oscillator = 2 * math.pi * p["kvco"] / s
    delay = numpy.exp(-s / (2 * p["f_ref"]))
    return pump * impedance(p, f) * oscillator / p["ratio"] * delay


def closed_loop(params, f):
    """H = G/(1+G), the phase transfer from reference to output divided by N.

    G has the oscillator's pole at zero frequency, so H is 1 at low frequency.
    """
    gain = open_loop(params, f)
    return gain / (1 + gain)


def scaled(params, factor):
    """The parameters with the loop gain Icp*Kvco*R scaled through Icp."""
    changed = check(params)
    changed["icp"] *= factor
    return changed


def bisect(function, low, high):
    """Root of function(f) between low and high, halving in log f; the ends must straddle it."""
    below, above = function(low), function(high)
    if not (numpy.isfinite(below) and numpy.isfinite(above)) or below * above > 0:
        raise LoopModelError(f"no root between {low:g} and {high:g} Hz")
    for _ in range(STEPS):
        middle = math.sqrt(low * high)
        value = function(middle)
        if value == 0:
            return middle
        if (value > 0) == (below > 0):
            low, below = middle, value
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)


def bracket(function, guess):
    """Two frequencies about guess on opposite sides of the root of a falling function(f)."""
    low = high = guess
    for _ in range(STEPS):
        if function(low) > 0:
            break
        low /= 2
    else:
        raise LoopModelError(f"no frequency below {guess:g} Hz with a positive value")
    for _ in range(STEPS):
        if function(high) < 0:
            break
        high *= 2
    else:
        raise LoopModelError(f"no frequency above {guess:g} Hz with a negative value")
    return low, high


def crossover_hz(params):
    """Frequency where |G| is 1."""
    p = check(params)
    excess = lambda f: math.log(abs(open_loop(p, f)))  # noqa: E731
    guess = p["icp"] * p["lpf_r"] * p["kvco"] / (2 * math.pi * p["ratio"])
    return bisect(excess, *bracket(excess, guess))


def phase_deg(params, f):
    """Phase of G in degrees, unwrapped: the filter's own, the oscillator's -90 and the delay's."""
    p = check(params)
    f = frequency(f)
    return numpy.degrees(numpy.angle(impedance(p, f))) - 90 - 180 * f / p["f_ref"]


def phase_margin_deg(params):
    return float(180 + phase_deg(params, crossover_hz(params)))


def peak(params):
    """Frequency and height of the largest |H|, by golden section in log f about the crossover."""
    crossing = crossover_hz(params)
    height = lambda f: abs(closed_loop(params, f))  # noqa: E731
    low, high = math.log(crossing / 100), math.log(crossing * 10)
    inner = high - GOLDEN * (high - low)
    outer = low + GOLDEN * (high - low)
    for _ in range(STEPS):
        if height(math.exp(inner)) > height(math.exp(outer)):
            high, outer = outer, inner
            inner = high - GOLDEN * (high - low)
        else:
            low, inner = inner, outer
            outer = low + GOLDEN * (high - low)
        if high - low < 1e-10:
            break
    top = math.exp((low + high) / 2)
    return top, float(height(top))


def bandwidth_hz(params):
    """Frequency above the peaking where |H| falls to 1/sqrt(2)."""
    top, height = peak(params)
    if height < HALF_POWER:
        raise LoopModelError(f"|H| peaks at {height:.3f}, below 1/sqrt(2)")
    excess = lambda f: abs(closed_loop(params, f)) - HALF_POWER  # noqa: E731
    high = top
    for _ in range(STEPS):
        if excess(high) < 0:
            break
        high *= 2
    else:
        raise LoopModelError("|H| never falls to 1/sqrt(2)")
    return bisect(excess, top, high)


def loop_figures(params):
    top, height = peak(params)
    return {
        "crossover_hz": crossover_hz(params),
        "phase_margin_deg": phase_margin_deg(params),
        "bandwidth_hz": bandwidth_hz(params),
        "peaking_db": 20 * math.log10(height),
    }


def figures(params):
    """The loop's figures, and the same at each scale of GAIN_SCALES with its name as a prefix."""
    found = loop_figures(params)
    for name, factor in GAIN_SCALES.items():
        for key, value in loop_figures(scaled(params, factor)).items():
            found[f"{name}_{key}"] = value
    return found

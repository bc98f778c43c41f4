"""Figures of the oscillator's tuning table f(band, vtune).

A table holds one row per band code and one column per vtune point. Frequencies
are in hertz, vtune in volts. Every figure is taken over the points inside the
pump's compliance window only.
"""

from pathlib import Path

import numpy

TOLERANCE = 1e-6


class TuningError(ValueError):
    pass


def check(vtune, freq):
    vtune = numpy.asarray(vtune, dtype=float)
    freq = numpy.asarray(freq, dtype=float)
    if vtune.ndim != 1 or vtune.size < 2:
        raise TuningError(f"vtune needs at least two points, got shape {vtune.shape}")
    if freq.ndim != 2 or freq.shape[1] != vtune.size or freq.shape[0] < 2:
        raise TuningError(f"table of shape {freq.shape} does not fit {vtune.size} vtune points and two bands or more")
    if not (numpy.isfinite(vtune).all() and numpy.isfinite(freq).all()):
        raise TuningError("table holds NaN or inf")
    if (numpy.diff(vtune) <= 0).any():
        raise TuningError("vtune must be strictly increasing")
    if (freq <= 0).any():
        raise TuningError("frequencies must be positive")
    return vtune, freq


def inside(vtune, freq, low, high):
    """The columns of the table whose vtune lies in [low, high]; both edges must be among them."""
    vtune, freq = check(vtune, freq)
    keep = (vtune >= low - TOLERANCE) & (vtune <= high + TOLERANCE)
    kept = vtune[keep]
    if kept.size < 2 or abs(kept[0] - low) > TOLERANCE or abs(kept[-1] - high) > TOLERANCE:
        raise TuningError(f"the window {low:g} to {high:g} V needs both edges")
    return kept, freq[:, keep]


def column(vtune, at):
    found = numpy.nonzero(numpy.abs(vtune - at) <= TOLERANCE)[0]
    if found.size != 1:
        raise TuningError(f"no vtune point at {at:g} V")
    return int(found[0])


def ranges(freq):
    """Lowest and highest frequency of each band."""
    return freq.min(axis=1), freq.max(axis=1)


def margins(freq, target):
    """How far the lowest and highest frequency reach below and above target, in percent of target."""
    low, high = ranges(freq)
    return 100 * (target - low.min()) / target, 100 * (high.max() - target) / target


def overlaps(freq):
    """Overlap of each pair of adjacent band codes, in percent of the narrower band's range (negative for a gap)."""
    low, high = ranges(freq)
    shared = numpy.minimum(high[:-1], high[1:]) - numpy.maximum(low[:-1], low[1:])
    narrower = numpy.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    if (narrower <= 0).any():
        raise TuningError("a band does not tune inside the window")
    return 100 * shared / narrower


def steps(freq, middle):
    """Step between adjacent band codes at one vtune column, in percent (log ratio)."""
    return 100 * numpy.abs(numpy.diff(numpy.log(freq[:, middle])))


def widths(freq, step):
    """Range of each band in units of the mean band step (both in percent, log ratio)."""
    low, high = ranges(freq)
    return 100 * numpy.log(high / low) / step


def nearest(freq, middle, target):
    return int(numpy.argmin(numpy.abs(freq[:, middle] - target)))


def edge_figures(vtune, freq, low, high, target):
    """The figures that need only each band's edges, for a table with no point between them.

    The edges hold each band's lowest and highest frequency only if every band tunes monotonically.
    """
    vtune, freq = inside(vtune, freq, low, high)
    below, above = margins(freq, target)
    step = numpy.concatenate([steps(freq, 0), steps(freq, vtune.size - 1)]).mean()
    if step <= 0:
        raise TuningError("bands do not step")
    return {
        "margin_low_pct": below,
        "margin_high_pct": above,
        "band_overlap_pct": overlaps(freq).min(),
        "band_step_pct": step,
        "band_width_steps": widths(freq, step).min(),
        "f_min_ghz": freq.min() / 1e9,
        "f_max_ghz": freq.max() / 1e9,
    }


def slope(vtune, row, index):
    """df/dvtune (Hz/V) at one column: central difference inside, one-sided at the ends."""
    last = vtune.size - 1
    before, after = max(index - 1, 0), min(index + 1, last)
    return (row[after] - row[before]) / (vtune[after] - vtune[before])


def figures(vtune, freq, low, high, middle, target):
    """Every figure of the table as a dict, in the units of its name."""
    vtune, freq = inside(vtune, freq, low, high)
    if vtune.size < 3:
        raise TuningError(f"the window {low:g} to {high:g} V needs a point between its edges")
    centre = column(vtune, middle)
    below, above = margins(freq, target)
    step = steps(freq, centre).mean()
    if step <= 0:
        raise TuningError("bands do not step")
    band = nearest(freq, centre, target)
    row = freq[band]
    kvco = slope(vtune, row, centre)
    average = (row[-1] - row[0]) / (vtune[-1] - vtune[0])
    return {
        "margin_low_pct": below,
        "margin_high_pct": above,
        "band_overlap_pct": overlaps(freq).min(),
        "kvco_mid_mhz_per_v": kvco / 1e6,
        "kvco_low_edge_mhz_per_v": slope(vtune, row, 0) / 1e6,
        "kvco_high_edge_mhz_per_v": slope(vtune, row, vtune.size - 1) / 1e6,
        "kvco_avg_ratio": average / kvco,
        "band_step_pct": step,
        "band_width_steps": widths(freq, step).min(),
        "f_min_ghz": freq.min() / 1e9,
        "f_max_ghz": freq.max() / 1e9,
    }


def reference_band(vtune, freq, low, high, middle, target):
    """The band whose frequency at middle lies nearest target.

    A table with the edges alone takes the geometric mean of each band's edges instead.
    """
    vtune, freq = inside(vtune, freq, low, high)
    if vtune.size == 2:
        return int(numpy.argmin(numpy.abs(numpy.sqrt(freq[:, 0] * freq[:, 1]) - target)))
    return nearest(freq, column(vtune, middle), target)


def write_table(path, bands, vtune, freq):
    """CSV with vtune (V) across the header and one row of frequencies (GHz) per band code."""
    vtune, freq = check(vtune, freq)
    lines = ["band," + ",".join(f"{value:.6f}" for value in vtune)]
    for band, row in zip(bands, freq):
        lines.append(f"{int(band)}," + ",".join(f"{value / 1e9:.6f}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Band codes, vtune (V) and frequencies (Hz) of a table written by write_table."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise TuningError(f"{path}: cannot read ({error})") from None
    if len(lines) < 3:
        raise TuningError(f"{path}: needs a header and two bands or more")
    header = lines[0].split(",")
    if header[0].strip() != "band":
        raise TuningError(f"{path}: header must start with band")
    try:
        vtune = [float(value) for value in header[1:]]
        rows = [[float(value) for value in line.split(",")] for line in lines[1:]]
    except ValueError as error:
        raise TuningError(f"{path}: {error}") from None
    if any(len(row) != len(header) for row in rows):
        raise TuningError(f"{path}: a row does not have {len(header)} fields")
    table = numpy.array(rows)
    bands = table[:, 0]
    if (bands != numpy.round(bands)).any() or (numpy.diff(bands) <= 0).any():
        raise TuningError(f"{path}: band codes must be increasing integers")
    vtune, freq = check(vtune, table[:, 1:] * 1e9)
    return bands.astype(int), vtune, freq

"""Measurements and judgement of the lock bench, from waveforms and edge times in seconds."""

import numpy

from alcove.measure import MeasureError, _edges, _waveform, cycle_counts, phase_errors


def steady_edge(edges, period, after=0.0, tolerance=0.01):
    """The first edge at or after `after` that is followed by another exactly one period later.

    A released TSPC divider gives one early edge and then a longer first period, so the first
    edge of all is not a divided one. Returns None when no such edge exists.
    """
    edges = _edges(edges, "fb")
    if period <= 0:
        raise MeasureError("the period must be positive")
    for this, following in zip(edges, edges[1:]):
        if this >= after and abs(following - this - period) < tolerance * period:
            return float(this)
    return None


def feedback_counts(fb_edges, out_edges, first, cycles):
    """Oscillator edges in each of `cycles` feedback periods, from the feedback edge nearest `first`.

    While the loop pulls a phase error in, a reference cycle can hold one oscillator edge more or
    less, so the divider's ratio is counted over its own periods.
    """
    fb = _edges(fb_edges, "fb")
    start = int(numpy.argmin(numpy.abs(fb - first)))
    periods = fb[start:start + cycles + 1]
    if periods.size < cycles + 1:
        raise MeasureError(f"{periods.size - 1} feedback periods after {first:g} s, need {cycles}")
    return cycle_counts(periods, out_edges)


def correction(ref_edges, fb_edges, out_edges, vtune_at_ref, kvco, cycles, ratio):
    """Count and sign of a short closed-loop run that starts with a phase error.

    fb lagging ref (a positive error) needs a faster oscillator, so vtune must move along the
    sign of Kvco, and the error must shrink. Keys: count_ok, sign_ok, first_error, last_error
    (s), vtune_change (V).
    """
    ref = _edges(ref_edges, "ref")[:cycles]
    if ref.size < cycles:
        raise MeasureError(f"{ref.size} reference edges, need {cycles}")
    vtune = numpy.asarray(vtune_at_ref, dtype=float)[:cycles]
    if vtune.size != cycles or not numpy.isfinite(vtune).all():
        raise MeasureError(f"need {cycles} finite vtune values, one at each reference edge")
    if not numpy.isfinite(kvco) or kvco == 0:
        raise MeasureError("Kvco must be finite and not zero")

    errors = phase_errors(ref, fb_edges)
    counts = feedback_counts(fb_edges, out_edges, ref[0], cycles)
    change = float(vtune[-1] - vtune[0])
    wanted = numpy.sign(errors[0]) * numpy.sign(kvco)
    sign_ok = errors[0] != 0 and numpy.sign(change) == wanted and abs(errors[-1]) < abs(errors[0])
    return {
        "count_ok": int(numpy.all(counts == ratio)),
        "sign_ok": int(bool(sign_ok)),
        "first_error": float(errors[0]),
        "last_error": float(errors[-1]),
        "vtune_change": change,
    }


def whole_periods(edges, start, end, least=8):
    """The oscillator edges inside [start, end], so that averages span whole periods."""
    edges = _edges(edges, "oscillator")
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < least:
        raise MeasureError(f"{inside.size} oscillator edges between {start:g} and {end:g} s, need {least}")
    return inside


def mean_frequency(inside):
    """Frequency (Hz) over the whole periods between the first and last edge."""
    inside = _edges(inside, "oscillator")
    if inside.size < 2:
        raise MeasureError("need two edges for a period")
    return (inside.size - 1) / (inside[-1] - inside[0])


def average(time, value, start, end):
    """Time average of a waveform over [start, end], which must hold two samples."""
    time, value = _waveform(time, value)
    window = (time >= start) & (time <= end)
    if numpy.count_nonzero(window) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} and {end:g} s")
    return float(numpy.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0]))


def start_state(time, vtune, edges, start, end):
    """vtune (V) averaged over the whole oscillator periods inside [start, end], and their frequency (Hz).

    vtune carries the varactors' ripple at twice the oscillator frequency, so a single sample can be
    several mV off.
    """
    inside = whole_periods(edges, start, end)
    return average(time, vtune, inside[0], inside[-1]), mean_frequency(inside)


def largest_gap(first, second):
    """The largest difference first - second, with its sign, over two equally long series."""
    first = numpy.asarray(first, dtype=float)
    second = numpy.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise MeasureError(f"series of {first.shape} and {second.shape} can't be compared")
    if not (numpy.isfinite(first).all() and numpy.isfinite(second).all()):
        raise MeasureError("series hold NaN or inf")
    return peak(first - second)


def peak(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("need a non-empty series")
    return float(values[numpy.argmax(numpy.abs(values))])

import numpy


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time {time.shape} and value {value.shape} must be 1-D of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (numpy.isfinite(time).all() and numpy.isfinite(value).all()):
        raise MeasureError("waveform holds NaN or inf")
    if (numpy.diff(time) <= 0).any():
        raise MeasureError("time must be strictly increasing")
    return time, value


def _edges(edges, name):
    edges = numpy.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be 1-D")
    if not numpy.isfinite(edges).all():
        raise MeasureError(f"{name} edges hold NaN or inf")
    if (numpy.diff(edges) <= 0).any():
        raise MeasureError(f"{name} edges must be strictly increasing")
    return edges


def crossings(time, value, level, rising=True) -> numpy.ndarray:
    """Times (s) where value crosses level upwards (rising) or downwards.

    A sample equal to level counts as above it, so rising and falling
    crossings always alternate.
    """
    time, value = _waveform(time, value)
    above = value >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _rising_after(time, value, level, start):
    edges = crossings(time, value, level, rising=True)
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} rising crossings of {level:g} at or after {start:g} s, need two")
    return edges


def frequency(time, value, level, start=0.0) -> float:
    """Frequency (Hz) over the whole periods between the first and last rising crossing at or after start."""
    edges = _rising_after(time, value, level, start)
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def duty_cycle(time, value, level, start=0.0) -> float:
    """High time over period (fraction), over the whole periods from the first rising crossing at or after start."""
    time, value = _waveform(time, value)
    rises = _rising_after(time, value, level, start)
    falls = crossings(time, value, level, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]

    # crossings alternate, so every whole period holds exactly one fall
    high = numpy.sum(falls - rises[:-1])
    return float(high / (rises[-1] - rises[0]))


def _nearest(ref, fb):
    """Index of the fb edge nearest each ref edge; the earlier one on a tie."""
    if fb.size == 0:
        raise MeasureError("no fb edges")
    after = numpy.clip(numpy.searchsorted(fb, ref), 0, fb.size - 1)
    before = numpy.clip(after - 1, 0, fb.size - 1)
    return numpy.where(numpy.abs(fb[after] - ref) < numpy.abs(fb[before] - ref), after, before)


def phase_errors(ref_edges, fb_edges) -> numpy.ndarray:
    """fb minus ref (s) at each ref edge, taking the nearest fb edge; positive when fb lags ref.

    Raises MeasureError when a ref edge has no fb edge within half the mean ref period.
    """
    ref = _edges(ref_edges, "ref")
    fb = _edges(fb_edges, "fb")
    if ref.size < 2:
        raise MeasureError("need two ref edges for the ref period")

    half = numpy.mean(numpy.diff(ref)) / 2
    errors = fb[_nearest(ref, fb)] - ref
    lost = numpy.abs(errors) > half
    if lost.any():
        first = ref[numpy.argmax(lost)]
        raise MeasureError(f"{lost.sum()} ref edges without an fb edge within half a period, first at {first:g} s")
    return errors


def cycle_counts(ref_edges, out_edges) -> numpy.ndarray:
    """Number of out edges in each ref interval [ref_k, ref_k+1)."""
    ref = _edges(ref_edges, "ref")
    out = _edges(out_edges, "out")
    if ref.size < 2:
        raise MeasureError("need two ref edges for one interval")
    return numpy.diff(numpy.searchsorted(out, ref, side="left")).astype(int)


def lock_report(ref_edges, fb_edges, out_edges=None, ratio=32, cycles=20, band=2e-12) -> dict:
    """Lock verdict over the last `cycles` ref cycles, from rising edge times in seconds.

    Each cycle opens at a ref edge and takes the fb edge nearest to it, and its
    phase error is fb minus ref (positive when fb lags). Keys:

    locked          1 when no cycle slips, no feedback period miscounts and the
                    phase errors span no more than `band`, else 0
    phase_error_ps  mean phase error (ps)
    band_ps         max minus min phase error (ps)
    settle_ns       time from the first ref edge to the last one whose phase
                    error lies outside the final mean +- band/2 (ns), 0 when none does
    slips           cycles whose fb edge is not the one after the previous
                    cycle's: the error jumped by about a ref period, or an fb
                    edge was lost or added
    miscounts       feedback periods, one from each cycle's fb edge, that hold
                    other than `ratio` out edges or never close; 0 without out_edges

    Here a ref edge with no fb edge within half a period takes the nearest fb
    edge anyway, so an unlocked loop is reported rather than raised.
    """
    ref = _edges(ref_edges, "ref")
    fb = _edges(fb_edges, "fb")
    if cycles < 1:
        raise MeasureError("cycles must be at least one")
    if ref.size < cycles + 1:
        raise MeasureError(f"{ref.size} ref edges, need {cycles + 1} for {cycles} cycles")

    # Edges are paired with their nearest ref edge and never counted per ref interval, because an
    # error that crosses zero puts two fb edges into one ref interval and none into the next.
    openings = ref[:-1]
    nearest = _nearest(openings, fb)
    errors = fb[nearest] - openings
    window = errors[-cycles:]
    paired = nearest[-cycles:]
    slips = int(numpy.count_nonzero(numpy.diff(paired) != 1))

    miscounts = 0
    if out_edges is not None:
        out = _edges(out_edges, "out")
        periods = fb[paired[0]:paired[0] + cycles + 1]
        counts = cycle_counts(periods, out) if periods.size > 1 else numpy.zeros(0, dtype=int)
        miscounts = int(numpy.count_nonzero(counts != ratio)) + cycles - counts.size

    mean = float(numpy.mean(window))
    spread = float(window.max() - window.min())

    # settling
    outside = numpy.nonzero(numpy.abs(errors - mean) > band / 2)[0]
    settle = openings[outside[-1]] - ref[0] if outside.size else 0.0

    return {
        "locked": int(slips == 0 and miscounts == 0 and spread <= band),
        "phase_error_ps": mean * 1e12,
        "band_ps": spread * 1e12,
        "settle_ns": float(settle) * 1e9,
        "slips": slips,
        "miscounts": miscounts,
    }


def quadrature_error(time, i_value, q_value, start=0.0) -> float:
    """Lag of Q's fundamental behind I's, less 90 degrees, over whole periods of I from start.

    Both waveforms are differential (centred on zero). The fundamental is I's own frequency,
    from its rising zero crossings; each is projected onto cos and sin over the same whole
    periods, so the result is the phase of the fundamentals and not of single edges.
    """
    time, i_value = _waveform(time, i_value)
    _, q_value = _waveform(time, q_value)
    rises = _rising_after(time, i_value, 0.0, start)
    inside = (time >= rises[0]) & (time <= rises[-1])
    if inside.sum() < 8 * (rises.size - 1):
        raise MeasureError("fewer than eight samples a period between the first and last rise of I")
    t = time[inside]
    omega = 2 * numpy.pi * (rises.size - 1) / (rises[-1] - rises[0])
    cos, sin = numpy.cos(omega * t), numpy.sin(omega * t)
    i_phasor = numpy.trapezoid(i_value[inside] * cos, t) - 1j * numpy.trapezoid(i_value[inside] * sin, t)
    q_phasor = numpy.trapezoid(q_value[inside] * cos, t) - 1j * numpy.trapezoid(q_value[inside] * sin, t)
    if abs(i_phasor) == 0 or abs(q_phasor) == 0:
        raise MeasureError("no fundamental in I or Q")
    lag = numpy.degrees(numpy.angle(i_phasor / q_phasor))
    if not 0 < lag < 180:
        raise MeasureError(f"Q lags I by {lag:.1f} degrees, not by 0 to 180")
    return float(lag - 90.0)

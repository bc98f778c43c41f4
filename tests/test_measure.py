import math

import numpy
import pytest

from alcove.measure import (
    MeasureError,
    crossings,
    cycle_counts,
    duty_cycle,
    frequency,
    lock_report,
    phase_errors,
)

F_REF = 240e6
F_I = 3.84e9
F_VCO = 7.68e9
T_REF = 1 / F_REF
T_I = 1 / F_I
T_VCO = 1 / F_VCO
VDD = 1.2
EDGE = 30e-12
PS = 1e-12


def pulses(rises, falls, edge=EDGE, high=VDD):
    """Trapezoid from 0 to high whose mid-level crossings are exactly the given times."""
    corners = []
    for rise, fall in zip(rises, falls):
        corners += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    time = numpy.array([corner[0] for corner in corners])
    value = numpy.array([corner[1] for corner in corners])

    # extra samples between the corners, unevenly spaced
    fill = numpy.sort(numpy.concatenate([time[:-1] + fraction * numpy.diff(time) for fraction in (0.13, 0.61)]))
    dense = numpy.union1d(time, fill)
    return dense, numpy.interp(dense, time, value)


def clock(frequency_hz, duty, cycles, delay=100e-12):
    rises = delay + numpy.arange(cycles) / frequency_hz
    return pulses(rises, rises + duty / frequency_hz)


def reference(cycles, delay=1e-9):
    return delay + numpy.arange(cycles + 1) * T_REF


def vco_edges(ref, period=T_VCO):
    # a third of a period past every ref edge, so no edge sits on an interval boundary
    count = int(round((ref[-1] - ref[0]) / period)) + 4
    return ref[0] - period + period / 3 + numpy.arange(count) * period


def loop(errors_ps, period=T_VCO):
    """Ref, fb and out edges of a loop whose fb edge trails each ref edge by errors_ps."""
    errors = numpy.asarray(errors_ps) * PS
    ref = reference(len(errors))
    fb = ref + numpy.append(errors, errors[-1])
    return ref, fb, vco_edges(ref, period)


# crossings


def test_crossings_rising_and_falling():
    time, value = clock(F_I, 0.4, 6)
    rises = 100e-12 + numpy.arange(6) * T_I

    numpy.testing.assert_allclose(crossings(time, value, VDD / 2), rises, rtol=0, atol=1e-18)
    numpy.testing.assert_allclose(crossings(time, value, VDD / 2, rising=False), rises + 0.4 * T_I, rtol=0, atol=1e-18)


def test_crossings_interpolate_off_centre():
    time, value = clock(F_I, 0.4, 3)
    rises = 100e-12 + numpy.arange(3) * T_I

    # a quarter of the way up a 30 ps ramp is 7.5 ps before its middle
    numpy.testing.assert_allclose(crossings(time, value, 0.3), rises - 7.5e-12, rtol=0, atol=1e-18)
    numpy.testing.assert_allclose(
        crossings(time, value, 0.3, rising=False), rises + 0.4 * T_I + 7.5e-12, rtol=0, atol=1e-18
    )


def test_crossings_sample_on_level_counts_once():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * PS
    value = numpy.array([0.0, 0.6, 1.2, 0.6, 0.0, 0.6])

    numpy.testing.assert_allclose(crossings(time, value, 0.6), [1 * PS, 5 * PS])
    numpy.testing.assert_allclose(crossings(time, value, 0.6, rising=False), [3 * PS])


def test_crossings_none():
    time = numpy.linspace(0, 1e-9, 11)
    assert crossings(time, numpy.full(11, 0.2), 0.6).size == 0


@pytest.mark.parametrize(
    "time, value",
    [
        ([0.0, 1e-12, 2e-12], [0.0, 1.0]),
        ([0.0], [0.0]),
        ([0.0, 2e-12, 1e-12], [0.0, 1.0, 0.0]),
        ([0.0, 1e-12, 1e-12], [0.0, 1.0, 0.0]),
        ([0.0, 1e-12, 2e-12], [0.0, numpy.nan, 0.0]),
    ],
    ids=["length", "one-sample", "time-back", "time-repeat", "nan"],
)
def test_crossings_bad_input(time, value):
    with pytest.raises(MeasureError):
        crossings(numpy.array(time), numpy.array(value), 0.5)


# frequency


@pytest.mark.parametrize("frequency_hz", [F_I, F_VCO, F_REF])
def test_frequency(frequency_hz):
    time, value = clock(frequency_hz, 0.5, 12)
    assert frequency(time, value, VDD / 2) == pytest.approx(frequency_hz, rel=1e-9)


def test_frequency_start_skips_early_cycles():
    slow = 100e-12 + numpy.arange(4) * 2 * T_I
    fast = slow[-1] + 2 * T_I + numpy.arange(10) * T_I
    rises = numpy.concatenate([slow, fast])
    time, value = pulses(rises, rises + 0.3 * T_I)

    assert frequency(time, value, VDD / 2, start=fast[0]) == pytest.approx(F_I, rel=1e-9)
    assert frequency(time, value, VDD / 2, start=fast[0] - 1e-12) == pytest.approx(F_I, rel=1e-9)
    assert frequency(time, value, VDD / 2) < 0.8 * F_I


def test_frequency_needs_two_rises():
    time, value = clock(F_I, 0.5, 3)
    with pytest.raises(MeasureError):
        frequency(time, value, VDD / 2, start=100e-12 + 1.5 * T_I)
    with pytest.raises(MeasureError):
        frequency(time, value, 2 * VDD)


# duty cycle


@pytest.mark.parametrize("duty", [0.4, 0.47, 0.55])
def test_duty_cycle(duty):
    time, value = clock(F_I, duty, 10)
    assert duty_cycle(time, value, VDD / 2) == pytest.approx(duty, abs=1e-9)
    assert duty_cycle(time, VDD - value, VDD / 2) == pytest.approx(1 - duty, abs=1e-9)


def test_duty_cycle_sine():
    time = numpy.linspace(0, 8 * T_I, 8 * 4000 + 1)
    value = numpy.sin(2 * math.pi * F_I * time)

    # above 0.5 from 30 to 150 degrees
    assert duty_cycle(time, value, 0.5) == pytest.approx(1 / 3, abs=1e-5)
    assert duty_cycle(time, value, -0.5) == pytest.approx(2 / 3, abs=1e-5)


def test_duty_cycle_start():
    early = 100e-12 + numpy.arange(4) * T_I
    late = early[-1] + T_I + numpy.arange(8) * T_I
    rises = numpy.concatenate([early, late])
    falls = numpy.concatenate([early + 0.2 * T_I, late + 0.45 * T_I])
    time, value = pulses(rises, falls)

    assert duty_cycle(time, value, VDD / 2, start=late[0]) == pytest.approx(0.45, abs=1e-9)
    assert duty_cycle(time, value, VDD / 2) < 0.4


def test_duty_cycle_needs_a_whole_period():
    time, value = clock(F_I, 0.5, 1)
    with pytest.raises(MeasureError):
        duty_cycle(time, value, VDD / 2)


# phase errors


@pytest.mark.parametrize("offset_ps", [12.0, -12.0, 0.4, -0.4])
def test_phase_error_sign(offset_ps):
    ref = reference(10)
    errors = phase_errors(ref, ref + offset_ps * PS)

    numpy.testing.assert_allclose(errors, numpy.full(11, offset_ps * PS), rtol=1e-9, atol=1e-20)


def test_phase_errors_follow_each_edge():
    offsets = numpy.array([5.0, -3.0, 8.0, 0.0, -11.0, 2.5]) * PS
    ref = reference(5)

    numpy.testing.assert_allclose(phase_errors(ref, ref + offsets), offsets, rtol=1e-9, atol=1e-20)
    numpy.testing.assert_allclose(phase_errors(ref, ref + offsets[::-1]), offsets[::-1], rtol=1e-9, atol=1e-20)


@pytest.mark.parametrize("early_ps, late_ps, expected_ps", [(-30, 10, 10), (-10, 30, -10)])
def test_phase_error_takes_nearest_fb(early_ps, late_ps, expected_ps):
    ref = reference(6)
    fb = numpy.sort(numpy.concatenate([ref + early_ps * PS, ref + late_ps * PS]))

    numpy.testing.assert_allclose(phase_errors(ref, fb), numpy.full(7, expected_ps * PS), rtol=1e-9)


def test_phase_error_fb_extra_edges_between():
    ref = reference(4)
    fb = numpy.sort(numpy.concatenate([ref + 7 * PS, ref + T_REF / 2 + 0.1 * T_REF]))

    numpy.testing.assert_allclose(phase_errors(ref, fb[:-1]), numpy.full(5, 7 * PS), rtol=1e-9)


@pytest.mark.parametrize("offset", [0.6 * T_REF, -0.6 * T_REF])
def test_phase_error_fb_too_far(offset):
    ref = reference(8)
    fb = ref + 5 * PS
    fb[4] = ref[4] + offset
    fb = numpy.sort(fb)

    with pytest.raises(MeasureError):
        phase_errors(ref, fb)


def test_phase_error_fb_stops():
    ref = reference(8)
    with pytest.raises(MeasureError):
        phase_errors(ref, ref[:5] + 5 * PS)


@pytest.mark.parametrize(
    "ref, fb",
    [([1e-9], [1e-9]), ([1e-9, 5e-9], []), ([5e-9, 1e-9], [1e-9, 5e-9]), ([1e-9, 5e-9], [5e-9, 1e-9])],
    ids=["one-ref", "no-fb", "ref-back", "fb-back"],
)
def test_phase_error_bad_edges(ref, fb):
    with pytest.raises(MeasureError):
        phase_errors(numpy.array(ref), numpy.array(fb))


# cycle counts


@pytest.mark.parametrize("period, expected", [(T_I, 16), (T_VCO, 32)])
def test_cycle_counts(period, expected):
    ref = reference(12)
    counts = cycle_counts(ref, vco_edges(ref, period))

    assert counts.dtype.kind == "i"
    numpy.testing.assert_array_equal(counts, numpy.full(12, expected))


def test_cycle_counts_missing_and_extra_edge():
    ref = reference(6)
    out = vco_edges(ref)
    missing = out[numpy.argmin(numpy.abs(out - (ref[2] + T_REF / 2)))]
    out = numpy.setdiff1d(out, [missing])
    out = numpy.sort(numpy.append(out, ref[4] + T_REF / 2 + T_VCO / 10))

    numpy.testing.assert_array_equal(cycle_counts(ref, out), [32, 32, 31, 32, 33, 32])


@pytest.mark.parametrize(
    "out_ps, expected",
    [([0.0, 5.0, 15.0], [2, 1]), ([5.0, 10.0, 15.0], [1, 2]), ([0.0, 5.0, 10.0, 15.0, 20.0], [2, 2])],
)
def test_cycle_counts_interval_is_half_open(out_ps, expected):
    ref = numpy.array([0.0, 10.0, 20.0]) * PS

    numpy.testing.assert_array_equal(cycle_counts(ref, numpy.array(out_ps) * PS), expected)


def test_cycle_counts_needs_two_ref_edges():
    with pytest.raises(MeasureError):
        cycle_counts(numpy.array([1e-9]), numpy.array([1e-9, 2e-9]))


# lock report


def alternating(mean_ps, swing_ps, count):
    return mean_ps + swing_ps * (-1.0) ** numpy.arange(count)


@pytest.mark.parametrize("mean_ps", [3.0, -3.0])
def test_lock_report_locked(mean_ps):
    report = lock_report(*loop(alternating(mean_ps, 0.4, 40)))

    assert report["locked"] == 1
    assert report["miscounts"] == 0
    assert report["phase_error_ps"] == pytest.approx(mean_ps, abs=1e-6)
    assert report["band_ps"] == pytest.approx(0.8, abs=1e-6)
    assert report["settle_ns"] == pytest.approx(0.0, abs=1e-9)


def test_lock_report_ratio_of_i():
    ref, fb, _ = loop(alternating(3.0, 0.4, 40))
    i_edges = vco_edges(ref, T_I)

    assert lock_report(ref, fb, i_edges, ratio=16)["locked"] == 1
    report = lock_report(ref, fb, i_edges)
    assert report["locked"] == 0
    assert report["miscounts"] == 20


@pytest.mark.parametrize("extra", [False, True], ids=["missing", "extra"])
def test_lock_report_single_miscount(extra):
    ref, fb, out = loop(alternating(3.0, 0.4, 40))
    middle = ref[-5] + T_REF / 2
    if extra:
        out = numpy.sort(numpy.append(out, middle + T_VCO / 10))
    else:
        out = numpy.delete(out, numpy.argmin(numpy.abs(out - middle)))
    report = lock_report(ref, fb, out)

    assert report["locked"] == 0
    assert report["miscounts"] == 1
    assert report["band_ps"] == pytest.approx(0.8, abs=1e-6)


def test_lock_report_miscount_before_window():
    ref, fb, out = loop(alternating(3.0, 0.4, 40))
    out = numpy.delete(out, numpy.argmin(numpy.abs(out - (ref[5] + T_REF / 2))))
    report = lock_report(ref, fb, out)

    assert report["locked"] == 1
    assert report["miscounts"] == 0


def test_lock_report_without_out_edges_counts_nothing():
    ref, fb, _ = loop(alternating(-0.5, 0.4, 40))
    report = lock_report(ref, fb)

    assert report["locked"] == 1
    assert report["miscounts"] == 0
    assert report["slips"] == 0


@pytest.mark.parametrize("mean_ps", [0.3, -0.3])
def test_lock_report_error_through_zero_counts_per_feedback_period(mean_ps):
    ref, fb, out = loop(alternating(mean_ps, 0.5, 40))
    report = lock_report(ref, fb, out)

    assert report["locked"] == 1
    assert report["miscounts"] == 0
    assert report["slips"] == 0


def test_lock_report_feedback_period_that_never_closes():
    ref, fb, out = loop(alternating(3.0, 0.4, 40))
    report = lock_report(ref, fb[:-1], out)

    assert report["locked"] == 0
    assert report["miscounts"] == 1
    assert report["slips"] == 0


@pytest.mark.parametrize("lost", [False, True], ids=["added", "lost"])
def test_lock_report_slip(lost):
    ref, fb, out = loop(alternating(3.0, 0.4, 40))
    if lost:
        fb = numpy.delete(fb, 30)
    else:
        fb = numpy.sort(numpy.append(fb, ref[30] + T_REF / 2))
    report = lock_report(ref, fb)

    assert report["locked"] == 0
    assert report["slips"] == 1


@pytest.mark.parametrize("step_ps", [0.2, -0.2])
def test_lock_report_drift_out_of_band(step_ps):
    errors = numpy.full(40, 3.0)
    errors[20:] = 3.0 + step_ps * numpy.arange(20)
    report = lock_report(*loop(errors))

    assert report["locked"] == 0
    assert report["miscounts"] == 0
    assert report["band_ps"] == pytest.approx(3.8, abs=1e-6)
    assert report["phase_error_ps"] == pytest.approx(3.0 + step_ps * 9.5, abs=1e-6)


@pytest.mark.parametrize("step_ps", [0.05, -0.05])
def test_lock_report_slow_drift_inside_band(step_ps):
    errors = 3.0 + step_ps * numpy.arange(40)
    report = lock_report(*loop(errors))

    assert report["locked"] == 1
    assert report["band_ps"] == pytest.approx(0.95, abs=1e-6)


@pytest.mark.parametrize("amplitude_ps", [40.0, -40.0])
def test_lock_report_settle(amplitude_ps):
    # ringing decays by 0.7 a cycle, so it last exceeds 1 ps at cycle 10 (40 * 0.7**10 = 1.13)
    errors = 2.5 + amplitude_ps * (-0.7) ** numpy.arange(60)
    report = lock_report(*loop(errors))

    assert report["locked"] == 1
    assert report["settle_ns"] == pytest.approx(10 * T_REF * 1e9, rel=1e-9)
    assert report["phase_error_ps"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("excursion_ps", [1.5, -1.5])
def test_lock_report_settle_single_late_excursion(excursion_ps):
    errors = numpy.full(60, 2.0)
    errors[33] = 2.0 + excursion_ps
    report = lock_report(*loop(errors))

    assert report["locked"] == 1
    assert report["settle_ns"] == pytest.approx(33 * T_REF * 1e9, rel=1e-9)


def test_lock_report_settle_without_early_fb():
    ref, fb, out = loop(numpy.full(40, 4.0))
    report = lock_report(ref, fb[6:], out)

    assert report["locked"] == 1
    assert report["settle_ns"] == pytest.approx(5 * T_REF * 1e9, rel=1e-9)


def test_lock_report_band_argument():
    ref, fb, out = loop(alternating(3.0, 0.75, 40))

    assert lock_report(ref, fb, out)["locked"] == 1
    assert lock_report(ref, fb, out, band=1e-12)["locked"] == 0


def test_lock_report_cycles_argument():
    errors = numpy.full(40, 3.0)
    errors[25] = 9.0
    ref, fb, out = loop(errors)

    assert lock_report(ref, fb, out, cycles=10)["locked"] == 1
    assert lock_report(ref, fb, out, cycles=20)["locked"] == 0


def test_lock_report_needs_enough_ref_edges():
    ref, fb, out = loop(numpy.full(20, 3.0))
    assert lock_report(ref, fb, out)["locked"] == 1

    with pytest.raises(MeasureError):
        lock_report(ref[1:], fb, out)
    with pytest.raises(MeasureError):
        lock_report(ref, fb, out, cycles=21)

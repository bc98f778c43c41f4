from pathlib import Path

import numpy
import pytest

from alcove.blockfit import (
    FitError,
    alignment_shift,
    band_law,
    crossing_offset,
    curve_with_drift,
    divide_time,
    filter_elements,
    over_bound,
    placed_kit_cells,
    polynomial,
    pulse_width,
    quadratic,
    read_columns,
    release_figures,
    release_summary,
    resistance_at,
    slope,
    step_delay,
    subcircuits,
    threshold,
    wire_capacitance,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12
NS = 1e-9


# tables
def test_columns_by_name():
    table = read_columns(CASES / "blockfit_sweep.txt", ["v(hi)", "i(vout)"])
    assert table["scale"] == pytest.approx([0.3, 0.35, 0.4])
    assert table["i(vout)"] == pytest.approx([260e-6, 261e-6, 262e-6])
    assert table["v(hi)"] == pytest.approx([0, 0, 1.2])


def test_garbled_table_fails():
    with pytest.raises(FitError, match="columns"):
        read_columns(CASES / "blockfit_garbled.txt", ["i(vout)"])


def test_missing_column_and_file_fail():
    with pytest.raises(FitError, match="no column"):
        read_columns(CASES / "blockfit_sweep.txt", ["v(lo)"])
    with pytest.raises(FitError, match="cannot read"):
        read_columns(CASES / "blockfit_absent.txt", ["v(hi)"])


# oscillator curve
def staircase():
    offset = numpy.array([0, 0.05, -0.05, 0.1, -0.1, 0, 0.32, -0.28])
    elapsed = numpy.arange(offset.size) * 6 * NS
    return offset, elapsed


def test_cubic_and_drift_recovered():
    offset, elapsed = staircase()
    truth = [7.68e9, 1.5e9, -0.4e9, 0.2e9]
    frequency = numpy.polynomial.polynomial.polyval(offset, truth) + 2e14 * elapsed
    coefficients, drift = curve_with_drift(offset, frequency, elapsed, 3)
    assert coefficients == pytest.approx(truth, rel=1e-6)
    assert drift == pytest.approx(2e14, rel=1e-6)


def test_curve_needs_enough_points():
    offset, elapsed = staircase()
    with pytest.raises(FitError, match="points"):
        curve_with_drift(offset[:5], offset[:5], elapsed[:5], 3)
    garbled = offset.copy()
    garbled[2] = numpy.nan
    with pytest.raises(FitError, match="NaN"):
        curve_with_drift(offset, garbled, elapsed, 3)


def test_lock_point_and_slope():
    coefficients = [7.60e9, 1.6e9, 0, 0]
    assert crossing_offset(coefficients, 7.68e9, -0.3, 0.3) == pytest.approx(0.05)
    assert slope([1.0, 2.0, 3.0], 0.5) == pytest.approx(5.0)
    assert polynomial([1.0, 2.0, 3.0], 0.5) == pytest.approx(2.75)


@pytest.mark.parametrize("roots, nearest", [((-0.1, 0.2), -0.1), ((-0.2, 0.1), 0.1)])
def test_lock_point_nearest_zero(roots, nearest):
    # (d - a)(d - b) shifted up by the target, so the curve meets it at both roots
    a, b = roots
    coefficients = [a * b + 5.0, -(a + b), 1.0]
    assert crossing_offset(coefficients, 5.0, -0.3, 0.3) == pytest.approx(nearest)


def test_lock_point_outside_window_fails():
    with pytest.raises(FitError, match="does not reach"):
        crossing_offset([7.0e9, 1e9], 7.68e9, -0.3, 0.3)


# bands
def test_band_law():
    codes = numpy.array([0, 9, 10, 31])
    frequencies = (2.0e-20 + 0.05e-20 * codes) ** -0.5
    a, s = band_law(codes, frequencies)
    assert a == pytest.approx(2.0e-20, rel=1e-9)
    assert s == pytest.approx(0.05e-20, rel=1e-9)


def test_band_law_rejects_bad_input():
    with pytest.raises(FitError, match="distinct"):
        band_law([9, 9], [7.6e9, 7.7e9])
    with pytest.raises(FitError, match="positive"):
        band_law([0, 31], [8.5e9, -6.7e9])


# pump and preset
def test_quadratic():
    x = numpy.linspace(-0.3, 0.3, 13)
    assert quadratic(x, 263e-6 + 41e-6 * x - 104e-6 * x ** 2) == pytest.approx((263e-6, 41e-6, -104e-6), rel=1e-9)
    with pytest.raises(FitError):
        quadratic(x[:3], x[:3])


def test_preset_resistance():
    voltage = numpy.linspace(0.57, 0.63, 13)
    current = (0.6 - voltage) / 3800
    assert resistance_at(voltage, current, 0.6) == pytest.approx(3800, rel=1e-9)


def test_preset_resistance_wrong_sign_fails():
    voltage = numpy.linspace(0.57, 0.63, 13)
    with pytest.raises(FitError, match="oppose"):
        resistance_at(voltage, (voltage - 0.6) / 3800, 0.6)
    with pytest.raises(FitError, match="fewer"):
        resistance_at(voltage, voltage, 0.9)


# filter
def admittance(frequency, resistance, c1, c2):
    omega = 2j * numpy.pi * frequency
    return omega * c2 + 1 / (resistance + 1 / (omega * c1))


def test_filter_elements_recovered():
    frequency = numpy.logspace(3, 9, 121)
    resistance, c1, c2 = filter_elements(frequency, admittance(frequency, 9.32e3, 24.0e-12, 0.83e-12))
    assert resistance == pytest.approx(9.32e3, rel=1e-4)
    assert c1 == pytest.approx(24.0e-12, rel=1e-4)
    assert c2 == pytest.approx(0.83e-12, rel=1e-4)


def test_filter_swapped_capacitors_recovered():
    frequency = numpy.logspace(3, 9, 121)
    resistance, c1, c2 = filter_elements(frequency, admittance(frequency, 4.0e3, 0.83e-12, 24.0e-12))
    assert (resistance, c1, c2) == pytest.approx((4.0e3, 0.83e-12, 24.0e-12), rel=1e-4)


def test_filter_rejects_other_networks():
    frequency = numpy.logspace(3, 9, 121)
    with pytest.raises(FitError, match="not an R-C1"):
        filter_elements(frequency, numpy.full(frequency.size, 1e-3 + 0j))
    garbled = admittance(frequency, 9.32e3, 24.0e-12, 0.83e-12)
    garbled[5] = numpy.nan
    with pytest.raises(FitError, match="finite"):
        filter_elements(frequency, garbled)


# vtune monitor
def comparator(level, rising, falling, upward):
    """Output of a comparator with hysteresis in a sweep: high above rising going up, low below falling going down."""
    return numpy.where(level >= rising, 1.2, 0.0) if upward else numpy.where(level > falling, 1.2, 0.0)


def test_thresholds_of_a_hysteresis_sweep():
    up = numpy.arange(0.700, 0.8001, 0.001)
    down = up[::-1]
    assert threshold(up, comparator(up, 0.7555, 0.7415, True), 0.6) == pytest.approx(0.7555, abs=0.001)
    assert threshold(down, comparator(down, 0.7555, 0.7415, False), 0.6) == pytest.approx(0.7415, abs=0.001)


def test_threshold_must_cross_once():
    level = numpy.linspace(0.4, 0.5, 101)
    with pytest.raises(FitError, match="0 times"):
        threshold(level, numpy.zeros(level.size), 0.6)
    chatter = numpy.where((level > 0.44) & (level < 0.46), 1.2, 0.0)
    with pytest.raises(FitError, match="2 times"):
        threshold(level, chatter, 0.6)


# detector reset pulse
def pulses(width, starts, edge=20 * PS):
    time = numpy.arange(0, 20 * NS, 2 * PS)
    value = numpy.zeros(time.size)
    for start in starts:
        value = numpy.maximum(value, numpy.clip(numpy.minimum(time - start, start + width + edge - time) / edge, 0, 1))
    return time, 1.2 * value


def test_pulse_width():
    time, value = pulses(350 * PS, [4 * NS, 8.1667 * NS, 12.333 * NS])
    assert pulse_width(time, value, 0.6, 3 * NS) == pytest.approx(350 * PS, abs=1 * PS)


def test_pulse_width_needs_whole_pulses():
    time, value = pulses(350 * PS, [4 * NS])
    with pytest.raises(FitError, match="1 whole pulses"):
        pulse_width(time, value, 0.6, 3 * NS)


# feedback divider release
FB_PERIOD = 4.1667 * NS


def release_case(latencies, early=0.6 * NS):
    ref = numpy.arange(1, 40) * FB_PERIOD + 0.1 * NS
    rises, fb = [], []
    for index, latency in enumerate(latencies):
        edge = ref[2 + 8 * index]
        rises.append(edge + 0.25 * NS)
        if early is not None:
            fb.append(edge + early)
        fb += [edge + FB_PERIOD + latency, edge + 2 * FB_PERIOD + latency]
    return ref, numpy.array(rises), numpy.array(fb)


def test_release_figures():
    figures = release_figures(*release_case([0.55 * NS, 0.89 * NS]), FB_PERIOD)
    assert figures[0] == pytest.approx((0.6 * NS, 0.55 * NS))
    assert figures[1] == pytest.approx((0.6 * NS, 0.89 * NS))


def test_release_without_early_edge():
    figures = release_figures(*release_case([0.7 * NS], early=None), FB_PERIOD)
    assert figures[0][0] is None
    assert figures[0][1] == pytest.approx(0.7 * NS)


@pytest.mark.parametrize("latencies", [(0.56, 0.89, 0.76), (0.89, 0.76, 0.56)])
def test_release_summary_both_orders(latencies):
    figures = [(early * NS, late * NS) for early, late in zip((0.60, 0.86, 0.76), latencies)]
    low, high, early = release_summary(figures)
    assert low == pytest.approx(0.56 * NS)
    assert high == pytest.approx(0.89 * NS)
    assert early == pytest.approx(0.74 * NS)


def test_release_garbled_fails():
    ref, rises, fb = release_case([0.55 * NS])
    with pytest.raises(FitError, match="increasing"):
        release_figures(ref, rises, fb[::-1], FB_PERIOD)
    with pytest.raises(FitError, match="no release"):
        release_summary([])
    with pytest.raises(FitError, match="no early edge"):
        release_summary([(None, 0.5 * NS)])


# wake-up
OSCILLATOR = 1 / 7.68e9


def waking(start, stop=25 * NS):
    """Noise-like ripple at the oscillator's rate until start, then a divided sine growing to full swing in 1 ns."""
    time = numpy.arange(0, stop, 2 * PS)
    ripple = 0.01 * numpy.sin(2 * numpy.pi * time / OSCILLATOR)
    grow = numpy.clip((time - start) / NS, 0, 1)
    divided = 1.3 * grow * numpy.sin(2 * numpy.pi * (time - start) / (2 * OSCILLATOR))
    return time, numpy.where(time < start, ripple, divided)


def test_divide_time():
    time, value = waking(10 * NS)
    enable = 0.5 * NS
    found = divide_time(time, value, OSCILLATOR, enable)
    # the first period whose peak reaches 90% of the final one starts a little under 1 ns after the start
    assert 10 * NS - enable + 0.5 * NS < found < 10 * NS - enable + 1.1 * NS


def test_divide_time_fails_without_division():
    time = numpy.arange(0, 25 * NS, 2 * PS)
    with pytest.raises(FitError, match="does not divide"):
        divide_time(time, numpy.sin(2 * numpy.pi * time / OSCILLATOR), OSCILLATOR, 0.5 * NS)
    time, value = waking(23 * NS)
    with pytest.raises(FitError, match="divided periods"):
        divide_time(time, value, OSCILLATOR, 0.5 * NS)


# wire load
def test_wire_capacitance():
    text = (CASES / "blockfit_top.spice").read_text()
    assert wire_capacitance(text, "top", "vtune") == pytest.approx(25e-15)
    assert wire_capacitance(text, "other", "vtune") == pytest.approx(1e-12)
    with pytest.raises(FitError, match="no wire load"):
        wire_capacitance(text, "top", "fb")
    with pytest.raises(FitError, match="no subcircuit"):
        wire_capacitance(text, "alcove", "vtune")


# oscillator current over the window
def test_current_cubic_keeps_the_slope_at_v0():
    offset, elapsed = staircase()
    truth = [-0.05e-6, 2.7e-6, 12e-6, -60e-6]
    current = numpy.polynomial.polynomial.polyval(offset, truth) - 1e1 * elapsed
    coefficients, drift = curve_with_drift(offset, current, elapsed, 3)
    assert coefficients == pytest.approx(truth, rel=1e-6, abs=1e-15)
    assert slope(coefficients, 0.0) == pytest.approx(2.7e-6, rel=1e-6)
    assert drift == pytest.approx(-10, rel=1e-6)


# static run alignment
@pytest.mark.parametrize("ref_first, expected", [(4.0 * NS, 1.5867 * NS), (6.0 * NS, -0.4133 * NS)])
def test_alignment_shift_either_side(ref_first, expected):
    ref = ref_first + numpy.arange(4) * FB_PERIOD
    fb = 1.42 * NS + numpy.arange(5) * FB_PERIOD
    shift, target = alignment_shift(ref, fb, 3 * NS)
    assert target == pytest.approx(1.42 * NS + FB_PERIOD)
    assert shift == pytest.approx(expected, abs=0.01 * PS)


def test_alignment_shift_garbled_fails():
    with pytest.raises(FitError, match="increasing"):
        alignment_shift([4 * NS, 2 * NS], [1 * NS, 5 * NS], 0)
    with pytest.raises(FitError, match="no fb edge"):
        alignment_shift([4 * NS], [1 * NS], 3 * NS)


# monitor delay
def ramp(at, delay, rising, stop=300 * NS, edge=0.5 * NS):
    time = numpy.arange(0, stop, 0.1 * NS)
    share = numpy.clip((time - at - delay) / edge + 0.5, 0, 1)
    return time, 1.2 * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", [True, False])
def test_step_delay(rising):
    time, output = ramp(100 * NS, 48 * NS, rising)
    assert step_delay(time, output, 100 * NS, 0.6, rising) == pytest.approx(48 * NS, abs=0.01 * NS)


def test_step_delay_wrong_direction_or_none_fails():
    time, output = ramp(100 * NS, 48 * NS, True)
    with pytest.raises(FitError, match="does not fall"):
        step_delay(time, output, 100 * NS, 0.6, False)
    with pytest.raises(FitError, match="does not rise"):
        step_delay(time, output, 200 * NS, 0.6, True)


# fail flag against its bound
def test_over_bound():
    assert over_bound(1, 900.0, 1000) == pytest.approx(-100)
    assert over_bound(1, 1100.0, 1000) == pytest.approx(100)
    assert over_bound(0, -1.0, 1000) == pytest.approx(1000)
    with pytest.raises(FitError, match="rose at"):
        over_bound(1, -1.0, 1000)
    with pytest.raises(FitError, match="positive"):
        over_bound(1, 10.0, 0)


# kit cells for the blocks
def test_kit_cells_of_a_block():
    text = (CASES / "blockfit_kit.spice").read_text()
    assert placed_kit_cells(text) == ["sg13g2_buf_8", "sg13g2_inv_1"]
    cells = subcircuits(text, ["sg13g2_buf_8"])
    assert cells.startswith(".subckt sg13g2_buf_8 X A VDD VSS")
    assert cells.rstrip().endswith(".ends")
    assert "sg13g2_inv_1" not in cells


def test_kit_cell_missing_or_unclosed_fails():
    text = (CASES / "blockfit_kit.spice").read_text()
    with pytest.raises(FitError, match="no subcircuit sg13g2_buf_16"):
        subcircuits(text, ["sg13g2_buf_16"])
    with pytest.raises(FitError, match="no .ends"):
        subcircuits(text, ["sg13g2_inv_1"])

from pathlib import Path

import numpy
import pytest

from alcove.loopcheck import (
    average,
    correction,
    feedback_counts,
    largest_gap,
    peak,
    mean_frequency,
    start_state,
    steady_edge,
    whole_periods,
)
from alcove.measure import MeasureError, crossings, cycle_counts, lock_report

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PERIOD = 1 / 240e6


def read_case(name):
    """Edge lists of a hand-made case: ref, fb and vtune lines, and oscillator trains (start, period, count)."""
    case = {"osc": []}
    for line in (CASES / name).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], [float(word) for word in words[1:]]
        if key == "osc_train":
            start, period, count = values
            case["osc"] += list(start + period * numpy.arange(int(count)))
        elif key in ("ref", "fb", "vtune", "kvco"):
            case[key] = numpy.array(values)
        else:
            raise ValueError(f"{name}: unknown line {key}")
    for key in ("ref", "fb"):
        if key in case:
            case[key] = case[key] * NS
    case["osc"] = numpy.array(case["osc"]) * NS
    return case


def judge(name):
    case = read_case(name)
    return correction(case["ref"], case["fb"], case["osc"], case["vtune"], case["kvco"][0], 10, 32)


def test_pull_in_is_right():
    verdict = judge("lock_pull_in.txt")
    assert verdict["count_ok"] == 1
    assert verdict["sign_ok"] == 1
    assert verdict["first_error"] == pytest.approx(100e-12, abs=0.01e-12)
    assert verdict["last_error"] == pytest.approx(10e-12, abs=0.01e-12)
    assert verdict["vtune_change"] == pytest.approx(0.009, abs=1e-9)


def test_wrong_sign_is_caught():
    verdict = judge("lock_wrong_sign.txt")
    assert verdict["count_ok"] == 1
    assert verdict["sign_ok"] == 0


def test_negative_kvco_turns_the_sign():
    case = read_case("lock_wrong_sign.txt")
    verdict = correction(case["ref"], case["fb"], case["osc"], case["vtune"], -3.0e8, 10, 32)
    assert verdict["sign_ok"] == 1


def test_feedback_leading_needs_the_other_sign():
    case = read_case("lock_pull_in.txt")

    # ref and fb swapped: fb now leads by 100 ps, so a rising vtune is wrong
    fb = numpy.append(case["ref"], case["ref"][-1] + PERIOD)
    verdict = correction(case["fb"][:10], fb, case["osc"], case["vtune"], case["kvco"][0], 10, 32)
    assert verdict["first_error"] == pytest.approx(-100e-12, abs=0.01e-12)
    assert verdict["sign_ok"] == 0


def test_growing_error_is_caught():
    verdict = judge("lock_growing.txt")
    assert verdict["count_ok"] == 1
    assert verdict["sign_ok"] == 0
    assert verdict["last_error"] > verdict["first_error"]


def test_miscount_is_caught():
    verdict = judge("lock_miscount.txt")
    assert verdict["count_ok"] == 0
    assert verdict["sign_ok"] == 1


def test_counts_per_feedback_period():
    case = read_case("lock_miscount.txt")
    counts = feedback_counts(case["fb"], case["osc"], case["ref"][0], 10)
    assert list(counts) == [32, 32, 32, 32, 33, 32, 32, 32, 32, 32]


def test_counts_need_enough_periods():
    case = read_case("lock_pull_in.txt")
    with pytest.raises(MeasureError):
        feedback_counts(case["fb"], case["osc"], case["ref"][0], 11)


def test_steady_edge_skips_the_early_release_edge():
    edges = read_case("lock_release.txt")["fb"]
    assert steady_edge(edges, PERIOD) == pytest.approx(8.93 * NS)
    assert steady_edge(edges, PERIOD, after=9 * NS) == pytest.approx(13.09667 * NS)
    assert steady_edge(edges, PERIOD, after=22 * NS) is None


def test_steady_edge_needs_the_whole_period():
    edges = numpy.array([3.43, 8.93, 13.2]) * NS
    assert steady_edge(edges, PERIOD) is None


def test_garbled_case_fails():
    with pytest.raises(MeasureError):
        judge("lock_garbled.txt")


@pytest.mark.parametrize("edges", [[1e-9, 0.5e-9, 6e-9], [1e-9, numpy.nan, 6e-9]], ids=["backwards", "nan"])
def test_steady_edge_bad_input(edges):
    with pytest.raises(MeasureError):
        steady_edge(numpy.array(edges), PERIOD)


# settling run: slips judged from the phase error's continuity


def settle(name):
    case = read_case(name)
    return case, lock_report(case["ref"], case["fb"], cycles=20, band=2e-12)


@pytest.mark.parametrize("name", ["lock_settle_falling.txt", "lock_settle_rising.txt"])
def test_settled_error_through_zero_is_locked(name):
    case, report = settle(name)
    assert report["locked"] == 1
    assert report["slips"] == 0
    assert report["miscounts"] == 0
    assert report["phase_error_ps"] == pytest.approx(-0.5, abs=1e-3)
    assert report["band_ps"] == pytest.approx(1.2, abs=1e-3)

    # counted per reference interval, the crossing gives an interval with two edges or none
    assert set(cycle_counts(case["ref"], case["fb"])[-20:]) != {1}


def test_real_slip_is_not_locked():
    _, report = settle("lock_settle_slip.txt")
    assert report["locked"] == 0
    assert report["slips"] == 1
    assert report["band_ps"] == pytest.approx(PERIOD * 1e12, rel=1e-3)


def test_added_feedback_edge_is_not_locked():
    _, report = settle("lock_settle_extra.txt")
    assert report["locked"] == 0
    assert report["slips"] == 1
    assert report["band_ps"] == pytest.approx(0.6, abs=1e-3)
    assert report["phase_error_ps"] == pytest.approx(-0.5, abs=1e-3)


def test_garbled_settling_case_fails():
    with pytest.raises(MeasureError):
        settle("lock_settle_garbled.txt")


# state before the first reference edge


def test_whole_periods_and_frequency():
    edges = 1e-9 + numpy.arange(40) / 7.683e9
    inside = whole_periods(edges, 2e-9, 3.5e-9)
    assert inside[0] >= 2e-9 and inside[-1] <= 3.5e-9
    assert inside.size == 12
    assert mean_frequency(inside) == pytest.approx(7.683e9, rel=1e-12)


def test_whole_periods_needs_enough_edges():
    edges = 1e-9 + numpy.arange(40) / 7.68e9
    with pytest.raises(MeasureError):
        whole_periods(edges, 2e-9, 2.5e-9)


def test_average_of_a_ramp_is_its_middle():
    time = numpy.linspace(0, 10e-9, 1001)
    assert average(time, 0.6 + 1e6 * time, 1.999e-9, 6.001e-9) == pytest.approx(0.604, abs=1e-12)
    assert average(time, 0.6 - 1e6 * time, 1.999e-9, 6.001e-9) == pytest.approx(0.596, abs=1e-12)


@pytest.mark.parametrize("window", [(2e-9, 2.001e-9), (20e-9, 30e-9)], ids=["one-sample", "outside"])
def test_average_needs_two_samples(window):
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        average(time, numpy.ones_like(time), *window)


@pytest.mark.parametrize("offset_mv", [9.0, -5.0])
def test_start_state_ignores_the_ripple(offset_mv):
    # a tank at 7.683 GHz and 10 mV of ripple at twice its frequency on a vtune that falls by 1 mV/ns
    time = numpy.arange(0, 4e-9, 2.5e-12)
    tank = numpy.sin(2 * numpy.pi * 7.683e9 * time + 0.3)
    vtune = 0.62 + offset_mv * 1e-3 - 1e6 * time + 0.005 * numpy.sin(4 * numpy.pi * 7.683e9 * time + 1.1)
    edges = crossings(time, tank, 0.0)
    level, frequency = start_state(time, vtune, edges, 1.5e-9, 3e-9)

    inside = edges[(edges >= 1.5e-9) & (edges <= 3e-9)]
    middle = (inside[0] + inside[-1]) / 2
    assert level == pytest.approx(0.62 + offset_mv * 1e-3 - 1e6 * middle, abs=0.02e-3)
    assert frequency == pytest.approx(7.683e9, abs=20e3)


def test_start_state_bad_waveform():
    time = numpy.arange(0, 4e-9, 2.5e-12)
    vtune = numpy.full_like(time, 0.62)
    vtune[700] = numpy.nan
    edges = 1e-9 + numpy.arange(20) / 7.68e9
    with pytest.raises(MeasureError):
        start_state(time, vtune, edges, 1e-9, 3e-9)


def test_largest_gap_keeps_its_sign():
    transistors = numpy.array([110.0, 80.0, 52.0, 30.0])
    model = numpy.array([108.0, 83.5, 51.0, 30.5])
    assert largest_gap(transistors, model) == pytest.approx(-3.5)
    assert largest_gap(model, transistors) == pytest.approx(3.5)
    assert largest_gap(transistors[::-1], model[::-1]) == pytest.approx(-3.5)


@pytest.mark.parametrize(
    "first, second",
    [([1.0, 2.0, 3.0], [1.0, 2.0]), ([1.0, 2.0, 3.0], [1.0, numpy.nan, 3.0]), ([], [])],
    ids=["short", "nan", "empty"],
)
def test_largest_gap_bad_input(first, second):
    with pytest.raises(MeasureError):
        largest_gap(first, second)


def test_peak_keeps_its_sign_in_either_order():
    assert peak([1.0, -4.0, 3.0]) == pytest.approx(-4.0)
    assert peak([3.0, -4.0, 1.0][::-1]) == pytest.approx(-4.0)
    assert peak([-1.0, 4.0, -3.0]) == pytest.approx(4.0)


def test_peak_bad_input():
    with pytest.raises(MeasureError):
        peak([])

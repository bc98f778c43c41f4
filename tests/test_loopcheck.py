from pathlib import Path

import numpy
import pytest

from alcove.loopcheck import correction, feedback_counts, steady_edge
from alcove.measure import MeasureError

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

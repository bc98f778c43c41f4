import sys
from pathlib import Path

import numpy
import pytest

from alcove.measure import MeasureError, quadrature_error

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import iq_trim  # noqa: E402

PERIOD = 1 / 3.84e9
STEP = 0.5e-12


def pair(lag_deg, square=False, stop=4e-9):
    time = numpy.arange(0.0, stop, STEP)
    phase = 2 * numpy.pi * time / PERIOD
    i_wave = numpy.cos(phase)
    q_wave = numpy.cos(phase - numpy.radians(lag_deg))
    if square:
        i_wave, q_wave = numpy.tanh(8 * i_wave), numpy.tanh(8 * q_wave)
    return time, i_wave, q_wave


@pytest.mark.parametrize("square", [False, True])
@pytest.mark.parametrize("lag", [93.0, 87.0, 90.0])
def test_quadrature_error_is_the_lag_less_90(lag, square):
    time, i_wave, q_wave = pair(lag, square)
    assert quadrature_error(time, i_wave, q_wave, 1e-9) == pytest.approx(lag - 90.0, abs=0.02)


def test_quadrature_error_takes_the_fundamental_not_one_edge():
    # Q with a 60% duty centred where a 50% one would be: its fundamental keeps the 90 degree lag
    time = numpy.arange(0.0, 4e-9, STEP)
    phase = (time / PERIOD) % 1.0
    i_wave = numpy.where(phase < 0.5, 1.0, -1.0)
    q_wave = numpy.where((phase >= 0.2) & (phase < 0.8), 1.0, -1.0)
    assert quadrature_error(time, i_wave, q_wave, 0.5e-9) == pytest.approx(0.0, abs=0.3)


def test_quadrature_error_rejects_q_leading_and_garbled_input():
    time, i_wave, q_wave = pair(-90.0)
    with pytest.raises(MeasureError):
        quadrature_error(time, i_wave, q_wave, 1e-9)
    time, i_wave, q_wave = pair(93.0)
    i_wave[100] = numpy.nan
    with pytest.raises(MeasureError):
        quadrature_error(time, i_wave, q_wave, 1e-9)
    with pytest.raises(MeasureError):
        quadrature_error(time, i_wave[:-1], q_wave, 1e-9)


class Linear:
    """A chain whose duties and error are straight lines in the codes, counting its runs."""

    def __init__(self, duty_i, duty_q, error):
        self.duty_i, self.duty_q, self.error = duty_i, duty_q, error
        self.runs = []

    def __call__(self, codes):
        self.runs.append(dict(codes))
        return self.duty_i(codes), self.duty_q(codes), self.error(codes)


def test_search_finds_the_last_code_below_50_percent():
    chain = Linear(lambda c: 50 + 0.75 * (c["trim_duty_i"] - 5.3), lambda c: 50.0, lambda c: 0.0)
    code, at_end = iq_trim.search(chain, dict(iq_trim.CENTRE), "trim_duty_i", 4)
    assert (code, at_end) == (5, False)
    assert [run["trim_duty_i"] for run in chain.runs] == [8, 4, 6, 5]


def test_search_keeps_trim_iq_bits_while_the_error_is_positive():
    chain = Linear(lambda c: 50.0, lambda c: 50.0, lambda c: 3.0 - 0.1 * c["trim_iq"])
    assert iq_trim.search(chain, dict(iq_trim.CENTRE), "trim_iq", 6) == (29, False)
    chain = Linear(lambda c: 50.0, lambda c: 50.0, lambda c: 4.05 - 0.1 * c["trim_iq"])
    assert iq_trim.search(chain, dict(iq_trim.CENTRE), "trim_iq", 6) == (40, False)
    # an error that grows with the code runs every bit to the top end
    chain = Linear(lambda c: 50.0, lambda c: 50.0, lambda c: -3.0 + 0.1 * c["trim_iq"])
    assert iq_trim.search(chain, dict(iq_trim.CENTRE), "trim_iq", 6) == (63, True)


def test_search_reports_both_end_stops():
    high = Linear(lambda c: 50.0, lambda c: 40.0, lambda c: 0.0)
    assert iq_trim.search(high, dict(iq_trim.CENTRE), "trim_duty_q", 4) == (15, True)
    low = Linear(lambda c: 50.0, lambda c: 60.0, lambda c: 0.0)
    assert iq_trim.search(low, dict(iq_trim.CENTRE), "trim_duty_q", 4) == (0, True)
    assert low.runs[-1]["trim_duty_q"] == 0
    # code 0 that still reads below 50% is a result, not an end
    edge = Linear(lambda c: 50.0, lambda c: 49.9 + 0.75 * c["trim_duty_q"], lambda c: 0.0)
    assert iq_trim.search(edge, dict(iq_trim.CENTRE), "trim_duty_q", 4) == (0, False)

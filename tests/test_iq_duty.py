import sys
from pathlib import Path

import numpy
import pytest

from alcove.measure import MeasureError
from alcove.ngspice import SimulationError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import iq_duty  # noqa: E402

VDD = 1.2
PERIOD = 1 / 3.84e9
STEP = 1e-12


def outputs(duty, stop=iq_duty.STOP):
    """Differential square-ish pair whose difference is high for duty of each period."""
    time = numpy.arange(0.0, stop, STEP)
    phase = (time / PERIOD) % 1.0
    high = numpy.where(phase < duty, 1.0, -1.0)
    return time, 0.8 + 0.25 * high, 0.8 - 0.25 * high


def table_with(duty, clk_rises, decided, iqout_level=None):
    time, positive, negative = outputs(duty)
    clk = numpy.zeros_like(time)
    for rise in clk_rises:
        clk = numpy.where((time >= rise) & (time < rise + 5e-9), VDD, clk)
    iqout = numpy.zeros_like(time)
    for rise, level in zip(clk_rises, decided):
        iqout = numpy.where(time >= rise + 0.2e-9, VDD * level, iqout)
    if iqout_level is not None:
        iqout = numpy.where(time >= clk_rises[-1] + 0.2e-9, iqout_level, iqout)
    return {"time": time, "v(lo_ip)": positive, "v(lo_in)": negative, "v(clk)": clk, "v(iqout)": iqout}


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_duty_known_answer(duty):
    table = table_with(duty, [10.2e-9], [1])
    assert iq_duty.duty_pct(table, "v(lo_ip)", "v(lo_in)") == pytest.approx(100 * duty, abs=0.05)


def test_duty_of_swapped_pair_mirrors():
    table = table_with(0.47, [10.2e-9], [1])
    assert iq_duty.duty_pct(table, "v(lo_in)", "v(lo_ip)") == pytest.approx(53.0, abs=0.05)


def test_decision_after_edge_read():
    assert iq_duty.decisions(table_with(0.5, [1.2e-9, 10.2e-9], [0, 1]), VDD) == [1]
    assert iq_duty.decisions(table_with(0.5, [1.2e-9, 10.2e-9], [1, 0]), VDD) == [0]


def test_falling_clk_edge_is_not_a_decision():
    table = table_with(0.5, [1.2e-9], [0])
    # clk falls inside the window and iqout moves there, but no rising edge decides
    table["v(clk)"] = numpy.where(table["time"] < 9.7e-9, VDD, 0.0)
    with pytest.raises(SimulationError):
        iq_duty.decisions(table, VDD)


def test_no_edge_in_window_fails():
    with pytest.raises(SimulationError):
        iq_duty.decisions(table_with(0.5, [1.2e-9], [1]), VDD)


def test_iqout_between_levels_fails():
    with pytest.raises(SimulationError):
        iq_duty.decisions(table_with(0.5, [10.2e-9], [1], iqout_level=0.6), VDD)


def test_outputs_that_never_cross_fail():
    table = table_with(0.5, [10.2e-9], [1])
    table["v(lo_in)"] = table["v(lo_ip)"] - 0.1
    with pytest.raises(MeasureError):
        iq_duty.duty_pct(table, "v(lo_ip)", "v(lo_in)")

import sys
from pathlib import Path

import numpy
import pytest

from alcove.measure import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402

FREQUENCY = 7.68e9
STEP = 2.6e-12


def tank(amplitude, stop=1.6e-9, level=0.72):
    time = numpy.arange(0.0, stop, STEP)
    return time, level + amplitude * numpy.sin(2 * numpy.pi * FREQUENCY * time)


def test_sine_amplitude():
    time, value = tank(0.43)
    assert vco.amplitude(time, value, 1.1e-9) == pytest.approx(0.43, rel=2e-3)


def test_growing_swing_counts_only_after_start():
    time, value = tank(0.43)
    value = numpy.where(time < 1.1e-9, 0.72 + (value - 0.72) / 2, value)
    assert vco.amplitude(time, value, 1.1e-9) == pytest.approx(0.43, rel=2e-3)
    assert vco.amplitude(time, value, 0.0) < 0.35


def test_too_few_periods():
    time, value = tank(0.43)
    with pytest.raises(MeasureError):
        vco.amplitude(time, value, 1.5e-9)


def test_flat_stretch():
    time, value = tank(0.0)
    with pytest.raises(MeasureError):
        vco.amplitude(time, value, 1.1e-9)


def test_garbled_samples():
    time, value = tank(0.43)
    value[-50] = numpy.nan
    with pytest.raises(MeasureError):
        vco.amplitude(time, value, 1.1e-9)
    with pytest.raises(MeasureError):
        vco.amplitude(time, value[:-1], 1.1e-9)

import numpy as np
import pytest

from esscat.measure import MeasureError
from esscat.post import _settled, kick_time


def test_settled_amplitude_is_the_mean_of_the_last_cycles():
    times = np.arange(100.0)
    amplitudes = np.concatenate([np.linspace(0.1, 1.0, 60), np.full(40, 1.0)])
    assert _settled(times, amplitudes, "run") == pytest.approx(1.0)


@pytest.mark.parametrize("slope", [0.005, -0.005])
def test_growing_or_decaying_amplitude_is_refused(slope):
    times = np.arange(100.0)
    amplitudes = 1.0 + slope * times
    with pytest.raises(MeasureError, match="still moves"):
        _settled(times, amplitudes, "run")


def test_kick_time_is_the_rising_half_of_the_pulse():
    time = np.linspace(0, 100e-9, 1001)
    for start in (10e-9, 37e-9):
        pulse = np.where((time >= start) & (time < start + 1e-9), -0.2, 0.0)
        assert kick_time(time, pulse) == pytest.approx(start, abs=0.11e-9)


def test_missing_kick_is_refused():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError, match="no kick"):
        kick_time(time, np.zeros(11))

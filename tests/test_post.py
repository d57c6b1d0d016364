import numpy as np
import pytest

from esscat.measure import MeasureError
from esscat.post import _settled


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

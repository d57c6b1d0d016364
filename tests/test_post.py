import numpy as np
import pytest

from esscat.measure import MeasureError
from esscat.post import _settled, kick_time, motional_loop, smallest_margin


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


# OSCILLATOR LOOP

def test_motional_loop_removes_the_feedthrough_loop():
    # L = A (Y_m + Y_0) with the feedthrough share A Y_0 = 0.4j, and A Y_m = 1.5
    motional, feedthrough = 1.5, 0.4j
    loop = np.array([(motional + feedthrough) * (1 + 0j)])
    result = motional_loop(loop, np.array([feedthrough]))
    assert result[0] == pytest.approx((motional) / (1 - feedthrough))
    # the plain difference would keep |L| at 1.5 and lose the feedthrough's pull on the phase
    assert abs(np.angle(result[0])) > 0.3


def test_motional_loop_refuses_unequal_lengths():
    with pytest.raises(MeasureError):
        motional_loop(np.ones(3), np.ones(2))


class SwingPlot:
    def __init__(self, time, traces):
        self.names = ["time"] + list(traces)
        self._vectors = {"time": time, **traces}

    def __getitem__(self, name):
        return self._vectors[name]


def test_smallest_margin_is_the_lowest_trace_inside_the_window():
    time = np.linspace(0, 10, 1001)
    traces = {"margin_a": 0.2 + 0.05 * np.sin(time), "margin_b": 0.3 - 0.02 * time}
    # inside 5..10 the lowest is margin_b at t = 10 (0.1); margin_a dips to 0.15 at 4.7 only
    assert smallest_margin(SwingPlot(time, traces), 5, 10) == pytest.approx(0.1, abs=1e-9)
    swapped = {"margin_a": traces["margin_b"], "margin_b": traces["margin_a"]}
    assert smallest_margin(SwingPlot(time, swapped), 5, 10) == pytest.approx(0.1, abs=1e-9)
    assert smallest_margin(SwingPlot(time, traces), 0, 5) == pytest.approx(0.15, abs=1e-3)


def test_smallest_margin_refuses_a_plot_without_margins():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no margin"):
        smallest_margin(SwingPlot(time, {"v(x)": time}), 0, 1)
    with pytest.raises(MeasureError, match="fewer than two"):
        smallest_margin(SwingPlot(time, {"margin_a": time}), 2, 3)

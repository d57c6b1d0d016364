import math

import numpy as np
import pytest

from esscat import measure
from scipy.optimize import brentq

from esscat.measure import (MeasureError, bandwidth_3db, envelope, frequency_from_crossings,
                            fundamental_amplitude, gain_margin_db, phase_margin_deg,
                            phase_shift_deg, startup_cycles, transimpedance_dbohm, value_at,
                            worst)

F0 = 40e6


def sweep(start, stop, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


def poles(freq, gain, *corners):
    response = gain * np.ones(freq.shape, dtype=complex)
    for corner in corners:
        response /= 1 + 1j * freq / corner
    return response


def uneven_time(t_stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(2 * t_stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


# FREQUENCY RESPONSE

def test_value_at_interpolation():
    x = np.array([0.0, 1.0, 3.0])
    assert value_at(x, np.array([0.0, 2.0, 6.0]), 2.0) == pytest.approx(4.0)

    freq = sweep(1e3, 1e9, 2)
    assert value_at(freq, np.log10(freq), 4e7) == pytest.approx(math.log10(4e7), rel=1e-12)

    # Phase falls 22.5 degrees a point, so it wraps between points 8 and 9
    z = 2000 * np.exp(1j * np.radians(np.linspace(0, -270, freq.size)))
    middle = value_at(freq, z, math.sqrt(freq[8] * freq[9]))
    assert abs(middle) == pytest.approx(2000)
    assert np.degrees(np.angle(middle)) == pytest.approx(360 - 8.5 * 22.5)

    for outside in (0.5e3, 2e9, math.nan):
        with pytest.raises(MeasureError, match="outside"):
            value_at(freq, z, outside)


def test_transimpedance():
    freq = sweep(1e5, 1e9)
    z = poles(freq, 12e3, 150e6)
    expected = 20 * math.log10(12e3 / math.hypot(1, F0 / 150e6))
    assert transimpedance_dbohm(freq, z, F0) == pytest.approx(expected, abs=1e-3)


def test_bandwidth_of_two_poles():
    freq = sweep(1e5, 1e10)
    h = poles(freq, 5e3, 300e6, 900e6)
    # |h|^2 halves where (1 + x^2)(1 + x^2/9) = 2 with x = f/300 MHz
    x2 = (-10 + math.sqrt(100 + 36)) / 2
    expected = 300e6 * math.sqrt(x2)
    assert bandwidth_3db(freq, h, reference=1e6) == pytest.approx(expected, rel=1e-3)
    assert bandwidth_3db(freq, np.abs(h), reference=1e6) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_above_the_reference():
    # The gain is 6 dB lower below 1 MHz, which must not count
    def response(f):
        return (1 + 1j * f / 0.5e6) / (1 + 1j * f / 1e6) / (1 + 1j * f / 200e6)

    freq = sweep(1e5, 1e10)
    level = abs(response(10e6)) / math.sqrt(2)
    expected = brentq(lambda f: abs(response(f)) - level, 10e6, 1e9, xtol=1)
    assert bandwidth_3db(freq, response(freq)) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_not_reached():
    freq = sweep(1e5, 1e8)
    with pytest.raises(MeasureError, match="never falls"):
        bandwidth_3db(freq, poles(freq, 1.0, 1e9))


def test_phase_shift():
    freq = sweep(1e5, 1e10)
    h = poles(freq, 1.0, 50e6, 60e6, 70e6)
    expected = -sum(math.degrees(math.atan(2e9 / p) - math.atan(1e6 / p)) for p in (50e6, 60e6, 70e6))
    assert expected < -180
    assert phase_shift_deg(freq, h, 1e6, 2e9) == pytest.approx(expected, abs=0.05)
    assert phase_shift_deg(freq, h, 2e9, 1e6) == pytest.approx(-expected, abs=0.05)


# LOOP MARGINS

def test_margins_of_two_poles():
    freq = sweep(1e3, 1e10, 200)
    gain, first, second = 1000.0, 1e5, 100e6
    loop = poles(freq, gain, first, second)

    # |T| = 1 from (1 + f^2/p1^2)(1 + f^2/p2^2) = gain^2, a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert 40 < expected < 70

    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.05)
    assert gain_margin_db(freq, loop) == math.inf


def test_margins_of_three_equal_poles():
    # Phase -180 at sqrt(3) p where |T| = gain/8, and |T| = 1 at p*sqrt(gain^(2/3) - 1)
    freq = sweep(1e3, 1e10, 200)
    gain, corner = 4.0, 2e6
    loop = poles(freq, gain, corner, corner, corner)
    crossover = corner * math.sqrt(gain ** (2 / 3) - 1)
    expected_phase = 180 - 3 * math.degrees(math.atan(crossover / corner))
    expected_gain = 20 * math.log10(8 / gain)

    assert phase_margin_deg(freq, loop) == pytest.approx(expected_phase, abs=0.05)
    assert gain_margin_db(freq, loop) == pytest.approx(expected_gain, abs=0.01)


def test_unstable_loop_has_negative_margins():
    freq = sweep(1e3, 1e10, 200)
    gain, corner = 20.0, 2e6
    loop = poles(freq, gain, corner, corner, corner)
    crossover = corner * math.sqrt(gain ** (2 / 3) - 1)
    expected_phase = 180 - 3 * math.degrees(math.atan(crossover / corner))

    assert expected_phase < 0
    assert phase_margin_deg(freq, loop) == pytest.approx(expected_phase, abs=0.05)
    assert gain_margin_db(freq, loop) == pytest.approx(20 * math.log10(8 / gain), abs=0.01)


def test_loop_below_unity_gain():
    freq = sweep(1e3, 1e10)
    loop = poles(freq, 0.5, 1e6, 1e7)
    assert phase_margin_deg(freq, loop) == math.inf
    assert gain_margin_db(freq, loop) == math.inf


def test_loop_sweep_too_short():
    freq = sweep(1e3, 1e6)
    loop = poles(freq, 1000.0, 1e5, 50e6)
    with pytest.raises(MeasureError, match="sweep ends"):
        phase_margin_deg(freq, loop)
    with pytest.raises(MeasureError, match="still at least 1"):
        gain_margin_db(freq, loop)


def test_loop_must_be_complex():
    freq = sweep(1e3, 1e10)
    with pytest.raises(MeasureError, match="complex"):
        phase_margin_deg(freq, np.abs(poles(freq, 100.0, 1e5)))


# TIME DOMAIN

def test_fundamental_amplitude():
    t = uneven_time(2e-6, 0.01 / F0)
    v = 0.6 + 0.17 * np.sin(2 * np.pi * F0 * t + 0.4) + 0.05 * np.sin(2 * np.pi * 3 * F0 * t)
    assert fundamental_amplitude(t, v, F0, 0.3e-6, 1.9e-6) == pytest.approx(0.17, rel=1e-3)

    with pytest.raises(MeasureError, match="shorter than one cycle"):
        fundamental_amplitude(t, v, F0, 1e-6, 1.01e-6)
    with pytest.raises(MeasureError, match="outside"):
        fundamental_amplitude(t, v, F0, 1e-6, 3e-6)


def test_frequency_from_crossings():
    t = uneven_time(2e-6, 0.05 / F0)
    frequency = 40.013e6
    v = 0.6 + 0.2 * np.sin(2 * np.pi * frequency * t + 1.0)
    assert frequency_from_crossings(t, v, 0.2e-6, 1.8e-6) == pytest.approx(frequency, rel=1e-5)

    with pytest.raises(MeasureError, match="two are needed"):
        frequency_from_crossings(t, np.full(t.size, 0.6), 0.2e-6, 1.8e-6)


def test_envelope_of_steady_sine():
    t = uneven_time(1e-6, 0.01 / F0)
    times, amplitudes = envelope(t, 0.3 + 0.25 * np.cos(2 * np.pi * F0 * t), F0)
    assert times.size == 39
    assert times[0] == pytest.approx(0.5 / F0)
    np.testing.assert_allclose(amplitudes, 0.25, rtol=2e-3)


def test_startup_of_settling_oscillation():
    # Envelope final*(1 - exp(-t/tau)) reaches 90 % after tau*ln(10)
    tau_cycles = 20.0
    t_kick = 0.1e-6
    t = np.linspace(0, 5e-6, 200001)
    age = np.clip(t - t_kick, 0, None)
    v = 0.6 + 0.3 * (1 - np.exp(-age * F0 / tau_cycles)) * np.sin(2 * np.pi * F0 * age)
    expected = tau_cycles * math.log(10)
    assert startup_cycles(t, v, F0, t_kick, 0.3) == pytest.approx(expected, abs=0.1)


def test_startup_of_growing_oscillation():
    # Growth a0*exp(t/tau) reaches 0.9*final after tau*ln(0.9*final/a0)
    tau_cycles, a0, final = 35.0, 1e-6, 0.2
    t = np.linspace(0, 12e-6, 400001)
    v = a0 * np.exp(t * F0 / tau_cycles) * np.sin(2 * np.pi * F0 * t)
    v = np.clip(v, -final, final)
    expected = tau_cycles * math.log(0.9 * final / a0)
    assert startup_cycles(t, v, F0, 0.0, final) == pytest.approx(expected, abs=0.1)

    with pytest.raises(MeasureError, match="never reaches"):
        startup_cycles(t, v, F0, 0.0, 0.3)


# SUMMARY

@pytest.mark.parametrize("values", [{"tt": 3.0, "ss_hot": 1.5}, {"ss_hot": 1.5, "tt": 3.0}])
def test_worst(values):
    assert worst(values, "min") == ("ss_hot", 1.5)
    assert worst(values, "max") == ("tt", 3.0)


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError, match="no values"):
        worst({}, "min")
    with pytest.raises(MeasureError, match="ff_cold is NaN"):
        worst({"tt": 1.0, "ff_cold": math.nan}, "max")
    with pytest.raises(MeasureError, match="sense"):
        worst({"tt": 1.0}, "lower")


# TRAPEZOIDAL FREQUENCY

def test_trapezoidal_frequency_undoes_the_known_warping():
    # tan(pi f h)/(pi h) inverts atan: a 40 MHz tank shows 2 atan(pi 40M h)/(2 pi h)
    step = 0.5e-9
    shown = math.atan(math.pi * 40e6 * step) / (math.pi * step)
    assert 1e6 * (shown / 40e6 - 1) == pytest.approx(-1315, abs=5)
    assert measure.trapezoidal_frequency(shown, step) == pytest.approx(40e6, rel=1e-9)


def test_trapezoidal_frequency_follows_unequal_steps():
    # half the time at 0.5 ns and half at 0.1 ns shows less warping than 0.5 ns throughout
    steps = np.array([0.5e-9] * 1000 + [0.1e-9] * 5000)
    omega = 2 * math.pi * 40e6
    shown = np.sum(2 * np.arctan(omega * steps / 2)) / (2 * math.pi * steps.sum())
    assert measure.trapezoidal_frequency(shown, steps) == pytest.approx(40e6, rel=1e-8)
    assert measure.trapezoidal_frequency(shown, 0.5e-9) > 40e6 * (1 + 500e-6)


@pytest.mark.parametrize("frequency, step", [(40e6, 0.0), (-1.0, 1e-9), (40e6, 7e-9)])
def test_trapezoidal_frequency_refuses_bad_input(frequency, step):
    with pytest.raises(measure.MeasureError):
        measure.trapezoidal_frequency(frequency, step)

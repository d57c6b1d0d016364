import math

import numpy as np
from scipy.optimize import brentq

__all__ = [
    "MeasureError",
    "value_at",
    "transimpedance_dbohm",
    "bandwidth_3db",
    "phase_shift_deg",
    "phase_margin_deg",
    "gain_margin_db",
    "fundamental_amplitude",
    "frequency_from_crossings",
    "trapezoidal_frequency",
    "envelope",
    "startup_cycles",
    "worst",
]

HALF_POWER_DB = 10 * math.log10(2)


class MeasureError(ValueError):
    """A measurement that cannot be made on the data given."""


def _curve(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasureError(f"{what}: x and y must be 1-D arrays of one length "
                           f"(got {x.shape} and {y.shape})")
    if x.size < 2:
        raise MeasureError(f"{what}: at least two points are needed")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{what}: data holds NaN or inf")
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{what}: x must be sorted in increasing order")
    return x, y


def _check_inside(x, x0, what):
    if not math.isfinite(x0) or x0 < x[0] or x0 > x[-1]:
        raise MeasureError(f"{what}: {x0:g} is outside the data range "
                           f"{x[0]:g} to {x[-1]:g}")


def _crossing(x, y, level, index):
    """x where y crosses level between samples index-1 and index (linear)."""
    y0, y1 = y[index - 1], y[index]
    if y1 == y0:
        return x[index]
    return x[index - 1] + (level - y0) * (x[index] - x[index - 1]) / (y1 - y0)


def _log_frequency(freq, what):
    freq, _ = _curve(freq, np.zeros(np.shape(freq)), what)
    if freq[0] <= 0:
        raise MeasureError(f"{what}: frequencies must be above zero")
    return np.log10(freq)


def _magnitude_db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def _phase_deg(values):
    return np.degrees(np.unwrap(np.angle(values)))


# FREQUENCY RESPONSE

def value_at(x, y, x0, logx=None):
    """Interpolate y at x0 and raise if x0 lies outside x.

    The interpolation is on log10(x) when every x is above zero (a
    frequency sweep) and linear otherwise; logx forces either. Complex data
    is interpolated in magnitude and unwrapped phase.
    """
    x, y = _curve(x, y, "value_at")
    _check_inside(x, x0, "value_at")
    if logx is None:
        logx = bool(x[0] > 0)
    if logx:
        if x[0] <= 0:
            raise MeasureError("value_at: log interpolation needs x above zero")
        x, x0 = np.log10(x), math.log10(x0)

    if np.iscomplexobj(y):
        magnitude = np.interp(x0, x, np.abs(y))
        phase = np.interp(x0, x, np.unwrap(np.angle(y)))
        return complex(magnitude * np.exp(1j * phase))
    return float(np.interp(x0, x, y))


def transimpedance_dbohm(freq, z, f0):
    """20*log10|z| at f0, for z in ohm (v(out) of a 1 A ac input)."""
    magnitude = abs(value_at(freq, z, f0, logx=True))
    if magnitude == 0:
        raise MeasureError(f"transimpedance_dbohm: |z| is zero at {f0:g} Hz")
    return 20 * math.log10(magnitude)


def bandwidth_3db(freq, h, reference=10e6):
    """Lowest frequency above `reference` where |h| is 3 dB below |h(reference)|.

    The half-power level (3.01 dB) is used and the crossing is interpolated
    on log frequency. Raises MeasureError when |h| stays above that level up
    to the end of the sweep.
    """
    log_freq = _log_frequency(freq, "bandwidth_3db")
    freq, h = _curve(freq, h, "bandwidth_3db")
    reference_db = _magnitude_db(value_at(freq, h, reference, logx=True))
    level = reference_db - HALF_POWER_DB

    above = freq > reference
    log_x = np.concatenate(([math.log10(reference)], log_freq[above]))
    gain = np.concatenate(([reference_db], _magnitude_db(h[above])))
    below = np.nonzero(gain <= level)[0]
    if below.size == 0:
        raise MeasureError(f"bandwidth_3db: |h| never falls 3 dB below its value at "
                           f"{reference:g} Hz up to {freq[-1]:g} Hz")
    index = below[0]
    if not math.isfinite(gain[index]):
        return float(10 ** log_x[index])
    return float(10 ** _crossing(log_x, gain, level, index))


def phase_shift_deg(freq, h, f1, f2):
    """Unwrapped phase of h at f2 minus that at f1, in degrees."""
    freq, h = _curve(freq, h, "phase_shift_deg")
    if not np.iscomplexobj(h):
        raise MeasureError("phase_shift_deg: h must be complex")
    log_freq = _log_frequency(freq, "phase_shift_deg")
    _check_inside(freq, f1, "phase_shift_deg")
    _check_inside(freq, f2, "phase_shift_deg")
    phase = _phase_deg(h)
    return float(np.interp(math.log10(f2), log_freq, phase)
                 - np.interp(math.log10(f1), log_freq, phase))


# LOOP MARGINS

def _loop(freq, loop, what):
    freq, loop = _curve(freq, loop, what)
    if not np.iscomplexobj(loop):
        raise MeasureError(f"{what}: the loop gain must be complex")
    return _log_frequency(freq, what), _magnitude_db(loop), _phase_deg(loop)


def phase_margin_deg(freq, loop):
    """Phase margin of a loop gain T, closed loop 1/(1+T).

    180 + phase of T at the first frequency where |T| falls through 1. The
    phase is taken in (-180, 180] at the lowest frequency and unwrapped from
    there. A loop whose |T| stays below 1 over the whole sweep has no
    crossover and returns math.inf. A sweep that ends with |T| still at or
    above 1 raises MeasureError, because the crossover lies beyond it.
    """
    log_freq, gain, phase = _loop(freq, loop, "phase_margin_deg")
    above = gain >= 0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        if not above.any():
            return math.inf
        raise MeasureError(f"phase_margin_deg: |T| does not fall through 1 before the "
                           f"sweep ends at {10 ** log_freq[-1]:g} Hz")

    index = falls[0] + 1
    if math.isfinite(gain[index]):
        log_crossover = _crossing(log_freq, gain, 0.0, index)
    else:
        log_crossover = log_freq[index]
    return float(180 + np.interp(log_crossover, log_freq, phase))


def gain_margin_db(freq, loop):
    """Gain margin of a loop gain T, closed loop 1/(1+T).

    -20*log10|T| at the first frequency where the unwrapped phase of T
    (taken as in phase_margin_deg) reaches -180 degrees. When the phase
    stays above -180 over the whole sweep and |T| is below 1 at its end,
    math.inf is returned (no phase crossover in the swept range, so the sweep
    must reach well past the unity-gain frequency). If |T| is still at or
    above 1 at the end of the sweep, MeasureError is raised instead.
    """
    log_freq, gain, phase = _loop(freq, loop, "gain_margin_db")
    reached = np.nonzero(phase <= -180)[0]
    if reached.size == 0:
        if gain[-1] < 0:
            return math.inf
        raise MeasureError(f"gain_margin_db: the phase stays above -180 degrees and "
                           f"|T| is still at least 1 at {10 ** log_freq[-1]:g} Hz")

    index = reached[0]
    if index == 0:
        log_crossover = log_freq[0]
    else:
        log_crossover = _crossing(log_freq, phase, -180.0, index)
    magnitude_db = np.interp(log_crossover, log_freq, gain)
    if not math.isfinite(magnitude_db):
        raise MeasureError("gain_margin_db: |T| is zero at the phase crossover")
    return float(-magnitude_db)


# TIME DOMAIN

def _window(t, t_start, t_stop, what):
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise MeasureError(f"{what}: window {t_start:g} to {t_stop:g} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(f"{what}: window {t_start:g} to {t_stop:g} s is outside the "
                           f"data ({t[0]:g} to {t[-1]:g} s)")


def _check_frequency(f0, what):
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"{what}: f0 must be a positive frequency (got {f0})")


def fundamental_amplitude(t, v, f0, t_start, t_stop):
    """Peak amplitude of the f0 component of v in the window.

    The window is cut to the last whole number of cycles before t_stop and
    resampled on a uniform grid (linear interpolation) of at least 64 points
    a cycle before the Fourier projection.
    """
    t, v = _curve(t, v, "fundamental_amplitude")
    _check_frequency(f0, "fundamental_amplitude")
    _window(t, t_start, t_stop, "fundamental_amplitude")
    cycles = math.floor((t_stop - t_start) * f0 * (1 + 1e-12))
    if cycles < 1:
        raise MeasureError(f"fundamental_amplitude: window {t_start:g} to {t_stop:g} s "
                           f"is shorter than one cycle of {f0:g} Hz")

    begin = t_stop - cycles / f0
    inside = np.count_nonzero((t >= begin) & (t <= t_stop))
    count = max(64 * cycles, 2 * inside)
    grid = begin + np.arange(count) * (cycles / f0 / count)
    samples = np.interp(grid, t, v)
    projection = np.mean(samples * np.exp(-2j * np.pi * f0 * (grid - begin)))
    return float(2 * abs(projection))


def frequency_from_crossings(t, v, t_start, t_stop):
    """Mean frequency of v in the window from its rising crossings of the window mean."""
    t, v = _curve(t, v, "frequency_from_crossings")
    _window(t, t_start, t_stop, "frequency_from_crossings")
    inside = (t >= t_start) & (t <= t_stop)
    t, v = t[inside], v[inside]
    if t.size < 3:
        raise MeasureError("frequency_from_crossings: fewer than three samples in the window")

    mean = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0])
    centred = v - mean
    rising = np.nonzero((centred[:-1] < 0) & (centred[1:] >= 0))[0] + 1
    if rising.size < 2:
        raise MeasureError(f"frequency_from_crossings: {rising.size} rising crossings "
                           f"between {t_start:g} and {t_stop:g} s, two are needed")
    times = np.array([_crossing(t, centred, 0.0, index) for index in rising])
    return float((times.size - 1) / (times[-1] - times[0]))


def trapezoidal_frequency(f_measured, steps):
    """Frequency of an oscillation that trapezoidal integration showed as f_measured.

    The trapezoidal rule keeps the amplitude of an undamped oscillation but advances its phase by
    2 atan(w h/2) over a step h instead of w h, so a transient shows it low by about (w h)^2/12.
    steps holds the time steps of the measuring window (one value for a fixed step). The
    frequency returned is the w/(2 pi) whose phase advances over those steps add up to the
    cycles that were counted.
    """
    steps = np.atleast_1d(np.asarray(steps, dtype=float))
    if not (math.isfinite(f_measured) and f_measured > 0):
        raise MeasureError(f"trapezoidal_frequency: {f_measured:g} Hz is no frequency")
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise MeasureError("trapezoidal_frequency: the steps must be finite and above zero")
    if math.pi * f_measured * steps.max() >= math.pi / 4:
        raise MeasureError(f"trapezoidal_frequency: a {steps.max():g} s step is too coarse for "
                           f"{f_measured:g} Hz")
    counted = 2 * math.pi * f_measured * steps.sum()

    def shortfall(omega):
        return np.sum(2 * np.arctan(omega * steps / 2)) - counted

    omega = 2 * math.pi * f_measured
    return brentq(shortfall, omega, 1.5 * omega, xtol=1e-9 * omega) / (2 * math.pi)


def envelope(t, v, f0, t_start=None):
    """Amplitude of v cycle by cycle, as half of max - min in each period of f0.

    Periods are counted from t_start (default: the first sample). Returns
    (times, amplitudes), the times being the middle of each period. Only
    whole periods inside the data are used.
    """
    t, v = _curve(t, v, "envelope")
    _check_frequency(f0, "envelope")
    begin = t[0] if t_start is None else t_start
    _check_inside(t, begin, "envelope")
    period = 1 / f0
    cycles = math.floor((t[-1] - begin) * f0 * (1 + 1e-12))
    if cycles < 1:
        raise MeasureError(f"envelope: less than one cycle of {f0:g} Hz after {begin:g} s")

    edges = begin + np.arange(cycles + 1) * period
    edge_values = np.interp(edges, t, v)
    first = np.searchsorted(t, edges[:-1], side="right")
    last = np.searchsorted(t, edges[1:], side="left")
    amplitudes = np.empty(cycles)
    for cycle in range(cycles):
        inside = v[first[cycle]:last[cycle]]
        ends = edge_values[cycle:cycle + 2]
        high = max(ends.max(), inside.max()) if inside.size else ends.max()
        low = min(ends.min(), inside.min()) if inside.size else ends.min()
        amplitudes[cycle] = 0.5 * (high - low)
    return edges[:-1] + 0.5 * period, amplitudes


def startup_cycles(t, v, f0, t_kick, final):
    """Cycles of f0 from t_kick until the envelope first reaches 0.9*final.

    The envelope (see envelope, periods counted from t_kick) is interpolated
    linearly between the middles of adjacent periods, so the result is
    fractional and at least 0.5. Raises MeasureError if the envelope never
    gets there.
    """
    _check_frequency(f0, "startup_cycles")
    if not (math.isfinite(final) and final > 0):
        raise MeasureError(f"startup_cycles: final amplitude must be above zero (got {final})")
    times, amplitudes = envelope(t, v, f0, t_start=t_kick)
    level = 0.9 * final
    reached = np.nonzero(amplitudes >= level)[0]
    if reached.size == 0:
        raise MeasureError(f"startup_cycles: envelope peaks at {amplitudes.max():g} and "
                           f"never reaches 0.9*final = {level:g} by {times[-1]:g} s")

    index = reached[0]
    if index == 0:
        time = times[0]
    else:
        time = _crossing(times, amplitudes, level, index)
    return float((time - t_kick) * f0)


# SUMMARY

def worst(values, sense):
    """(name, value) of the worst entry of a dict of results.

    sense='min' is for a lower limit, so the lowest value is the worst, and
    sense='max' for an upper limit. The first entry wins a tie.
    """
    if sense not in ("min", "max"):
        raise MeasureError(f"worst: sense must be 'min' or 'max' (got {sense!r})")
    if not values:
        raise MeasureError("worst: no values given")
    checked = {}
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise MeasureError(f"worst: {name} is {value!r}, not a number") from None
        if math.isnan(number):
            raise MeasureError(f"worst: {name} is NaN")
        checked[name] = number
    pick = min if sense == "min" else max
    name = pick(checked, key=checked.get)
    return name, checked[name]

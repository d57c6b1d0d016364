"""Loop gain from a Tian probe, and margins of loops that start anywhere on the plane."""

import math

import numpy as np

from .measure import MeasureError


def tian_loop_gain(vx_voltage_run, ix_voltage_run, vx_current_run, ix_current_run):
    """Loop gain T (closed loop 1/(1+T)) from the two runs of a Tian probe.

    The probe is a voltage source from the driving node x to the driven node y
    (v(y) = v(x) + V) and a current source into x. A run with only the voltage
    source at 1 gives v(x) and the current through the source from x to y; a
    run with only the current source at 1 gives the same two quantities.
    """
    a = np.asarray(vx_voltage_run, dtype=complex)
    b = np.asarray(ix_voltage_run, dtype=complex)
    c = np.asarray(vx_current_run, dtype=complex)
    d = np.asarray(ix_current_run, dtype=complex)
    if not (a.shape == b.shape == c.shape == d.shape) or a.ndim != 1:
        raise MeasureError("tian_loop_gain: the four arrays must be 1-D and of one length")
    cross = a * d - b * c
    denominator = 2 * (b * c - a * d) + a - d + 1
    if np.any(denominator == 0):
        raise MeasureError("tian_loop_gain: the probe runs give a singular loop")
    return (2 * cross - a + d) / denominator


def probe_loop_gain(voltage_run, current_run, node, probe):
    """Loop gain from the two ngspice runs of a Tian probe, as plots of the raw-file reader.

    node is the driving node x, such as 'v(ap)', and probe the branch of the probe's voltage
    source, such as 'i(vcap)', written from the driven node to x ('vcap y x ...'). ngspice
    gives that branch current from y to x, so its sign is turned for tian_loop_gain.
    """
    freq = voltage_run["frequency"]
    if not np.array_equal(freq, current_run["frequency"]):
        raise MeasureError("probe_loop_gain: the two runs have different frequency sweeps")
    loop = tian_loop_gain(voltage_run[node], -voltage_run[probe],
                          current_run[node], -current_run[probe])
    return freq, loop


def mode_loop_gain(voltage_run, current_run, nodes, probes, mode):
    """Loop gain of one mode of a symmetric loop broken on both halves at once.

    nodes are the two driving nodes, such as ('v(ap)', 'v(an)'), and probes the branches of the
    two probe sources, written as for probe_loop_gain. The runs drive the probes in antiphase for
    mode 'dm' and in phase for mode 'cm'. The differential mode takes the half-difference of the
    two halves' voltages and currents and the common mode their half-sum, so that either probe
    excitation is 1 in its own mode.
    """
    if mode not in ("dm", "cm"):
        raise MeasureError(f"mode_loop_gain: mode is 'dm' or 'cm', not {mode!r}")
    freq = voltage_run["frequency"]
    if not np.array_equal(freq, current_run["frequency"]):
        raise MeasureError("mode_loop_gain: the two runs have different frequency sweeps")
    sign = -1 if mode == "dm" else 1

    def half(run, pair):
        return (run[pair[0]] + sign * run[pair[1]]) / 2

    loop = tian_loop_gain(half(voltage_run, nodes), -half(voltage_run, probes),
                          half(current_run, nodes), -half(current_run, probes))
    return freq, loop


def real_axis_margin_db(freq, loop):
    """Smallest -20*log10|T| where T crosses the negative real axis.

    Unlike a gain margin read at the first -180 degree crossing, this takes
    every crossing of the negative real axis in the sweep, which suits a loop
    whose phase starts anywhere (a band-pass or parasitic loop). A loop that
    never crosses it returns math.inf.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or loop.shape != freq.shape or freq.size < 2:
        raise MeasureError("real_axis_margin_db: freq and loop must be 1-D of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise MeasureError("real_axis_margin_db: data holds NaN or inf")
    imag = loop.imag
    margins = []
    for index in np.nonzero(np.signbit(imag[:-1]) != np.signbit(imag[1:]))[0]:
        share = imag[index] / (imag[index] - imag[index + 1])
        point = loop[index] + share * (loop[index + 1] - loop[index])
        if point.real < 0:
            margins.append(-20 * math.log10(abs(point.real)))
    return min(margins) if margins else math.inf


def zero_phase_gain(freq, gain, near):
    """(frequency, |L|) where the loop gain L (oscillation at L = 1) has zero phase.

    Only the crossings of the positive real axis count. Of those, the one nearest to `near`
    is taken, interpolated linearly between the two samples around it.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or gain.shape != freq.shape or freq.size < 2:
        raise MeasureError("zero_phase_gain: freq and gain must be 1-D of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise MeasureError("zero_phase_gain: data holds NaN or inf")
    imag = gain.imag
    crossings = []
    for index in np.nonzero(np.signbit(imag[:-1]) != np.signbit(imag[1:]))[0]:
        share = imag[index] / (imag[index] - imag[index + 1])
        point = gain[index] + share * (gain[index + 1] - gain[index])
        if point.real > 0:
            crossings.append((freq[index] + share * (freq[index + 1] - freq[index]), point.real))
    if not crossings:
        raise MeasureError(f"zero_phase_gain: the loop never has zero phase between "
                           f"{freq[0]:g} and {freq[-1]:g} Hz")
    return min(crossings, key=lambda crossing: abs(crossing[0] - near))

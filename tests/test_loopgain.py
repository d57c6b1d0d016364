import math

import numpy as np
import pytest

from esscat.loopgain import (mode_loop_gain, probe_loop_gain, real_axis_margin_db, tian_loop_gain,
                              zero_phase_gain)
from esscat.measure import MeasureError, phase_margin_deg
from esscat.rawfile import read_plot
from test_spice import CASES, run_ngspice


def known_loop(freq, gain=4):
    zi = 1 / (1 / 3e3 + 2j * math.pi * freq * 10e-12)
    return gain * zi / (zi + 1e3)


# TIAN PROBE IN NGSPICE

def test_probe_on_known_loop(tmp_path):
    deck = (CASES / "tian_loop.sp").read_text()
    voltage_raw, current_raw = run_ngspice(tmp_path, deck, "tian_loop.sp",
                                           ["loop_v.raw", "loop_i.raw"])
    freq, loop = probe_loop_gain(read_plot(voltage_raw), read_plot(current_raw),
                                 "v(x)", "i(vprobe)")
    expected = known_loop(freq)
    assert np.allclose(loop, expected, rtol=1e-6, atol=0)
    # a turned probe current or a missing factor of 2 lands far from the known loop
    wrong = tian_loop_gain(read_plot(voltage_raw)["v(x)"], read_plot(voltage_raw)["i(vprobe)"],
                           read_plot(current_raw)["v(x)"], read_plot(current_raw)["i(vprobe)"])
    assert not np.allclose(wrong, expected, rtol=0.1)


def test_two_sided_probe_separates_the_modes(tmp_path):
    deck = (CASES / "tian_two_sided.sp").read_text()
    names = ["dm_v.raw", "dm_i.raw", "cm_v.raw", "cm_i.raw"]
    runs = dict(zip(names, (read_plot(raw) for raw in
                            run_ngspice(tmp_path, deck, "tian_two_sided.sp", names))))
    nodes, probes = ("v(xp)", "v(xn)"), ("i(vprobe_p)", "i(vprobe_n)")
    freq, differential = mode_loop_gain(runs["dm_v.raw"], runs["dm_i.raw"], nodes, probes, "dm")
    _, common = mode_loop_gain(runs["cm_v.raw"], runs["cm_i.raw"], nodes, probes, "cm")
    assert np.allclose(differential, known_loop(freq, 4), rtol=1e-6, atol=0)
    assert np.allclose(common, known_loop(freq, 2), rtol=1e-6, atol=0)
    # the common-mode formula on the antiphase runs sees no excitation of its own mode
    crossed = mode_loop_gain(runs["dm_v.raw"], runs["dm_i.raw"], nodes, probes, "cm")[1]
    assert not np.allclose(crossed, known_loop(freq, 2), rtol=0.1)


def test_mode_loop_gain_refuses_an_unknown_mode():
    run = {"frequency": np.array([1.0, 2.0]), "v(x)": np.ones(2), "v(y)": np.ones(2),
           "i(a)": np.ones(2), "i(b)": np.ones(2)}
    with pytest.raises(MeasureError, match="mode"):
        mode_loop_gain(run, run, ("v(x)", "v(y)"), ("i(a)", "i(b)"), "both")


def test_phase_margin_of_known_loop(tmp_path):
    freq = np.logspace(5, 10, 2001)
    loop = known_loop(freq)
    # T = 4 / (1 + 1k/3k + j w 1k 10p), so |T| = 1 where (w 1k 10p)^2 = 16 - (4/3)^2
    real = 1 + 1e3 / 3e3
    omega = math.sqrt(16 - real ** 2) / (10e-12 * 1e3)
    expected = 180 - math.degrees(math.atan2(omega * 10e-12 * 1e3, real))
    assert phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.2)


# ALGEBRA

def test_tian_on_two_port_solution():
    # probe quantities of an amplifier -A with output impedance Zo into a load Zi
    gain, zo, zi = 3.0, 200.0, 800.0 - 300j
    denominator = gain * zi + zi + zo
    loop = tian_loop_gain(np.array([(-gain * zi - zo) / denominator]),
                          np.array([1 / denominator]),
                          np.array([zi * zo / denominator]),
                          np.array([zo / denominator]))
    assert loop[0] == pytest.approx(gain * zi / (zi + zo))


def test_tian_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        tian_loop_gain(np.ones(3), np.ones(3), np.ones(2), np.ones(3))


# MARGIN ON THE NEGATIVE REAL AXIS

def test_real_axis_margin_picks_the_worst_crossing():
    freq = np.linspace(1, 4, 4001)
    # two crossings of the negative real axis, at |T| = 0.25 and 0.5, met in both orders
    for first, second in ((0.25, 0.5), (0.5, 0.25)):
        radius = np.where(freq < 2.5, first, second)
        loop = radius * np.exp(1j * np.pi * freq)
        assert real_axis_margin_db(freq, loop) == pytest.approx(-20 * math.log10(0.5), abs=0.05)


def test_real_axis_margin_ignores_positive_crossings():
    freq = np.linspace(0.1, 1.4, 131)
    # radius 0.9 on the negative real axis at freq = 0.5, radius 1.5 on the positive one at 1
    loop = np.where(freq < 0.75, 0.9, 1.5) * np.exp(2j * np.pi * freq)
    assert real_axis_margin_db(freq, loop) == pytest.approx(-20 * math.log10(0.9), abs=0.01)
    assert real_axis_margin_db(freq[:40], loop[:40]) == math.inf


# ZERO-PHASE GAIN

def resonator_loop(freq, gain, lag_deg):
    # amplifier of fixed gain and lag into a 40 MHz, Q 100 series branch of 1 kohm
    resistance, q, f0 = 1e3, 100, 40e6
    omega = 2 * np.pi * freq
    inductance = q * resistance / (2 * np.pi * f0)
    capacitance = 1 / (2 * np.pi * f0 * q * resistance)
    branch = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return gain * resistance * np.exp(-1j * np.radians(lag_deg)) / branch


@pytest.mark.parametrize("lag_deg", [20.0, -20.0])
def test_zero_phase_gain_of_a_lagging_or_leading_loop(lag_deg):
    freq = np.linspace(39e6, 41e6, 2001)
    frequency, gain = zero_phase_gain(freq, resonator_loop(freq, 2.0, lag_deg), 40e6)
    # the branch must lead by the amplifier's lag, which costs cos(lag) of the gain
    assert gain == pytest.approx(2.0 * math.cos(math.radians(lag_deg)), rel=1e-3)
    shift = math.tan(math.radians(lag_deg)) / (2 * 100)
    assert frequency == pytest.approx(40e6 * (1 - shift), rel=2e-5)


def test_zero_phase_gain_takes_the_crossing_nearest_the_resonance():
    freq = np.linspace(1, 100, 9901)
    # positive real axis at freq 20 (|L| 0.5) and 60 (|L| 3), both from either side
    loop = np.where(freq < 40, 0.5, 3.0) * np.exp(2j * np.pi * (freq - 20) / 40)
    assert zero_phase_gain(freq, loop, 25)[1] == pytest.approx(0.5, rel=1e-3)
    assert zero_phase_gain(freq, loop, 55)[1] == pytest.approx(3.0, rel=1e-3)


def test_zero_phase_gain_refuses_a_loop_without_zero_phase():
    freq = np.linspace(39e6, 41e6, 11)
    with pytest.raises(MeasureError, match="never has zero phase"):
        zero_phase_gain(freq, np.full(11, -1.0 + 0.1j), 40e6)
    with pytest.raises(MeasureError):
        zero_phase_gain(freq, np.full(10, 1.0 + 0j), 40e6)

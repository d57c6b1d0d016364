import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from esscat.measure import bandwidth_3db, fundamental_amplitude, value_at
from esscat.rawfile import read_plot
from esscat.records import read_model_card, run_ngspice

CASES = Path(__file__).parent / "cases"
SOURCE_CAPACITANCE = 1e-12
LOAD = 200e-15
DRIVE_HZ = 40e6


@pytest.fixture(scope="module")
def card():
    return read_model_card(CASES / "va_params.inc")


def run_case(folder, deck, outputs, osdi):
    shutil.copy(CASES / "va_params.inc", folder / "va_params.inc")
    paths = run_ngspice(folder, deck, (CASES / deck).read_text(), outputs, osdi)
    return dict(zip(outputs, paths))


@pytest.fixture(scope="module")
def tia(tmp_path_factory, osdi):
    outputs = ["tia_op_a.raw", "tia_ac_a.raw", "tia_noise_a.raw", "tia_clip_a.raw", "tia_op_b.raw",
               "tia_ac_b.raw", "tia_noise_b.raw", "tia_clip_b.raw", "tia_range_high_supply.raw",
               "tia_range_low_supply.raw"]
    return run_case(tmp_path_factory.mktemp("tia"), "va_tia.sp", outputs, osdi)


@pytest.fixture(scope="module")
def driver(tmp_path_factory, osdi):
    outputs = ["driver_ac_a.raw", "driver_tran_a.raw", "driver_ac_b.raw", "driver_tran_b.raw"]
    return run_case(tmp_path_factory.mktemp("driver"), "va_driver.sp", outputs, osdi)


# ANALYTIC RESPONSES

def tia_response(card, name, freq):
    """z (s + wz)/(s + wl) / ((1 + s/wp)(1 + s/(wn qn) + s^2/wn^2)) behind the rin and 1 pF
    input pole and the
    rout and 200 fF output pole."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wn = 2 * math.pi * card[f"fn_{name}"]
    wp = 2 * math.pi * card[f"fp_{name}"]
    lag = ((s + 2 * math.pi * card[f"lag_zero_{name}"])
           / (s + 2 * math.pi * card[f"lag_pole_{name}"]))
    core = card[f"z_{name}"] * lag / ((1 + s / wp) * (1 + s / (wn * card[f"qn_{name}"]) + (s / wn) ** 2))
    return core / (1 + s * card[f"rin_{name}"] * SOURCE_CAPACITANCE) / (1 + s * card["rout"] * LOAD)


def driver_response(card, name, freq):
    """gd behind the coupling high-passes, the pole pair and the extra pole, open-circuit drive
    pin loaded by the model's own dummy electrode through rdrv. Range A has the input's coupling
    high-pass and three more, range B two and two switched gates."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wl = 2 * math.pi * card[f"fl_{name}"]
    wh = 2 * math.pi * card[f"fh_{name}"]
    wx = 2 * math.pi * card[f"fx_{name}"]
    if name == "a":
        wi = 2 * math.pi * card["fi_a"]
        highpass = s / (s + wi) * (s / (s + wl)) ** 3
    else:
        wsw, shelf = 2 * math.pi * card["fsw_b"], card["shelf_b"]
        # the gate: coupling C into the bias resistor, with the shunt R and C switched in
        gate = 1 / (1 + wl / s + (1 - shelf) * wsw / (s + shelf * wsw))
        highpass = (s / (s + wl)) ** 2 * gate ** 2
    pre = card[f"gd_{name}"] * highpass / ((1 + s / wh) ** 2 * (1 + s / wx))
    return pre / (1 + s * card["rdrv"] * card["cdum"])


def half_power_frequency(response, reference=10e6):
    level = abs(response(reference)) / math.sqrt(2)
    return brentq(lambda f: abs(response(f)) - level, reference, 5e9, xtol=1e3)


# TRANSIMPEDANCE

@pytest.mark.parametrize("name", ["a", "b"])
def test_transimpedance_at_10_mhz(tia, card, name):
    plot = read_plot(tia[f"tia_ac_{name}.raw"])
    z = value_at(plot["frequency"], plot["v(outp)"] - plot["v(outn)"], 10e6)
    expected = complex(tia_response(card, name, 10e6))
    assert abs(z) == pytest.approx(abs(expected), rel=2e-3)
    assert math.degrees(np.angle(z / expected)) == pytest.approx(0, abs=0.2)


@pytest.mark.parametrize("name", ["a", "b"])
def test_bandwidth(tia, card, name):
    plot = read_plot(tia[f"tia_ac_{name}.raw"])
    measured = bandwidth_3db(plot["frequency"], plot["v(outp)"] - plot["v(outn)"], 10e6)
    expected = half_power_frequency(lambda f: tia_response(card, name, f))
    assert measured == pytest.approx(expected, rel=0.01)


def test_range_pin_selects_range_b_above_half_the_supply(tia, card):
    z = {}
    for supply in ("high_supply", "low_supply"):
        plot = read_plot(tia[f"tia_range_{supply}.raw"])
        z[supply] = abs((plot["v(outp)"] - plot["v(outn)"])[0])
    assert z["high_supply"] == pytest.approx(abs(tia_response(card, "a", 10e6)), rel=0.02)
    assert z["low_supply"] == pytest.approx(abs(tia_response(card, "b", 10e6)), rel=0.02)


# SWING LIMIT

@pytest.mark.parametrize("name", ["a", "b"])
def test_swing_limit_knee(tia, card, name):
    plot = read_plot(tia[f"tia_clip_{name}.raw"])
    current = plot["i(i-sweep)"]
    output = plot["v(outp)"] - plot["v(outn)"]
    gain = card[f"z_{name}"] * card[f"lag_zero_{name}"] / card[f"lag_pole_{name}"]
    limit, knee = card[f"vsw_{name}"], card[f"knee_{name}"]

    # linear at small signal
    small = np.abs(gain * current) < 0.1 * limit
    assert np.polyfit(current[small], output[small], 1)[0] == pytest.approx(gain, rel=2e-3)

    # 2^(-1/(2 knee)) of vsw where the linear output would reach vsw, vsw far above it
    assert np.interp(limit / gain, current, output) == pytest.approx(limit * 2 ** (-0.5 / knee),
                                                                     rel=2e-3)
    assert output[-1] == pytest.approx(limit, rel=2e-3)
    assert output[0] == pytest.approx(-limit, rel=2e-3)


# NOISE AND SUPPLY

@pytest.mark.parametrize("name", ["a", "b"])
def test_input_referred_noise(tia, card, name):
    noise = read_plot(tia[f"tia_noise_{name}.raw"], "Noise Spectral Density Curves")
    for freq in (10e6, 100e6):
        density = value_at(noise["frequency"], noise["inoise_spectrum"], freq)
        assert density == pytest.approx(card[f"in_{name}"], rel=0.01)


@pytest.mark.parametrize("name", ["a", "b"])
def test_supply_current(tia, card, name):
    current = -read_plot(tia[f"tia_op_{name}.raw"])["i(vdd)"][0]
    assert current == pytest.approx(card["idd"], rel=1e-3)


# DRIVER

@pytest.mark.parametrize("name", ["a", "b"])
def test_driver_gain(driver, card, name):
    plot = read_plot(driver[f"driver_ac_{name}.raw"])
    gain = plot["v(drive)"] / (plot["v(outp)"] - plot["v(outn)"])
    # around range B's switched zero and pole, and near the pole pair
    for freq in (3e6, 10e6, DRIVE_HZ, 200e6):
        measured = value_at(plot["frequency"], gain, freq)
        expected = complex(driver_response(card, name, freq))
        assert abs(measured) == pytest.approx(abs(expected), rel=5e-3)
        assert math.degrees(np.angle(measured / expected)) == pytest.approx(0, abs=0.5)


def tanh_fundamental(drive):
    """First Fourier coefficient of tanh(drive sin(theta)), per unit of the limit."""
    theta = np.linspace(0, 2 * math.pi, 20001)[:-1]
    return 2 * np.mean(np.tanh(drive * np.sin(theta)) * np.sin(theta))


@pytest.mark.parametrize("name", ["a", "b"])
def test_limited_drive(driver, card, name):
    plot = read_plot(driver[f"driver_tran_{name}.raw"])
    time, drive = plot["time"], plot["v(drive)"]
    window = (time[-1] - 10 / DRIVE_HZ, time[-1])
    inside = time >= window[0]
    limit = card["vlim"]

    assert 0.5 * (drive[inside].max() - drive[inside].min()) == pytest.approx(limit, rel=0.01)
    assert np.mean(drive[inside]) == pytest.approx(card["vdrive"], abs=1e-3)

    # 1 V differential input through the pre-amplifier, then the tanh limit and the output pole
    pre = abs(driver_response(card, name, DRIVE_HZ)) * abs(1 + 2j * math.pi * DRIVE_HZ
                                                           * card["rdrv"] * card["cdum"])
    assert pre / limit > 5, "the test sine must drive the limiter hard"
    expected = (limit * tanh_fundamental(pre / limit)
                / abs(1 + 2j * math.pi * DRIVE_HZ * card["rdrv"] * card["cdum"]))
    measured = fundamental_amplitude(time, drive, DRIVE_HZ, *window)
    assert measured == pytest.approx(expected, rel=0.01)

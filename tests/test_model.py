import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from esscat import model
from esscat.measure import MeasureError, fundamental_amplitude, value_at
from esscat.rawfile import RawFileError, read_plot

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQ = np.logspace(6, math.log10(3e9), 349)


# MODEL RESPONSES

def test_tanh_fundamental_limits():
    assert model.tanh_fundamental(1e-4, 0.2) == pytest.approx(1e-4, rel=1e-6)
    # deep in limiting the output is a square wave of peak L
    assert model.tanh_fundamental(100.0, 0.2) == pytest.approx(4 / math.pi * 0.2, rel=0.01)
    # tanh(x) ~ x - x^3/3 takes 1/4 of the cubic term into the fundamental
    assert model.tanh_fundamental(0.02, 0.2) == pytest.approx(0.02 * (1 - 0.01 / 4), rel=1e-4)


def test_knee_fundamental_limits():
    assert model.knee_fundamental(1e-4, 0.2, 3.0) == pytest.approx(1e-4, rel=1e-6)
    assert model.knee_fundamental(100.0, 0.2, 3.0) == pytest.approx(4 / math.pi * 0.2, rel=0.01)
    # knee 1 is x / sqrt(1 + x^2/L^2) ~ x - x^3/(2 L^2), whose cubic term goes 3/4 into the
    # fundamental
    assert model.knee_fundamental(0.02, 0.2, 1.0) == pytest.approx(0.02 * (1 - 3 * 0.01 / 8),
                                                                   rel=1e-4)


def test_driver_response_is_a_band_pass():
    gain = model.driver_response(np.array([1e4, 40e6, 1e11]), 2.0, 3e6, 200e6, 2e9, 160)
    assert abs(gain[0]) < 0.01 and abs(gain[2]) < 0.01
    assert abs(gain[1]) == pytest.approx(2.0, rel=0.1)
    assert gain[1].real > 0


def test_driver_response_orders():
    # four coupling high-passes, then the pole pair and the extra pole: 80 dB a decade below fl
    # and 60 dB a decade above fx, before the output pole
    low = model.driver_response(np.array([1e3, 1e4]), 1.0, 1e6, 100e6, 1e9, 0)
    high = model.driver_response(np.array([1e11, 1e12]), 1.0, 1e6, 100e6, 1e9, 0)
    assert abs(low[1] / low[0]) == pytest.approx(1e4, rel=1e-3)
    assert abs(high[0] / high[1]) == pytest.approx(1e3, rel=1e-3)


def test_switched_gates_leave_their_shelf():
    # from shelf fl up to shelf fsw each switched gate passes shelf, and above fsw all of it
    args = dict(gd=1.0, fl=1e3, fh=1e16, fx=1e16, rdrv=0, fsw=1e9, shelf=0.25)
    assert abs(model.driver_response(1e6, **args)) == pytest.approx(0.25 ** 2, rel=1e-3)
    assert abs(model.driver_response(1e11, **args)) == pytest.approx(1.0, rel=1e-3)
    assert abs(model.driver_response(1e6, **{**args, "shelf": 1.0})) == pytest.approx(1.0,
                                                                                     rel=1e-3)


# TIA FIT

@pytest.mark.parametrize("z", [2000.0, -7800.0])
def test_tia_fit_recovers_its_parameters(z):
    truth = {"z": z, "fn": 480e6, "qn": 0.84, "fp": 1.6e9}
    rin = 80.0
    response = model.tia_response(FREQ, **truth) * model.input_pole(FREQ, rin)
    fit, error = model.fit_tia(FREQ, response, rin)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name
    assert error < 0.1


def test_tia_fit_follows_a_low_frequency_lag():
    # Z 6 dB up at low frequency, as the transistors' Z rises below a few MHz
    truth = {"z": 2000.0, "fn": 480e6, "qn": 0.84, "fp": 1.6e9, "lag_zero": 3e6,
             "lag_pole": 1.5e6}
    response = model.tia_response(FREQ, **truth) * model.input_pole(FREQ, 80.0)
    fit, error = model.fit_tia(FREQ, response, 80.0)
    for name in ("z", "fn", "qn", "lag_zero", "lag_pole"):
        assert fit[name] == pytest.approx(truth[name], rel=0.02), name
    assert error < 0.1


def test_tia_fit_takes_an_in_band_input_pole_out():
    # 400 ohm on the 1 pF electrode puts the input pole at 398 MHz, inside the fit band.
    truth = {"z": 2000.0, "fn": 480e6, "qn": 0.84, "fp": 1.6e9}
    response = model.tia_response(FREQ, **truth) * model.input_pole(FREQ, 400.0)
    fit, _ = model.fit_tia(FREQ, response, 400.0)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name


def test_tia_fit_refuses_garbled_data():
    response = model.tia_response(FREQ, 2000.0, 480e6, 0.84, 1.6e9)
    response[100] = np.nan
    with pytest.raises(MeasureError):
        model.fit_tia(FREQ, response, 80.0)
    with pytest.raises(MeasureError):
        model.fit_tia(FREQ[:200], model.tia_response(FREQ[:200], 2000.0, 480e6, 0.84, 1.6e9), 80.0)


# DRIVER FIT

DRIVE_FREQ = np.logspace(5, math.log10(3e9), 451)
DRIVE_TRUTH = {  # fitted at tt
    "a": {"gd": 3.77, "fl": 0.64e6, "fi": 10.0e6, "fh": 144e6, "fx": 832e6},
    "b": {"gd": 1.96, "fl": 1.51e6, "fsw": 17.4e6, "shelf": 0.294, "fh": 150e6, "fx": 705e6},
}


@pytest.mark.parametrize("name", ["a", "b"])
def test_driver_fit_recovers_its_parameters(name):
    truth = DRIVE_TRUTH[name]
    gain = model.driver_response(DRIVE_FREQ, rdrv=199.0, **truth)
    fit, error = model.fit_driver(DRIVE_FREQ, gain, 199.0, switched=name == "b")
    assert set(fit) == set(truth)
    for key, value in truth.items():
        assert fit[key] == pytest.approx(value, rel=0.01), key
    assert error < 0.1


def test_driver_fit_tells_the_pair_from_the_extra_pole():
    truth = {"gd": 3.0, "fl": 2e6, "fh": 400e6, "fx": 150e6}
    gain = model.driver_response(DRIVE_FREQ, rdrv=199.0, **truth)
    fit, _ = model.fit_driver(DRIVE_FREQ, gain, 199.0)
    assert fit["fh"] == pytest.approx(400e6, rel=0.01)
    assert fit["fx"] == pytest.approx(150e6, rel=0.01)


def test_driver_fit_keeps_an_inverting_gain():
    gain = model.driver_response(DRIVE_FREQ, -1.5, 3e6, 150e6, 1e9, 160)
    fit, _ = model.fit_driver(DRIVE_FREQ, gain, 160)
    assert fit["gd"] == pytest.approx(-1.5, rel=0.01)


def test_driver_band_is_within_20_db_of_the_peak():
    gain = model.driver_response(DRIVE_FREQ, rdrv=199.0, **DRIVE_TRUTH["a"])
    freq, inside = model.driver_band(DRIVE_FREQ, gain)
    peak = np.abs(gain).max()
    assert np.all(np.abs(inside) >= 0.1 * peak)
    start, stop = np.searchsorted(DRIVE_FREQ, [freq[0], freq[-1]])
    assert abs(gain[start - 1]) < 0.1 * peak and abs(gain[stop + 1]) < 0.1 * peak


def test_driver_fit_refuses_garbled_data():
    gain = model.driver_response(DRIVE_FREQ, rdrv=199.0, **DRIVE_TRUTH["b"])
    with pytest.raises(MeasureError):
        model.fit_driver(DRIVE_FREQ, np.where(DRIVE_FREQ > 40e6, np.nan, gain), 199.0, True)
    # a sweep that stops before the gain falls 20 dB
    with pytest.raises(MeasureError):
        model.fit_driver(DRIVE_FREQ[:300], gain[:300], 199.0, True)
    with pytest.raises(MeasureError):
        model.fit_driver(DRIVE_FREQ, np.ones_like(gain), 199.0)
    with pytest.raises(MeasureError):
        model.fit_driver(DRIVE_FREQ, gain[:-1], 199.0, True)


# LIMITS

def test_limit_fit_recovers_the_limit():
    linear = 0.004 * 2.0 ** np.arange(7)
    after = 0.93
    fundamental = after * model.tanh_fundamental(linear, 0.032)
    limit, error = model.fit_limit(linear, fundamental, after)
    assert limit == pytest.approx(0.032, rel=0.01)
    assert error < 0.1


def test_limit_fit_refuses_garbled_amplitudes():
    with pytest.raises(MeasureError):
        model.fit_limit(np.array([0.01, np.nan]), np.array([0.01, 0.02]))
    with pytest.raises(MeasureError):
        model.fit_limit(np.array([0.01, 0.02]), np.array([0.01, -0.02]))


# range A and range B at tt, five and six steps
@pytest.mark.parametrize("limit, knee, steps", [(0.27, 2.3, 5), (0.38, 7.1, 6)])
def test_knee_fit_recovers_vsw_and_knee(limit, knee, steps):
    linear = 0.025 * 2.0 ** np.arange(steps)
    found_limit, found_knee, error = model.fit_knee(linear,
                                                    model.knee_fundamental(linear, limit, knee))
    assert found_limit == pytest.approx(limit, rel=0.01)
    assert found_knee == pytest.approx(knee, rel=0.02)
    assert error < 0.1


def test_knee_fit_refuses_garbled_amplitudes():
    linear = 0.025 * 2.0 ** np.arange(5)
    fundamental = model.knee_fundamental(linear, 0.27, 2.3)
    with pytest.raises(MeasureError):
        model.fit_knee(linear, np.where(linear > 0.1, np.nan, fundamental))
    with pytest.raises(MeasureError):
        model.fit_knee(linear, -fundamental)
    with pytest.raises(MeasureError):
        model.fit_knee(linear, fundamental[:-1])
    with pytest.raises(MeasureError):
        model.swing_limit(linear[:1], fundamental[:1])


def test_swing_limit_fits_a_compressed_sweep():
    linear = 0.025 * 2.0 ** np.arange(5)
    limit, knee, error, compressed = model.swing_limit(linear,
                                                       model.knee_fundamental(linear, 0.2, 3.0))
    assert compressed
    assert limit == pytest.approx(0.2, rel=0.01)
    assert knee == pytest.approx(3.0, rel=0.02)
    assert error < 0.1


def test_swing_limit_gives_a_floor_without_compression():
    linear = 0.025 * 2.0 ** np.arange(5)
    limit, knee, _, compressed = model.swing_limit(linear, 0.98 * linear)
    assert not compressed
    assert limit == pytest.approx(0.98 * linear[-1])
    assert knee == model.FLOOR_KNEE


# STEPPED SWEEPS

def test_step_fundamentals_reads_each_step():
    frequency, cycles, steps = 40e6, 6, 4
    time = np.arange(0, steps * cycles / frequency, 0.25e-9)
    amplitude = 1e-3 * 2.0 ** np.minimum(np.floor(time * frequency / cycles), steps - 1)
    signal = amplitude * np.cos(2 * math.pi * frequency * time)
    params = {"fsig": "40meg", "step_cycles": "6", "steps": "4"}
    (found,) = model.step_fundamentals(time, [signal], params)
    np.testing.assert_allclose(found, 1e-3 * 2.0 ** np.arange(steps), rtol=1e-3)


def test_step_fundamentals_refuses_a_short_run():
    time = np.arange(0, 10 / 40e6, 0.25e-9)
    params = {"fsig": "40e6", "step_cycles": "6", "steps": "4"}
    with pytest.raises(MeasureError):
        model.step_fundamentals(time, [np.sin(2 * math.pi * 40e6 * time)], params)


# DECKS

def test_spice_numbers():
    assert model.spice_number("12.5u") == pytest.approx(12.5e-6)
    assert model.spice_number("3meg") == pytest.approx(3e6)
    assert model.spice_number("40e6") == pytest.approx(40e6)
    assert model.spice_number("2pF") == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        model.spice_number("{vdd}")


def test_deck_gets_its_paths_and_common_mode(tmp_path):
    text = (model.DECKS / "driver_a.sp").read_text()
    deck = model.expand_deck(text, "/run/header.spice", "/run/cells.spice", tmp_path,
                             {"vcm": "0.8425"})
    lines = deck.splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1] == ".include /run/header.spice"
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes.index("/run/cells.spice") < includes.index(str(ROOT / "cells/esscat.spice"))
    assert str(ROOT / "benches/model/driver.inc") in includes
    assert "vcm=0.8425" in deck and "vcm=0.84 " not in deck
    params = model.deck_params(deck)
    assert params["steps"] == "7" and params["fsig"] == "40e6"


def test_deck_refuses_a_parameter_it_does_not_set(tmp_path):
    text = (model.DECKS / "tia_a.sp").read_text()
    with pytest.raises(model.SimulationError, match="vcm"):
        model.expand_deck(text, "/h", "/n", tmp_path, {"vcm": "0.84"})


def test_model_deck_reads_the_fitted_model_from_its_run(tmp_path):
    deck = model.expand_deck((model.DECKS / "model_a.sp").read_text(), "/h", "/n", tmp_path)
    assert f".include {tmp_path / 'esscat_model.inc'}" in deck.splitlines()


# MISSING AND GARBLED RESULTS

def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.transistor_tia(tmp_path, {"fsig": "40e6", "step_cycles": "6", "steps": "5"})


def test_garbled_raw_file_fails(tmp_path):
    for name in ("tia_op.raw", "tia_ac.raw", "tia_noise.raw", "tia_swing.raw"):
        (tmp_path / name).write_text("Title: tia\nPlotname: AC Analysis\nFlags: complex\n"
                                     "No. Variables: 2\nNo. Points: 3\nVariables:\n"
                                     "\t0\tfrequency\tfrequency\nValues:\n0 1,0\n")
    with pytest.raises(RawFileError):
        model.transistor_tia(tmp_path, {"fsig": "40e6", "step_cycles": "6", "steps": "5"})


def test_bench_outside_signoff_fails_with_one_line():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "esscat.model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_failing_simulation_is_reported(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the simulation checks cannot run")
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken: a deck that stops\nr1 a 0 1k\n"
                                     ".control\nrun_no_such_command\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    monkeypatch.setattr(model, "DECKS", decks)
    with pytest.raises(model.SimulationError, match="broken"):
        model.simulate("broken", tmp_path, header, header)


# THE VERILOG-A MODEL AGAINST THESE EQUATIONS

@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    for tool in ("ngspice", "openvaf"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, the model checks cannot run")
    folder = tmp_path_factory.mktemp("model")
    osdi = folder / "esscat.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/esscat.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (folder / "model_checks.sp").write_text((CASES / "model_checks.sp").read_text())
    result = subprocess.run(["ngspice", "-b", "model_checks.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        log = (result.stdout + result.stderr)[-3000:]
        pytest.fail(f"ngspice stopped on model_checks.sp:\n{log}")
    return folder


def test_model_ac_follows_the_fitted_form(model_run):
    ac = read_plot(model_run / "model_ac.raw")
    freq, z = ac["frequency"], ac["v(outp)"] - ac["v(outn)"]
    expected = model.tia_response(freq, 2000, 500e6, 0.8, 2e9) * model.input_pole(freq, 80)
    # the model's 10 ohm outputs on the fixture's 200 fF
    expected /= 1 + 2j * math.pi * freq * 10 * 200e-15
    np.testing.assert_allclose(np.abs(z / expected - 1), 0, atol=0.002)


def test_model_noise_is_its_input_noise(model_run):
    noise = read_plot(model_run / "model_noise.raw")
    assert abs(noise["inoise_spectrum"][0]) == pytest.approx(4e-12, rel=0.01)


def test_model_limiting_follows_the_describing_function(model_run):
    tran = read_plot(model_run / "model_tran.raw")
    time = tran["time"]
    window = (0.5e-6, 1e-6)

    tia = fundamental_amplitude(time, tran["v(outp)"] - tran["v(outn)"], 40e6, *window)
    linear = abs(model.tia_response(40e6, 2000, 500e6, 0.8, 2e9) * model.input_pole(40e6, 80))
    assert tia == pytest.approx(model.knee_fundamental(100e-6 * linear, 0.2, 3.0), rel=0.01)

    drive = fundamental_amplitude(time, tran["v(drive2)"], 40e6, *window)
    pole = abs(1 / (1 + 2j * math.pi * 40e6 * 160 * 2e-12))
    ahead = abs(model.driver_response(40e6, 2, 3e6, 120e6, 1e9, 160)) / pole
    assert drive == pytest.approx(pole * model.tanh_fundamental(0.04 * ahead, 0.03), rel=0.01)

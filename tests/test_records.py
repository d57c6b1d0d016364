import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import fsolve

from esscat.measure import MeasureError, trapezoidal_frequency
from esscat.model import driver_response
from esscat.records import (BOLTZMANN, RANGES, STEP, RecordError, check_fixed_step,
                            extrapolated_final, growth_per_cycle, leeson_dbc, linear_growth,
                            linearised_loop, loaded_q, loop_gain, measure_warped,
                            motional_noise, phase_noise_dbc, read_model_card, spice_number,
                            whole_period_points)

CASES = Path(__file__).parent / "cases"
CARD = ".model esscat_fit esscat_model z_a=2000 gd_a=1.5 rin_a=60 rdrv=160 in_a=4.2e-12\n"


def write(tmp_path, text):
    path = tmp_path / "esscat_model.inc"
    path.write_text(text)
    return path


# PARAMETER FILE

@pytest.mark.parametrize("text, value", [("4.2e-12", 4.2e-12), ("650meg", 650e6),
                                         ("2.7MEG", 2.7e6), ("1.5k", 1500.0), ("1pF", 1e-12),
                                         ("-3m", -3e-3), (".5", 0.5)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1..2", "", "1e-", "k1"])
def test_spice_number_rejects_garbage(text):
    with pytest.raises(RecordError):
        spice_number(text)


def test_model_card_with_continuation_and_defaults(tmp_path):
    path = write(tmp_path, "* fitted at tt\n.model esscat_fit esscat_model ( z_a = 2k\n"
                           "+ gd_a=1.5 $ driver\n+ fn_a=650meg )\n.model other r r=1\n")
    card = read_model_card(path)
    assert card.name == "esscat_fit"
    assert card["z_a"] == 2000 and card["gd_a"] == 1.5 and card["fn_a"] == 650e6
    # taken from model/esscat.va when the file leaves them out
    assert card["cdum"] == 1e-12 and card["rdrv"] == 160
    line = card.line(name="esscat_linear", gd_a=0.75)
    assert line.startswith(".model esscat_linear esscat_model ")
    assert "gd_a=0.75" in line and "z_a=2000" in line and "cdum" not in line


@pytest.mark.parametrize("text", [
    "",
    "* no card\n",
    CARD + CARD.replace("esscat_fit", "second"),
    ".model esscat_fit esscat_model z_a=2000 z_a=3000\n",
    ".model esscat_fit esscat_model z_c=2000\n",
    ".model esscat_fit esscat_model z_a=two\n",
    ".model esscat_fit esscat_model z_a\n",
    "+ z_a=2000\n",
])
def test_model_card_rejects_garbled_files(tmp_path, text):
    with pytest.raises(RecordError):
        read_model_card(write(tmp_path, text))


# SETTLING AND GROWTH

def test_extrapolated_final_of_an_exponential_approach():
    samples = [5 - 2 * 0.6 ** n for n in (3, 4, 5)]
    final, remainder = extrapolated_final(samples)
    assert final == pytest.approx(5, rel=1e-12)
    assert remainder == pytest.approx(2 * 0.6 ** 5, rel=1e-9)

    from_above = [5 + 3 * 0.9 ** n for n in (10, 11, 12)]
    assert extrapolated_final(from_above)[0] == pytest.approx(5, rel=1e-12)
    assert extrapolated_final([2.0, 2.0, 2.0]) == (2.0, 0.0)


@pytest.mark.parametrize("samples", [[1.0, 2.0, 4.0], [1.0, 2.0, 1.5], [1.0, -1.0, 1.0],
                                     [1.0, 2.0], [1.0, np.nan, 2.0]])
def test_extrapolated_final_rejects_a_run_that_does_not_settle(samples):
    with pytest.raises(MeasureError):
        extrapolated_final(samples)


def test_growth_per_cycle_of_an_exponential_envelope():
    f0 = 40e6
    cycles = np.arange(20000)
    growth = 5e-4
    times = (cycles + 0.5) / f0
    amplitudes = 1e-7 * np.exp(growth * cycles)
    assert growth_per_cycle(times, amplitudes, f0, 2e-7, 1e-6) == pytest.approx(growth, rel=1e-6)
    with pytest.raises(MeasureError):
        growth_per_cycle(times, amplitudes, f0, 2e-7, 1.0)
    with pytest.raises(MeasureError):
        growth_per_cycle(times, amplitudes, f0, 1e-6, 2e-7)


def test_linear_growth():
    assert linear_growth(10_000, 2.0) == pytest.approx(math.pi * 1e-4)
    assert linear_growth(10_000, 0.5) < 0
    with pytest.raises(MeasureError):
        linear_growth(0, 2.0)


# TRAPEZOIDAL STEP

def test_warped_frequency_is_undone_by_the_trapezoidal_correction():
    shown = measure_warped(40e6)
    # the LC tank of tests/cases/lc_trap.sp shows -1315 ppm at 0.5 ns
    assert 1e6 * (shown / 40e6 - 1) == pytest.approx(-1315, abs=5)
    assert trapezoidal_frequency(shown, [STEP]) == pytest.approx(40e6, rel=1e-9)


def test_whole_period_points():
    frequency = 39.947e6
    points = whole_period_points(frequency)
    periods = points * frequency * STEP
    assert 150 <= periods <= 250
    assert abs(periods - round(periods)) < 0.02


# PHASE NOISE

def test_phase_noise_from_density_and_carrier():
    assert phase_noise_dbc([1e-8], 0.1)[0] == pytest.approx(10 * math.log10(5e-15), abs=1e-9)
    assert phase_noise_dbc([1e-8], 0.2)[0] == pytest.approx(10 * math.log10(5e-15) - 6.0206,
                                                           abs=1e-3)
    with pytest.raises(MeasureError):
        phase_noise_dbc([1e-8], 0.0)
    with pytest.raises(MeasureError):
        phase_noise_dbc([-1e-8], 0.1)


def test_leeson():
    f0, quality = 40e6, 8000
    corner = f0 / (2 * quality)
    floor = 10 * math.log10(1e-23 / (2 * 1e-5 ** 2))
    values = leeson_dbc([corner, 10 * corner, 1e4 * corner], f0, quality, 1e-23, 1e-5)
    assert values[0] == pytest.approx(floor + 10 * math.log10(2), abs=1e-9)
    assert values[1] == pytest.approx(floor + 10 * math.log10(1.01), abs=1e-9)
    assert values[2] == pytest.approx(floor, abs=1e-6)
    with pytest.raises(MeasureError):
        leeson_dbc([0.0], f0, quality, 1e-23, 1e-5)
    with pytest.raises(MeasureError):
        leeson_dbc([1e3], f0, quality, 1e-23, 0.0)


def test_motional_noise_and_loaded_q(tmp_path):
    card = read_model_card(write(tmp_path, CARD))
    range_a = RANGES[0]
    thermal = 4 * BOLTZMANN * 300.15 * 1e3 / 1220 ** 2
    amplifier = (4.2e-12 * 1160 / 1220) ** 2
    assert motional_noise(card, range_a) == pytest.approx(thermal + amplifier, rel=1e-9)
    assert loaded_q(card, range_a) == pytest.approx(10_000 * 1000 / 1220, rel=1e-12)


# LOOP OF THE MODEL

def critical_driver_gain(card, rng, start):
    """(frequency, gd) at which the motional branch meets a loop of exactly -R_m - jX_m.

    The motional branch sees the rest of the circuit as Z_ext = (v_sense - v_drive) / i for a
    current i drawn from drive and returned into sense. The loop oscillates where
    Z_m + Z_ext = 0, so every loop-gain definition reaches 1 at zero phase there.
    """
    name = rng.name
    electrode = 1e-12
    inductance, capacitance = rng.motional_inductance, rng.motional_capacitance

    def external(freq, gain):
        s = 2j * np.pi * freq
        wn, wp = 2 * np.pi * card[f"fn_{name}"], 2 * np.pi * card[f"fp_{name}"]
        second_order = 1 + s / (wn * card[f"qn_{name}"]) + (s / wn) ** 2
        lag = (s + 2 * np.pi * card[f"lag_zero_{name}"]) / (s + 2 * np.pi * card[f"lag_pole_{name}"])
        tia = card[f"z_{name}"] * lag / ((1 + s / wp) * second_order)
        # the driver ahead of its limiter, so without the output pole
        switched = ({"fsw": card["fsw_b"], "shelf": card["shelf_b"]} if name == "b"
                    else {"fi": card["fi_a"]})
        driver = driver_response(freq, gain, card[f"fl_{name}"], card[f"fh_{name}"],
                                 card[f"fx_{name}"], 0.0, **switched)
        forward = driver * tia
        rin, rdrv, cdum = card[f"rin_{name}"], card["rdrv"], card["cdum"]
        matrix = np.array([
            [-s * electrode - 1 / rin, s * electrode],
            [forward / (rin * rdrv) + s * electrode,
             -forward * s * cdum / rdrv - 1 / rdrv - s * cdum - s * electrode]])
        sense, drive = np.linalg.solve(matrix, np.array([-1, 1]))
        return sense - drive

    def residual(unknown):
        freq, gain = unknown[0] * 1e6, unknown[1]
        s = 2j * np.pi * freq
        total = rng.rm + s * inductance + 1 / (s * capacitance) + external(freq, gain)
        return [total.real, total.imag]

    frequency, gain = fsolve(residual, [40.0, start], xtol=1e-13)
    return frequency * 1e6, gain


def test_linearised_loop_sits_at_the_analytic_oscillation_threshold(tmp_path, osdi):
    card = read_model_card(CASES / "va_params.inc")
    range_a = RANGES[0]
    include = f".include {card.path.resolve()}"
    loop = loop_gain(tmp_path / "loop", include, card.name, range_a, osdi)
    assert loop.gain > 1
    gain, _, linear = linearised_loop(tmp_path / "linear", card, range_a, loop, osdi)

    frequency, critical = critical_driver_gain(card, range_a, card["gd_a"] / loop.gain)
    assert linear.gain == pytest.approx(0.999, abs=1e-4)
    # just below the threshold, and by about the 0.1% that the loop gain is below 1
    assert gain / critical == pytest.approx(0.999, abs=1e-3)
    assert linear.frequency == pytest.approx(frequency, abs=5.0)


def test_fixed_step_check():
    time = np.arange(1001) * STEP
    check_fixed_step(time, time[0], time[-1])
    cut = np.concatenate((time[:500], time[500] + np.arange(100) * STEP / 4,
                          time[500] + 25 * STEP + np.arange(400) * STEP))
    with pytest.raises(RecordError):
        check_fixed_step(cut, cut[0], cut[-1])
    with pytest.raises(MeasureError):
        check_fixed_step(time, 2.0, 3.0)

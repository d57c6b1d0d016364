import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from esscat.measure import (bandwidth_3db, frequency_from_crossings, phase_shift_deg,
                            transimpedance_dbohm, trapezoidal_frequency, value_at)
from esscat.rawfile import read_plot, read_raw

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def run_ngspice(folder, deck_text, deck_name, outputs, spiceinit=("set num_threads=1",)):
    """Run one ngspice batch job in folder and fail unless every output file appears."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the simulation checks cannot run")
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / deck_name).write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                            capture_output=True, text=True)
    log = (result.stdout + result.stderr)[-3000:]
    if result.returncode != 0:
        pytest.fail(f"ngspice stopped with code {result.returncode} on {deck_name}:\n{log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        pytest.fail(f"ngspice wrote no {', '.join(missing)} for {deck_name}:\n{log}")
    return [folder / name for name in outputs]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, the IHP SG13G2 resistor checks cannot run")
    ngspice = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    for needed in (ngspice / "models" / "cornerRES.lib", ngspice / "osdi" / "r3_cmc.osdi"):
        if not needed.is_file():
            pytest.fail(f"{needed} is missing (PDK_ROOT={root})")
    return root


# RC POLE

def test_rc_pole(tmp_path):
    deck = (CASES / "rc_pole.sp").read_text()
    (raw,) = run_ngspice(tmp_path, deck, "rc_pole.sp", ["rc_pole.raw"])
    ac = read_plot(raw, "AC Analysis")
    freq, z = ac["frequency"], ac["v(out)"]

    resistance, capacitance = 1e3, 159.15e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    assert bandwidth_3db(freq, z, reference=1e3) == pytest.approx(pole, rel=0.02)

    expected_shift = -(45 - math.degrees(math.atan(0.1)))
    assert phase_shift_deg(freq, z, 0.1 * pole, pole) == pytest.approx(expected_shift, abs=1.0)

    low = 10 ** (transimpedance_dbohm(freq, z, 1e3) / 20)
    assert low == pytest.approx(resistance, rel=0.01)


def test_binary_and_ascii_agree(tmp_path):
    deck = (CASES / "rc_formats.sp").read_text()
    binary, text = run_ngspice(tmp_path, deck, "rc_formats.sp",
                               ["formats_binary.raw", "formats_ascii.raw"])
    binary_plots, text_plots = read_raw(binary), read_raw(text)

    names = ["Operating Point", "AC Analysis", "Transient Analysis",
             "Noise Spectral Density Curves", "Integrated Noise"]
    assert [plot.plotname for plot in binary_plots] == names
    assert [plot.plotname for plot in text_plots] == names
    for from_binary, from_text in zip(binary_plots, text_plots):
        assert from_binary.names == from_text.names
        assert from_binary.is_complex == from_text.is_complex
        for name in from_binary.names:
            np.testing.assert_allclose(from_binary[name], from_text[name], rtol=1e-12, atol=1e-30)

    op, ac, tran, noise, _ = binary_plots
    assert op["v(out)"][0] == pytest.approx(0.5, rel=1e-9)
    assert ac.is_complex and not tran.is_complex
    assert tran["time"][-1] == pytest.approx(3e-6)
    pole = 1 / (2 * math.pi * 1e3 * 159.15e-12)
    gain = value_at(ac["frequency"], ac["v(out)"] / ac["v(in)"], pole)
    assert abs(gain) == pytest.approx(1 / math.sqrt(2), rel=1e-3)

    # A lone 1 kohm seen through its own capacitor at low frequency
    density = value_at(noise["frequency"], noise["onoise_spectrum"], 1e3)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * 1e3), rel=1e-3)


# KIT RESISTOR NOISE

@pytest.mark.parametrize("device", ["rppd", "rhigh"])
def test_resistor_thermal_noise(tmp_path, device):
    root = pdk_root()
    osdi = f"{root}/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"
    deck = (CASES / "res_noise.sp").read_text()
    deck = deck.replace("@PDK_ROOT@", root).replace("@DEVICE@", device)
    op_raw, noise_raw = run_ngspice(tmp_path, deck, "res_noise.sp", ["op.raw", "noise.raw"],
                                    spiceinit=("set num_threads=1", f"osdi {osdi}"))

    resistance = read_plot(op_raw, "Operating Point")["v(n)"][0] / 1e-6
    expected_range = {"rppd": (2.0e3, 3.5e3), "rhigh": (10e3, 25e3)}[device]
    assert expected_range[0] < resistance < expected_range[1]

    noise = read_plot(noise_raw, "Noise Spectral Density Curves")
    density = value_at(noise["frequency"], noise["onoise_spectrum"], 1e6)
    thermal = math.sqrt(4 * BOLTZMANN * (27 + KELVIN) * resistance)
    assert density == pytest.approx(thermal, rel=0.10)


# TRAPEZOIDAL RINGING

def test_lc_tank_frequency_after_the_trapezoidal_correction(tmp_path):
    deck = (CASES / "lc_trap.sp").read_text()
    (raw,) = run_ngspice(tmp_path, deck, "lc_trap.sp", ["lc_trap.raw"])
    plot = read_plot(raw)
    time, voltage = plot["time"], plot["v(top)"]
    window = (1e-6, 2e-6)
    inside = (time >= window[0]) & (time <= window[1])
    shown = frequency_from_crossings(time, voltage, *window)
    assert 1e6 * (shown / 40e6 - 1) == pytest.approx(-1315, abs=100)
    corrected = trapezoidal_frequency(shown, np.diff(time[inside]))
    assert 1e6 * (corrected / 40e6 - 1) == pytest.approx(0, abs=30)

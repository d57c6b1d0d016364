"""Behavioural study of the oscillator loop per corner, from the measured TIA responses.

Usage: python3 doc/driver_study.py [STUDY]

STUDY is the folder of `make study` (default build/study). Its tia/spec holds the ac_a and ac_b
runs at the five corners, supply/spec the loop probe and the driver's stage outputs at both
supply ends, and electrode/spec the stability benches with the electrode stepped.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from esscat.loopgain import probe_loop_gain, real_axis_margin_db, zero_phase_gain  # noqa: E402
from esscat.post import motional_loop  # noqa: E402
from esscat.rawfile import read_plot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
F0 = 40e6
Q = 100
C0 = 1e-12
RESONATOR_OHM = {"a": 1e3, "b": 4e3}

# rppd sheet and MIM density of each corner's sections, rppd at +170 ppm/K from 27 C
SHEET = {"typ": 1.0, "wcs": 286 / 260, "bcs": 234 / 260}
MIM = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
CORNER = {
    "tt": ("typ", 27),
    "ss_cold": ("wcs", -40),
    "ss_hot": ("wcs", 125),
    "ff_cold": ("bcs", -40),
    "ff_hot": ("bcs", 125),
}

# CANCELLATION
# C_dum and its offset (10/9 of a 1 pF electrode at typical MIM) against the electrode. A positive
# residual is under-cancelled. Without the offset C_dum is 10% low at the fast corners and 10% high
# at the slow ones.
OFFSET = 1 / 9


def residual(corner, electrode=1.0, offset=OFFSET):
    return electrode - (1 + offset) * MIM[CORNER[corner][0]]


RESIDUAL = {corner: residual(corner, offset=0.0) for corner in CORNERS}

# DRIVER SHAPINGS
# Corner frequencies in Hz at typical, in-band gain from TIA output to drive pin, and the number
# of high-pass poles. Every corner of the band-pass is an rppd-MIM product. The output pole is
# the drive load on its rppd.
SHAPINGS = {
    "first cut, low-pass at 28 MHz": {"b": dict(gain=1.6, high_pass=3e6, low_pass=28e6)},
    "as range A, low-pass at 300 MHz": {"b": dict(gain=1.6, high_pass=3e6, low_pass=300e6)},
    "high-pass at 23 MHz, low-pass at 69 MHz": {"b": dict(gain=1.6, high_pass=23e6, low_pass=69e6)},
    "high-pass at 42.5 MHz, low-pass at 55 MHz": {"b": dict(gain=1.87, high_pass=42.5e6, low_pass=55e6)},
    "chosen": {
        "a": dict(gain=1.25, high_pass=3e6, low_pass=300e6),
        "b": dict(gain=2.3, high_pass=25e6, low_pass=40e6, high_pass_order=2),
    },
}
OUTPUT_POLE = 450e6

# Driver gain at 40 MHz against typical, as a g_m R driver without degeneration gave it on the
# oscillator probe (range B, constant-gm bias).
GM_R_SPREAD = {"tt": 1.0, "ss_cold": 0.888, "ss_hot": 0.745, "ff_cold": 1.224, "ff_hot": 0.949}

# The same for the degenerated two-stage driver of the third revision's third attempt (driver
# bench, range B), whose stage gains still carry 1/g_m at 1.08 V.
DEGENERATED_SPREAD = {"tt": 1.0, "ss_cold": 1.07, "ss_hot": 0.46, "ff_cold": 1.43, "ff_hot": 0.68}

# SWING
# Recorded swing runs: DC margin in mV and its loss per mV of drive (fundamental, peak).
SWING = {("a", "ss_hot"): (45.0, 2.1), ("a", "ff_hot"): (49.0, 3.65), ("b", "ff_hot"): (49.0, 3.65)}
DRIVE_TT_MV = 15.0
SUPPLY = {"tt": 1.2, "ss_cold": 1.08, "ss_hot": 1.08, "ff_cold": 1.32, "ff_hot": 1.32}


def rc_scale(corner):
    section, temp = CORNER[corner]
    return SHEET[section] * (1 + 170e-6 * (temp - 27)) * MIM[section]


def driver(freq, corner, gain, high_pass, low_pass, high_pass_order=1, spread=None):
    scale = rc_scale(corner)
    s = 1j * freq
    shaping = ((s / (high_pass / scale)) / (1 + s / (high_pass / scale))) ** high_pass_order
    shaping = shaping / (1 + s / (low_pass / scale)) / (1 + s / (OUTPUT_POLE / scale))
    return gain * (spread[corner] if spread else 1.0) * shaping


def motional_admittance(freq, resistance):
    inductance = Q * resistance / (2 * math.pi * F0)
    capacitance = 1 / (2 * math.pi * F0 * Q * resistance)
    omega = 2 * math.pi * freq
    return 1 / (resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))


def tia(runs, bench, corner, widen=1.0):
    """Measured transimpedance, with its lag optionally cut as if the poles were widen times higher."""
    plot = read_plot(Path(runs) / bench / corner / "ac.raw")
    freq = plot["frequency"]
    z = plot["v(outp)"] - plot["v(outn)"]
    if widen != 1.0:
        phase = np.unwrap(np.angle(z))
        z = np.abs(z) * np.exp(1j * phase / widen)
    return freq, z


def loop_figures(freq, z, drive, resistance, residual):
    """Zero-phase gain and 40 MHz phase of the motional loop, and the residual loop's margin."""
    forward = z * drive
    feedthrough = forward * 2j * math.pi * freq * residual * C0
    margin = real_axis_margin_db(freq, -feedthrough) if residual else math.inf

    # the resonator is far narrower than the ac sweep's steps, so only the smooth part is
    # interpolated
    fine = np.linspace(0.9 * F0, 1.1 * F0, 8001)
    log_freq = np.log10(freq)
    magnitude = np.interp(np.log10(fine), log_freq, np.abs(forward))
    phase = np.interp(np.log10(fine), log_freq, np.unwrap(np.angle(forward)))
    forward_fine = magnitude * np.exp(1j * phase)
    feedthrough_fine = forward_fine * 2j * math.pi * fine * residual * C0
    motional = forward_fine * motional_admittance(fine, resistance) / (1 - feedthrough_fine)
    try:
        _, gain = zero_phase_gain(fine, motional, F0)
    except ValueError:
        gain = math.nan
    phase_40m = math.degrees(np.angle(forward_fine[np.argmin(np.abs(fine - F0))]))
    return gain, phase_40m, margin


def study(runs, name, shaping, widen=1.0, spread=None, offset=0.0, spread_name="g_m R"):
    print(f"\n{name}" + (f", TIA lag cut by {widen:g}" if widen != 1.0 else "")
          + (f", driver gain spread as {spread_name}" if spread else "")
          + (f", offset {offset:.3f} of C_dum" if offset else ""))
    print(f"{'range':6}{'corner':10}{'zero-phase gain':>17}{'phase at 40 MHz':>17}"
          f"{'residual':>10}{'margin dB':>11}" + (f"{'at +10%':>9}{'at +20%':>9}" if offset else ""))
    for range_name, parameters in shaping.items():
        gains = []
        for corner in CORNERS:
            freq, z = tia(runs, f"ac_{range_name}", corner, widen)
            # positive feedback through the motional branch: the loop sign makes forward real
            # and positive in band
            z = z * np.sign(z[np.argmin(np.abs(freq - 10e6))].real)
            drive = driver(freq, corner, spread=spread, **parameters)
            error = residual(corner, offset=offset)
            gain, phase, margin = loop_figures(freq, z, drive, RESONATOR_OHM[range_name], error)
            gains.append(gain)
            line = (f"{range_name.upper():6}{corner:10}{gain:17.2f}{phase:17.1f}"
                    f"{100 * error:+9.0f}%{margin:11.1f}")
            if offset:
                for electrode in (1.1, 1.2):
                    stepped = residual(corner, electrode, offset)
                    line += f"{loop_figures(freq, z, drive, RESONATOR_OHM[range_name], stepped)[2]:9.1f}"
            print(line)
        finite = [gain for gain in gains if math.isfinite(gain) and gain > 0]
        if len(finite) == len(gains):
            print(f"{range_name.upper():6}{'spread':10}{max(finite) / min(finite):17.2f}")


def swing_budget():
    """Drive amplitude at each corner with a supply-fraction limiter and the swing margin it leaves."""
    print("\nswing budget, drive near 15 mV at tt and proportional to the supply")
    print(f"{'range':6}{'corner':10}{'drive mV':>10}{'DC margin mV':>14}{'mV per mV':>11}{'margin mV':>11}")
    for (range_name, corner), (margin, slope) in SWING.items():
        drive = DRIVE_TT_MV * SUPPLY[corner] / SUPPLY["tt"]
        print(f"{range_name.upper():6}{corner:10}{drive:10.1f}{margin:14.1f}{slope:11.2f}"
              f"{margin - slope * drive:11.1f}")


# FOURTH REVISION
# Measured runs of `make study`: the loop probe of the oscillator benches alone, the driver's
# stage outputs and the stability benches with the electrode stepped, each at both supply ends.
SUPPLIES = (1.08, 1.32)
ELECTRODES = (0.9e-12, 1e-12, 1.1e-12)
STAGES = ("d1", "d2", "d3", "d4")


def run_folder(runs, bench, corner, **at):
    runs = Path(runs) / "spec"
    name = corner + "".join(f"_{key}_{value:g}" for key, value in at.items())
    folder = Path(runs) / bench / name
    if not folder.is_dir():
        raise SystemExit(f"no run {folder}; run make study first")
    return folder


def at_40m(freq, values):
    return values[np.argmin(np.abs(freq - F0))]


def stage_figures(folder):
    """Gain and phase at 40 MHz of each driver stage and of the output pair, in turn."""
    plot = read_plot(folder / "driver_stages.raw")
    freq = plot["frequency"]
    nodes = [plot["v(inp)"] - plot["v(inn)"]]
    nodes += [plot[f"v(xdrv.{stage}p)"] - plot[f"v(xdrv.{stage}n)"] for stage in STAGES]
    nodes.append(plot["v(drive)"])
    figures = []
    for before, after in zip(nodes[:-1], nodes[1:]):
        ratio = at_40m(freq, after / before)
        figures.append((abs(ratio), math.degrees(np.angle(ratio))))
    whole = at_40m(freq, nodes[-1] / nodes[0])
    return figures, (abs(whole), math.degrees(np.angle(whole)))


def probe_figures(folder):
    """Zero-phase loop gain and loop phase at 40 MHz, as the oscillator benches' post reads them."""
    freq, loop = probe_loop_gain(read_plot(folder / "probe_v.raw"), read_plot(folder / "probe_i.raw"),
                                 "v(drive)", "i(vprobe)")
    _, feedthrough = probe_loop_gain(read_plot(folder / "probe_open_v.raw"),
                                     read_plot(folder / "probe_open_i.raw"), "v(drive)", "i(vprobe)")
    motional = motional_loop(-loop, -feedthrough)
    _, gain = zero_phase_gain(freq, motional, F0)
    return gain, math.degrees(np.angle(at_40m(freq, motional)))


def residual_margin(folder):
    freq, loop = probe_loop_gain(read_plot(folder / "feed_v.raw"), read_plot(folder / "feed_i.raw"),
                                 "v(drive)", "i(vfeed)")
    return real_axis_margin_db(freq, loop)


def tanh_share(loop_gain, points=2001):
    """Fundamental of a tanh limiter settled at a small-signal loop gain, over its hard limit."""
    if not loop_gain > 1:
        return 0.0
    theta = np.linspace(0, math.pi, points)
    step = theta[1] - theta[0]

    def describing(amplitude):
        integrand = np.tanh(amplitude * np.sin(theta)) * np.sin(theta)
        return 2 / (math.pi * amplitude) * step * (integrand.sum() - (integrand[0] + integrand[-1]) / 2)

    low, high = 1e-6, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if describing(middle) > 1 / loop_gain:
            low = middle
        else:
            high = middle
    return middle * describing(middle) / (4 / math.pi)


def fourth_revision(runs):
    print("\nfourth revision: measured runs at both supply ends (make study); the probe on the extracted")
    print("core, the driver stages and the stability benches on schematics")
    print("Stage columns give gain/phase at 40 MHz of each stage, then the output pair. The drive is an")
    print("estimate: the tt drive of the oscillator bench scaled by the supply and by a tanh limiter")
    print("settled at the probe's zero-phase loop gain.")
    header = (f"{'range':6}{'corner':9}{'vdd':>5}"
              + "".join(f"{name:>12}" for name in ("stage 1", "stage 2", "stage 3", "stage 4", "output"))
              + f"{'driver':>13}{'loop gain':>10}{'phase':>7}{'drive mV':>9}"
              + "".join(f"{f'{1e12 * e:g} pF dB':>11}" for e in ELECTRODES))
    print(header)
    for range_name in ("a", "b"):
        for corner in CORNERS:
            for supply in SUPPLIES:
                stages, whole = stage_figures(run_folder(Path(runs) / "supply", f"driver_stages_{range_name}",
                                                         corner, vdd=supply))
                gain, phase = probe_figures(run_folder(Path(runs) / "supply", f"probe_{range_name}",
                                                       corner, vdd=supply))
                amplitude = DRIVE_TT_MV * supply / SUPPLY["tt"] * tanh_share(gain)
                line = f"{range_name.upper():6}{corner:9}{supply:5.2f}"
                line += "".join(f"{stage_gain:7.3f}/{stage_phase:+4.0f}" for stage_gain, stage_phase in stages)
                line += f"{whole[0]:6.2f}/{whole[1]:+4.0f}  {gain:9.2f}{phase:+7.1f}{amplitude:9.1f}"
                for electrode in ELECTRODES:
                    folder = run_folder(Path(runs) / "electrode", f"stability_{range_name}", corner,
                                        electrode=electrode, vdd=supply)
                    line += f"{residual_margin(folder):11.1f}"
                print(line)


def main(argv):
    study_runs = Path(argv[1]) if len(argv) > 1 else Path("build/study")
    runs = study_runs / "tia" / "spec"
    print("Generated by doc/driver_study.py from the runs of make study in", study_runs)
    print("Driver output pole at typical:", f"{OUTPUT_POLE / 1e6:g} MHz")
    for name, shaping in SHAPINGS.items():
        study(runs, name, shaping)
    study(runs, "chosen", SHAPINGS["chosen"], widen=1.2)
    study(runs, "chosen", SHAPINGS["chosen"], spread=GM_R_SPREAD)

    # THIRD REVISION
    for name in ("first cut, low-pass at 28 MHz", "chosen"):
        study(runs, name, SHAPINGS[name], offset=OFFSET)
    study(runs, "chosen", SHAPINGS["chosen"], spread=DEGENERATED_SPREAD, offset=OFFSET,
          spread_name="the degenerated attempt")
    swing_budget()

    fourth_revision(study_runs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

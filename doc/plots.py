"""Draws the datasheet's curves from the raw files of the last `signoff run signoff/esscat.toml`.

Usage: python3 doc/plots.py [EXTRACTED_RUN]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, ".")
from esscat import measure  # noqa: E402
from esscat.post import kick_time  # noqa: E402
from esscat.rawfile import read_plot  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RESONANCE_HZ = 40e6
SIZE = (6.4, 3.6)


def transimpedance(run, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for bench, style in (("ac_a", "-"), ("ac_b", "--")):
        for corner in CORNERS:
            plot = read_plot(run / "spec" / bench / corner / "ac.raw")
            z = plot["v(outp)"] - plot["v(outn)"]
            label = f"{corner}" if bench == "ac_a" else None
            axes.semilogx(plot.scale, 20 * np.log10(np.abs(z)), style, label=label,
                          color=f"C{CORNERS.index(corner)}", linewidth=1)
    axes.set_xlim(1e6, 3e9)
    axes.set_ylim(40, 85)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBohm)")
    axes.set_title("Range A (solid) and range B (dashed), extracted core", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "transimpedance.png")
    plt.close(figure)


def startup(run, out, bench, name, title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    for corner in CORNERS:
        plot = read_plot(run / "spec" / bench / corner / "osc_kick.raw")
        t_kick = kick_time(plot["time"], plot["kick_pulse"])
        times, amplitudes = measure.envelope(plot["time"], plot["i(vkick)"], RESONANCE_HZ, t_kick)
        axes.plot((times - t_kick) * RESONANCE_HZ, 1e6 * amplitudes, label=corner, linewidth=1,
                  color=f"C{CORNERS.index(corner)}")
    axes.axvline(400, color="black", linewidth=0.6, linestyle=":")
    axes.set_xlabel("cycles after the 1% kick")
    axes.set_ylabel("motional current (uA, peak)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


def drive(run, out):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=100, sharey=True)
    for side, (bench, title) in zip(axes, (("oscillator", "range A"), ("oscillator_b", "range B"))):
        for corner in CORNERS:
            plot = read_plot(run / "spec" / bench / corner / "osc_settle.raw")
            time = plot["time"]
            last = time >= time[-1] - 3 / RESONANCE_HZ
            wave = plot["v(drive)"][last]
            side.plot((time[last] - time[last][0]) * 1e9, 1e3 * (wave - wave.mean()), linewidth=1,
                      label=corner, color=f"C{CORNERS.index(corner)}")
        side.set_xlabel("time (ns)")
        side.set_title(f"{title}, settled", fontsize=10)
        side.grid(True, linewidth=0.3)
    axes[0].set_ylabel("drive pin, AC part (mV)")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "drive.png")
    plt.close(figure)


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/esscat")
    out = Path("doc")
    transimpedance(run, out)
    startup(run, out, "oscillator", "startup_a.png",
            "Range A start-up, Q 100, 1 kohm resonator, extracted core")
    startup(run, out, "oscillator_b", "startup_b.png",
            "Range B start-up, Q 100, 4 kohm resonator, extracted core")
    drive(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

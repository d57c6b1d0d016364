"""Figures of the Esscat benches, printed as 'name = value' from the raw files a run wrote."""

import math
import os
import sys

import numpy as np

from . import measure
from .loopgain import mode_loop_gain, probe_loop_gain, real_axis_margin_db, zero_phase_gain
from .rawfile import read_plot

RESONANCE_HZ = 40e6


def _path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def _emit(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is {value}, not a finite figure")
    print(f"{name} = {value:.6g}")


# AC

def _follower_node(plot, node):
    # The extracted core names its nets flat (xfol_gp), the schematic by hierarchy (xfol.gp).
    names = [f"v(xdut.xcore.xfol_{node})", f"v(xdut.xcore.xfol.{node})"]
    found = [name for name in names if name in plot.names]
    if len(found) != 1:
        raise measure.MeasureError(f"ac.raw holds {len(found)} of {', '.join(names)}, not one")
    return plot[found[0]]


def ac():
    plot = read_plot(_path("ac.raw"))
    freq = plot["frequency"]
    z = plot["v(outp)"] - plot["v(outn)"]
    _emit("z_10m_dbohm", measure.transimpedance_dbohm(freq, z, 10e6))
    _emit("bw_mhz", measure.bandwidth_3db(freq, z, reference=10e6) / 1e6)
    _emit("phase_shift_deg", abs(measure.phase_shift_deg(freq, z, 10e6, 40e6)))

    # X pole as the follower sees it: v(gate)/v(x) = (gm + gmb)/gm + j f/f_X
    ratio = measure.value_at(freq, _follower_node(plot, "gp") / _follower_node(plot, "xp"), 10e6)
    if not ratio.imag > 0:
        raise measure.MeasureError(f"v(gate)/v(X) at 10 MHz is {ratio}, with no X-pole lag")
    _emit("fx_mhz", 10.0 / ratio.imag)

    loop = read_plot(_path("ac_loop.raw"))
    z_loop = loop["v(outp)"] - loop["v(outn)"]
    _emit("bw_in_loop_mhz", measure.bandwidth_3db(loop["frequency"], z_loop, reference=10e6) / 1e6)
    _emit("phase_in_loop_deg", abs(measure.phase_shift_deg(loop["frequency"], z_loop, 10e6, 40e6)))


# STABILITY

LOOPS = {
    "cm": ("v(vctl)", "i(vcm)"),
    "feed": ("v(drive)", "i(vfeed)"),
}
CAPACITIVE_NODES = ("v(ap)", "v(an)")
CAPACITIVE_PROBES = ("i(vcap_p)", "i(vcap_n)")


def _loop(name):
    node, branch = LOOPS[name]
    return probe_loop_gain(read_plot(_path(f"{name}_v.raw")), read_plot(_path(f"{name}_i.raw")),
                           node, branch)


def _capacitive_loop(mode):
    prefix = {"dm": "dm", "cm": "cmode"}[mode]
    return mode_loop_gain(read_plot(_path(f"{prefix}_v.raw")), read_plot(_path(f"{prefix}_i.raw")),
                          CAPACITIVE_NODES, CAPACITIVE_PROBES, mode)


def stability():
    freq, differential = _capacitive_loop("dm")
    _, common = _capacitive_loop("cm")
    pm_dm = measure.phase_margin_deg(freq, differential)
    pm_cm_mode = measure.phase_margin_deg(freq, common)
    _emit("pm_loop_deg", min(pm_dm, pm_cm_mode))
    _emit("pm_loop_dm_deg", pm_dm)
    _emit("pm_loop_cm_deg", pm_cm_mode)
    _emit("t0_loop_db", measure.value_at(freq, 20 * np.log10(np.abs(differential)), 10e6))
    freq, loop = _loop("cm")
    _emit("pm_cm_deg", measure.phase_margin_deg(freq, loop))
    freq, loop = _loop("feed")
    _emit("gm_feedthrough_db", real_axis_margin_db(freq, loop))
    above = freq >= 80e6
    _emit("t_feedthrough_80m", float(np.max(np.abs(loop[above]))))


# OSCILLATOR

def _settled(times, amplitudes, what, cycles=20, tolerance=0.02):
    last = amplitudes[-cycles:].mean()
    before = amplitudes[-2 * cycles:-cycles].mean()
    if abs(last / before - 1) > tolerance:
        raise measure.MeasureError(f"{what}: amplitude still moves by {100 * (last / before - 1):.1f}% "
                                   f"over the last {cycles} cycles before {times[-1]:g} s")
    return last


def kick_time(time, pulse):
    """Start of the kick: where the pulse across the kick source first reaches half its peak."""
    peak = np.max(np.abs(pulse))
    if not peak > 0:
        raise measure.MeasureError("the kick run has no kick pulse")
    index = int(np.argmax(np.abs(pulse) >= 0.5 * peak))
    return float(time[index])


def smallest_margin(plot, start, stop):
    """Smallest value of every margin_* trace of a transient plot between start and stop."""
    time = plot["time"]
    names = [name for name in plot.names if name.lower().startswith("margin_")]
    if not names:
        raise measure.MeasureError("the swing plot holds no margin_* traces")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return min(float(np.min(plot[name][inside])) for name in names)


def _resonator_loop(prefix):
    # closed loop 1/(1+T) from the probe, oscillation where L = -T reaches 1 at zero phase
    freq, loop = probe_loop_gain(read_plot(_path(f"{prefix}_v.raw")),
                                 read_plot(_path(f"{prefix}_i.raw")), "v(drive)", "i(vprobe)")
    return freq, -loop


def motional_loop(loop, feedthrough):
    """Loop gain of the motional branch with the feedthrough loop closed around it.

    loop is the probe's loop gain with the resonator in place and feedthrough the same with the
    motional branch open. The drive pin's C0 lies on the far side of the probe but C_dum does not,
    so only this form shows their cancellation. Both oscillate at the same frequency.
    """
    loop = np.asarray(loop, dtype=complex)
    feedthrough = np.asarray(feedthrough, dtype=complex)
    if loop.shape != feedthrough.shape:
        raise measure.MeasureError("motional_loop: the two loop gains differ in length")
    if np.any(feedthrough == 1):
        raise measure.MeasureError("motional_loop: the feedthrough loop alone reaches 1")
    return (loop - feedthrough) / (1 - feedthrough)


def oscillator_loop():
    freq, loop = _resonator_loop("probe")
    open_freq, feedthrough = _resonator_loop("probe_open")
    if not np.array_equal(freq, open_freq):
        raise measure.MeasureError("the two probe pairs have different frequency sweeps")
    motional = motional_loop(loop, feedthrough)
    frequency, gain = zero_phase_gain(freq, motional, RESONANCE_HZ)

    # The motional branch is real at series resonance, so the loop's phase there is that of
    # the TIA and driver.
    series = measure.value_at(freq, motional, RESONANCE_HZ)
    _emit("loop_zero_phase_gain", gain)
    _emit("loop_zero_phase_mhz", frequency / 1e6)
    _emit("loop_phase_40m_deg", math.degrees(np.angle(series)))
    _emit("loop_series_gain", abs(series))


def oscillator():
    oscillator_loop()
    settle = read_plot(_path("osc_settle.raw"))
    kick = read_plot(_path("osc_kick.raw"))
    time = settle["time"]
    end = time[-1]
    window = (end - 40 / RESONANCE_HZ, end)
    motional = settle["i(vkick)"]

    # The kick is 1% of the settle run's final amplitude, so that run must have settled,
    # and the kick run must end at the same amplitude.
    envelope_final = _settled(*measure.envelope(time, motional, RESONANCE_HZ), "settle run")
    t_kick = kick_time(kick["time"], kick["kick_pulse"])
    kick_final = _settled(*measure.envelope(kick["time"], kick["i(vkick)"], RESONANCE_HZ, t_kick),
                          "kick run")
    if abs(kick_final / envelope_final - 1) > 0.05:
        raise measure.MeasureError(f"the kick run ends at {kick_final:g} A, the settle run at "
                                   f"{envelope_final:g} A")

    final = measure.fundamental_amplitude(time, motional, RESONANCE_HZ, *window)
    drive = measure.fundamental_amplitude(time, settle["v(drive)"], RESONANCE_HZ, *window)
    sense = measure.fundamental_amplitude(time, settle["v(sense)"], RESONANCE_HZ, *window)
    # Trapezoidal integration shows the oscillation low by about 1300 ppm at 0.5 ns a step, so
    # the frequency is corrected with the window's own steps.
    inside = (time >= window[0]) & (time <= window[1])
    frequency = measure.trapezoidal_frequency(
        measure.frequency_from_crossings(time, motional, *window), np.diff(time[inside]))
    # Both runs approach the final amplitude from below, so the larger of the two is the nearer.
    cycles = measure.startup_cycles(kick["time"], kick["i(vkick)"], RESONANCE_HZ, t_kick,
                                    max(envelope_final, kick_final))

    _emit("startup_cycles", cycles)
    _emit("drive_mv", 1e3 * drive)
    _emit("freq_error_ppm", 1e6 * (frequency / RESONANCE_HZ - 1))
    _emit("motional_ua", 1e6 * final)
    _emit("sense_to_drive", sense / drive)


def swing():
    plot = read_plot(_path("osc_swing.raw"))
    time = plot["time"]
    _settled(*measure.envelope(time, plot["i(vkick)"], RESONANCE_HZ), "swing run")
    window = (time[-1] - 40 / RESONANCE_HZ, time[-1])
    _emit("swing_margin_mv", 1e3 * smallest_margin(plot, *window))
    _emit("swing_drive_mv", 1e3 * measure.fundamental_amplitude(time, plot["v(drive)"],
                                                               RESONANCE_HZ, *window))


COMMANDS = {"ac": ac, "stability": stability, "oscillator": oscillator, "swing": swing}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: python3 -m esscat.post {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    COMMANDS[argv[1]]()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

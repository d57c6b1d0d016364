import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure
from .rawfile import RawFileError, read_plot

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

SIGNAL_HZ = 40e6
REFERENCE_HZ = 10e6
ELECTRODE_F = 1e-12            # fixture electrode, sense to the AC-grounded drive pin
DRIVE_LOAD_F = 2e-12           # resonator feedthrough and dummy electrode
TIA_FIT_START_HZ = 1e6
LAG_START_HZ = 0.5e6           # the TIA's Z rises below a few MHz
LAG_LOWEST_HZ = 1e3
LAG_HIGHEST_HZ = 20e6
LAG_RATIO_MAX = 1e3
FIT_SPAN = 2.0                 # fit band ends at FIT_SPAN times the -3 dB frequency
DRIVER_BAND_DB = 20.0          # the driver fit takes the gain within this of its peak
ONE_DB = 10 ** (-1 / 20)
KNEE_LOWEST = 0.5
KNEE_HIGHEST = 20.0
FLOOR_KNEE = 4.0               # hard knee for a sweep that does not reach the limit


class SimulationError(RuntimeError):
    """An ngspice run that failed or wrote no usable result."""


# SPICE NUMBERS

_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 12.5u, 3meg or 1e-12."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)


def deck_params(text):
    """The name=value pairs of a deck's .param lines, values as written."""
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            params.update(re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]))
    return params


# DECKS

def expand_deck(text, header, netlist, folder, params=None):
    """A bench deck of benches/model with absolute paths and its .param values replaced.

    The header follows the title line. `.include cells/esscat.spice` becomes the cell netlist
    and the esscat cell, `.include esscat_model.inc` the fitted model in folder, and any
    other include is taken from the project.
    """
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise SimulationError("the deck has no title line")
    params = dict(params or {})
    body = [lines[0], f".include {header}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            name = words[1]
            if name == "cells/esscat.spice":
                body += [f".include {netlist}", f".include {ROOT / name}"]
            elif name == "esscat_model.inc":
                body.append(f".include {Path(folder) / name}")
            else:
                body.append(f".include {ROOT / name}")
        elif line.lower().startswith(".param") and params:
            for name in list(params):
                pattern = rf"(\b{name}\s*=\s*)\S+"
                if re.search(pattern, line):
                    value = params.pop(name)
                    line = re.sub(pattern, lambda match: f"{match.group(1)}{value}", line, count=1)
            body.append(line)
        else:
            body.append(line)
    if params:
        raise SimulationError(f"the deck sets no {', '.join(sorted(params))}")
    return "\n".join(body) + "\n"


def simulate(name, folder, header, netlist, params=None):
    """Run benches/model/NAME.sp in its own folder under folder and return that folder."""
    text = (DECKS / f"{name}.sp").read_text()
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / f"{name}.sp").write_text(expand_deck(text, header, netlist, folder, params))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise SimulationError(f"{name}: ngspice failed; see {run / name}.log")
    # A failed operating point silently turns into a transient one, which the figures taken
    # from it cannot trust.
    if re.search(r"transient op", log, re.IGNORECASE):
        raise SimulationError(f"{name}: the operating point did not converge; see {run / name}.log")
    return run


def _plot(folder, name):
    return read_plot(Path(folder) / name)


# MODEL RESPONSES

def tia_response(freq, z, fn, qn, fp, lag_zero=1e3, lag_pole=1e3):
    """z (s + wz)/(s + wl) / ((1 + s/wp) (1 + s/(wn qn) + s^2/wn^2)), the model's TIA without
    its input pole."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wn, wp = 2 * np.pi * fn, 2 * np.pi * fp
    lag = (s + 2 * np.pi * lag_zero) / (s + 2 * np.pi * lag_pole)
    return z * lag / ((1 + s / wp) * (1 + s / (wn * qn) + (s / wn) ** 2))


def input_pole(freq, rin, capacitance=ELECTRODE_F):
    """The pole that the model's rin forms with the electrode."""
    return 1 / (1 + 2j * np.pi * np.asarray(freq, dtype=float) * rin * capacitance)


def driver_response(freq, gd, fl, fh, fx, rdrv, fsw=None, shelf=None, load=DRIVE_LOAD_F, fi=None):
    """Drive pin over the differential input, as the model's driver gives it.

    Range A has an input coupling high-pass at fi (at fl when fi is not given) and three more at
    fl. Range B, given fsw and shelf, has two at fl and two switched gates s F / (s + wl F),
    F = (shelf + s/wsw) / (1 + s/wsw). Then come the pole pair at fh, the extra pole at fx and
    the output pole of rdrv with load.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wl = 2 * np.pi * fl
    coupling = s / (s + wl)
    if fsw is None:
        highpass = coupling ** 3 * s / (s + 2 * np.pi * (fl if fi is None else fi))
    else:
        shunt = (shelf + s / (2 * np.pi * fsw)) / (1 + s / (2 * np.pi * fsw))
        highpass = coupling ** 2 * (s * shunt / (s + wl * shunt)) ** 2
    lowpass = 1 / ((1 + s / (2 * np.pi * fh)) ** 2 * (1 + s / (2 * np.pi * fx)))
    return gd * highpass * lowpass / (1 + s * rdrv * load)


def tanh_fundamental(amplitude, limit):
    """Peak fundamental of limit * tanh(a sin(t) / limit) for each amplitude a."""
    phase = 2 * np.pi * (np.arange(256) + 0.5) / 256
    amplitude = np.asarray(amplitude, dtype=float)
    wave = limit * np.tanh(np.multiply.outer(amplitude, np.sin(phase)) / limit)
    return 2 * np.mean(wave * np.sin(phase), axis=-1)


def knee_fundamental(amplitude, limit, knee):
    """Peak fundamental of x / (1 + |x / limit|^(2 knee))^(1 / (2 knee)) with x = a sin(t), for
    each amplitude a."""
    phase = 2 * np.pi * (np.arange(256) + 0.5) / 256
    amplitude = np.asarray(amplitude, dtype=float)
    wave = np.multiply.outer(amplitude, np.sin(phase))
    wave = wave / (1 + np.abs(wave / limit) ** (2 * knee)) ** (0.5 / knee)
    return 2 * np.mean(wave * np.sin(phase), axis=-1)


# FITS

def _sweep(freq, response, what, name="response"):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or response.shape != freq.shape or freq.size < 2:
        raise measure.MeasureError(f"{what}: frequency and {name} must be 1-D and of one length")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(response)):
        raise measure.MeasureError(f"{what}: the {name} holds NaN or inf")
    return freq, response


def _band(freq, response, start, stop, what):
    freq, response = _sweep(freq, response, what)
    if stop > freq[-1]:
        raise measure.MeasureError(f"{what}: the sweep ends at {freq[-1]:g} Hz, short of "
                                   f"{stop:g} Hz")
    inside = (freq >= start) & (freq <= stop)
    if np.count_nonzero(inside) < 20:
        raise measure.MeasureError(f"{what}: fewer than 20 points between {start:g} and "
                                   f"{stop:g} Hz")
    return freq[inside], response[inside]


def _log_ratio(model, target):
    ratio = np.log(model / target)
    return np.concatenate([ratio.real, ratio.imag])


def _solve(residual, starts, lower, upper, what):
    best = None
    for start in starts:
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=2000)
        if result.status > 0 and np.all(np.isfinite(result.x)):
            if best is None or result.cost < best.cost:
                best = result
    if best is None:
        raise measure.MeasureError(f"{what}: the fit does not converge from any of "
                                   f"{len(starts)} starting points")
    return best


def _sign(value, what):
    if value.real == 0:
        raise measure.MeasureError(f"{what}: the in-band response has no sign")
    return math.copysign(1.0, value.real)


def fit_tia(freq, z, rin, start=TIA_FIT_START_HZ):
    """z, fn, qn, fp and the lag pair of the model's TIA from the transistors' Z(f) with the
    electrode.

    The target is Z(f) (1 + j w rin C), because the model's own rin forms that pole with the
    electrode. The fit runs on the log of the complex ratio from start to twice the -3 dB
    frequency. Returns the parameters and the rms error of the fit in percent.
    """
    target = np.asarray(z) / input_pole(freq, rin)
    bandwidth = measure.bandwidth_3db(freq, target, reference=REFERENCE_HZ)
    sign = _sign(measure.value_at(freq, target, REFERENCE_HZ), "fit_tia")
    freq, target = _band(freq, target, start, FIT_SPAN * bandwidth, "fit_tia")

    # The lag pair is fitted as its zero and the log of its zero-to-pole ratio, so that the
    # pole never rises above the zero.
    def unpack(p):
        fn, qn, fp, lag_zero = np.exp(p[1:5])
        return sign * math.exp(p[0]), fn, qn, fp, lag_zero, lag_zero * math.exp(-p[5])

    def residual(p):
        return _log_ratio(tia_response(freq, *unpack(p)), target)

    scale = math.log(abs(measure.value_at(freq, target, REFERENCE_HZ)))
    starts = [[scale, math.log(bandwidth), math.log(q), math.log(m * bandwidth),
               math.log(LAG_START_HZ), lag]
              for q in (0.5, 0.7, 1.0) for m in (1.5, 4.0, 20.0) for lag in (0.01, 1.0)]
    top = freq[-1]
    lower = [scale - 3, math.log(0.1 * bandwidth), math.log(0.05), math.log(0.1 * bandwidth),
             math.log(LAG_LOWEST_HZ), 0.0]
    upper = [scale + 3, math.log(100 * top), math.log(20.0), math.log(1000 * top),
             math.log(LAG_HIGHEST_HZ), math.log(LAG_RATIO_MAX)]
    best = _solve(residual, starts, lower, upper, "fit_tia")
    z0, fn, qn, fp, lag_zero, lag_pole = unpack(best.x)
    error = tia_response(freq, z0, fn, qn, fp, lag_zero, lag_pole) / target - 1
    return {"z": z0, "fn": float(fn), "qn": float(qn), "fp": float(fp),
            "lag_zero": float(lag_zero), "lag_pole": float(lag_pole)}, \
        float(100 * np.sqrt(np.mean(np.abs(error) ** 2)))


def driver_band(freq, gain, what="driver_band"):
    """The part of the sweep around the peak of |gain| that stays within DRIVER_BAND_DB of it."""
    freq, gain = _sweep(freq, gain, what, "gain")
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    inside = magnitude >= magnitude[peak] * 10 ** (-DRIVER_BAND_DB / 20)
    below = np.nonzero(~inside[:peak])[0]
    above = np.nonzero(~inside[peak:])[0]
    if below.size == 0 or above.size == 0:
        raise measure.MeasureError(f"{what}: the gain does not fall {DRIVER_BAND_DB:g} dB below "
                                   f"its peak on both sides between {freq[0]:g} and "
                                   f"{freq[-1]:g} Hz")
    start, stop = below[-1] + 1, peak + above[0]
    if stop - start < 20:
        raise measure.MeasureError(f"{what}: fewer than 20 points within {DRIVER_BAND_DB:g} dB "
                                   f"of the peak")
    return freq[start:stop], gain[start:stop]


def _corners(freq, gain):
    half = np.nonzero(np.abs(gain) >= np.abs(gain).max() * math.sqrt(0.5))[0]
    return float(freq[half[0]]), float(freq[half[-1]])


def fit_driver(freq, gain, rdrv, switched=False, load=DRIVE_LOAD_F):
    """gd, fl, fh and fx of one range of the model's driver from its gain, v(drive)/v(in).

    With switched, the range also has fsw and shelf of its two switched gates (range B). The
    output pole is rdrv with load and is not fitted. The fit runs on the log of the complex
    ratio over driver_band. Returns the parameters and the rms error of the fit in percent.
    """
    what = "fit_driver"
    freq, gain = driver_band(freq, gain, what)
    peak = int(np.argmax(np.abs(gain)))
    sign = _sign(gain[peak], what)
    size = float(np.abs(gain[peak]))
    low, high = _corners(freq, gain)
    names = ["gd", "fl", "fh", "fx"] + (["fsw", "shelf"] if switched else ["fi"])

    def unpack(p):
        params = {name: float(value) for name, value in zip(names, np.exp(p))}
        params["gd"] *= sign
        return params

    def residual(p):
        return _log_ratio(driver_response(freq, rdrv=rdrv, load=load, **unpack(p)), gain)

    # bounds and starts against the -3 dB corners
    lower = {"gd": size / 20, "fl": 1e-3 * low, "fh": 0.1 * high, "fx": 0.3 * high,
             "fsw": 0.05 * low, "shelf": 1e-3, "fi": 1e-3 * low}
    upper = {"gd": 20 * size, "fl": 2 * low, "fh": 100 * high, "fx": 1000 * high,
             "fsw": 20 * low, "shelf": 1.0, "fi": 3 * low}
    guesses = {"gd": [1.2 * size], "fh": [high, 2 * high],
               "fx": [0.5 * high, 3 * high, 10 * high]}
    if switched:
        guesses.update(fl=[0.05 * low, 0.2 * low], fsw=[0.7 * low, 2 * low], shelf=[0.2, 0.5])
    else:
        guesses.update(fl=[0.05 * low, 0.3 * low], fi=[0.3 * low, low])
    starts = [np.log(start) for start in itertools.product(*(guesses[name] for name in names))]
    best = _solve(residual, starts, np.log([lower[name] for name in names]),
                  np.log([upper[name] for name in names]), what)
    params = unpack(best.x)
    error = driver_response(freq, rdrv=rdrv, load=load, **params) / gain - 1
    return params, float(100 * np.sqrt(np.mean(np.abs(error) ** 2)))


def fit_limit(linear, fundamental, after=1.0):
    """Limit L of L tanh(x / L) whose fundamental, times after, follows the measured one.

    linear holds the peak amplitudes that x would have without limiting and fundamental the
    measured peak fundamentals at the output, after a linear stage of gain |after|. The fit
    is on the log of the ratio. Returns (L, rms error in percent).
    """
    linear = np.asarray(linear, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    after = np.broadcast_to(np.abs(np.asarray(after, dtype=float)), linear.shape)
    if linear.ndim != 1 or linear.size < 2 or fundamental.shape != linear.shape:
        raise measure.MeasureError("fit_limit: at least two amplitudes of one length are needed")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(fundamental))
            and np.all(linear > 0) and np.all(fundamental > 0) and np.all(after > 0)):
        raise measure.MeasureError("fit_limit: amplitudes must be finite and above zero")
    reference = float(np.max(fundamental / after))

    def residual(p):
        return np.log(after * tanh_fundamental(linear, math.exp(p[0])) / fundamental)

    starts = [[math.log(factor * reference)] for factor in (0.5, 1.0, 2.0)]
    best = _solve(residual, starts, [math.log(0.01 * reference)], [math.log(100 * reference)],
                  "fit_limit")
    limit = math.exp(best.x[0])
    error = after * tanh_fundamental(linear, limit) / fundamental - 1
    return limit, float(100 * np.sqrt(np.mean(error ** 2)))


def _amplitudes(linear, fundamental, what):
    linear = np.asarray(linear, dtype=float)
    fundamental = np.asarray(fundamental, dtype=float)
    if linear.ndim != 1 or linear.size < 2 or fundamental.shape != linear.shape:
        raise measure.MeasureError(f"{what}: at least two amplitudes of one length are needed")
    if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(fundamental))
            and np.all(linear > 0) and np.all(fundamental > 0)):
        raise measure.MeasureError(f"{what}: amplitudes must be finite and above zero")
    return linear, fundamental


def fit_knee(linear, fundamental):
    """vsw and knee of the TIA's limiter whose fundamental follows the measured one.

    linear holds the peak amplitudes of the TIA's output without limiting and fundamental the
    measured peak fundamentals. The fit is on the log of the ratio, with the knee between
    KNEE_LOWEST and KNEE_HIGHEST. Returns (vsw, knee, rms error in percent).
    """
    linear, fundamental = _amplitudes(linear, fundamental, "fit_knee")
    reference = float(np.max(fundamental))

    def residual(p):
        return np.log(knee_fundamental(linear, *np.exp(p)) / fundamental)

    starts = [[math.log(factor * reference), math.log(knee)]
              for factor in (0.7, 1.0, 1.5) for knee in (1.0, 3.0, 10.0)]
    lower = [math.log(0.01 * reference), math.log(KNEE_LOWEST)]
    upper = [math.log(100 * reference), math.log(KNEE_HIGHEST)]
    best = _solve(residual, starts, lower, upper, "fit_knee")
    limit, knee = np.exp(best.x)
    error = knee_fundamental(linear, limit, knee) / fundamental - 1
    return float(limit), float(knee), float(100 * np.sqrt(np.mean(error ** 2)))


def swing_limit(linear, fundamental):
    """vsw and knee from a stepped sweep: (vsw, knee, rms error in percent, compressed).

    When the largest step is compressed by less than 1 dB against the linear prediction, the
    sweep does not show the limit, so the largest fundamental is returned as a floor with
    FLOOR_KNEE.
    """
    linear, fundamental = _amplitudes(linear, fundamental, "swing_limit")
    top = int(np.argmax(linear))
    if fundamental[top] < ONE_DB * linear[top]:
        return (*fit_knee(linear, fundamental), True)
    limit = float(np.max(fundamental))
    error = knee_fundamental(linear, limit, FLOOR_KNEE) / fundamental - 1
    return limit, FLOOR_KNEE, float(100 * np.sqrt(np.mean(error ** 2))), False


# STEPPED SWEEPS

def step_fundamentals(time, signals, params):
    """Peak fundamental of each signal in each amplitude step of a stepped sweep.

    params are the deck's fsig, step_cycles and steps. The window is the second half of each
    step, whole cycles ending half a cycle before the next step, because the sample on the
    step itself already carries the next amplitude. Returns one array a signal.
    """
    frequency = spice_number(params["fsig"])
    cycles = int(spice_number(params["step_cycles"]))
    steps = int(spice_number(params["steps"]))
    if cycles < 2 or steps < 2:
        raise measure.MeasureError("step_fundamentals: at least two steps of two cycles each")
    measured = cycles // 2
    results = []
    for signal in signals:
        values = []
        for step in range(steps):
            stop = ((step + 1) * cycles - 0.5) / frequency
            values.append(measure.fundamental_amplitude(time, signal, frequency,
                                                        stop - measured / frequency, stop))
        results.append(np.array(values))
    return results


# BENCH

def _emit(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is {value}, not a finite figure")
    print(f"{name} = {value:.6g}")


def transistor_tia(run, params):
    operating = _plot(run, "tia_op.raw")
    ac = _plot(run, "tia_ac.raw")
    noise = _plot(run, "tia_noise.raw")
    swing = _plot(run, "tia_swing.raw")
    freq = ac["frequency"]
    z = ac["v(outp)"] - ac["v(outn)"]
    output, current = step_fundamentals(swing["time"], [swing["v(outp)"] - swing["v(outn)"],
                                                        swing["i(vswing)"]], params)
    return {
        "freq": freq,
        "z": z,
        "bandwidth": measure.bandwidth_3db(freq, z, reference=REFERENCE_HZ),
        "rin": measure.value_at(freq, ac["v(sense)"], SIGNAL_HZ).real,
        "vocm": float(0.5 * (operating["v(outp)"][0] + operating["v(outn)"][0])),
        "idd": float(-operating["i(vdd)"][0]),
        "noise": float(np.abs(noise["inoise_spectrum"][0])),
        "swing_input": current,
        "swing_output": output,
    }


def transistor_driver(run, params):
    operating = _plot(run, "driver_op.raw")
    ac = _plot(run, "driver_ac.raw")
    output = _plot(run, "driver_zout.raw")
    swing = _plot(run, "driver_swing.raw")
    zout = measure.value_at(output["frequency"], output["v(drive)"], SIGNAL_HZ)
    # The 2 pF load is the bench's own, so it is taken out of the output impedance.
    zout = 1 / (1 / zout - 2j * math.pi * SIGNAL_HZ * DRIVE_LOAD_F)
    drive, differential = step_fundamentals(
        swing["time"], [swing["v(drive)"], swing["v(inp)"] - swing["v(inn)"]], params)
    return {
        "freq": ac["frequency"],
        "gain": ac["v(drive)"] / (ac["v(inp)"] - ac["v(inn)"]),
        "rdrv": zout.real,
        "vdrive": float(operating["v(drive)"][0]),
        "swing_input": differential,
        "swing_output": drive,
    }


def model_line(params):
    return ".model esscat_fit esscat_model " + " ".join(
        f"{name}={value:.6g}" for name, value in params.items()) + "\n"


RANGES = ("a", "b")


def transistors(folder, header, netlist):
    """Run the transistor benches and read what the fits need, range by range."""
    tia = {}
    for name in RANGES:
        deck = f"tia_{name}"
        params = deck_params((DECKS / f"{deck}.sp").read_text())
        tia[name] = transistor_tia(simulate(deck, folder, header, netlist), params)

    # The driver inputs sit at the TIA's output common mode.
    driver = {}
    for name in RANGES:
        deck = f"driver_{name}"
        params = deck_params((DECKS / f"{deck}.sp").read_text())
        run = simulate(deck, folder, header, netlist, {"vcm": f"{tia['a']['vocm']:.6g}"})
        driver[name] = transistor_driver(run, params)
    return tia, driver


def fit_parameters(tia, driver):
    """The model's parameters from the transistor results, and the fit errors in percent."""
    errors, notes = {}, []
    rin = {name: tia[name]["rin"] for name in RANGES}
    for name in RANGES:
        if not rin[name] > 0:
            raise measure.MeasureError(f"the range {name.upper()} input resistance is "
                                       f"{rin[name]:g} ohm")
    rdrv = driver["a"]["rdrv"]
    if not rdrv > 0:
        raise measure.MeasureError(f"the driver output resistance is {rdrv:g} ohm")

    # TIA
    fits = {}
    for name in RANGES:
        fits[name], errors[f"tia_fit_error_{name}_pct"] = fit_tia(tia[name]["freq"],
                                                                 tia[name]["z"], rin[name])

    # TIA SWING
    # The limits are fitted to the compression against each block's own small-signal gain at
    # 40 MHz, so that a small gain error of the fit does not show up as limiting.
    limits, knees = {}, {}
    for name in RANGES:
        gain = abs(tia_response(SIGNAL_HZ, **fits[name]) * input_pole(SIGNAL_HZ, rin[name]))
        measured = abs(measure.value_at(tia[name]["freq"], tia[name]["z"], SIGNAL_HZ))
        limits[name], knees[name], errors[f"vsw_fit_error_{name}_pct"], compressed = swing_limit(
            gain * tia[name]["swing_input"], tia[name]["swing_output"] * gain / measured)
        if not compressed:
            notes.append(f"range {name.upper()}: the TIA compresses by less than 1 dB up to "
                         f"{1e6 * tia[name]['swing_input'].max():.3g} uA at 40 MHz, so vsw_{name} "
                         f"is the largest output swept, a floor, and knee_{name} is {FLOOR_KNEE:g}")

    # DRIVER
    drive_fits = {}
    for name in RANGES:
        drive_fits[name], errors[f"driver_fit_error_{name}_pct"] = fit_driver(
            driver[name]["freq"], driver[name]["gain"], rdrv, switched=name == "b")
    errors["driver_fit_error_pct"] = max(errors[f"driver_fit_error_{name}_pct"] for name in RANGES)

    # DRIVER LIMITING
    linear, scaled, after = [], [], []
    output_pole = abs(1 / (1 + 2j * math.pi * SIGNAL_HZ * rdrv * DRIVE_LOAD_F))
    for name in RANGES:
        ahead = abs(driver_response(SIGNAL_HZ, rdrv=rdrv, **drive_fits[name])) / output_pole
        measured = abs(measure.value_at(driver[name]["freq"], driver[name]["gain"], SIGNAL_HZ))
        linear.append(ahead * driver[name]["swing_input"])
        scaled.append(driver[name]["swing_output"] * ahead * output_pole / measured)
        after.append(np.full(len(driver[name]["swing_input"]), output_pole))
    vlim, errors["vlim_fit_error_pct"] = fit_limit(np.concatenate(linear),
                                                   np.concatenate(scaled), np.concatenate(after))

    parameters = {}
    for key in ("z", "fn", "qn", "fp", "lag_zero", "lag_pole"):
        for name in RANGES:
            parameters[f"{key}_{name}"] = fits[name][key]
    for name in RANGES:
        parameters[f"in_{name}"] = tia[name]["noise"]
    for name in RANGES:
        parameters[f"vsw_{name}"] = limits[name]
    for name in RANGES:
        parameters[f"knee_{name}"] = knees[name]
    for name in RANGES:
        parameters[f"rin_{name}"] = rin[name]
    parameters["vocm"] = tia["a"]["vocm"]
    for key in ("gd", "fl"):
        for name in RANGES:
            parameters[f"{key}_{name}"] = drive_fits[name][key]
    parameters.update(fi_a=drive_fits["a"]["fi"], fsw_b=drive_fits["b"]["fsw"],
                      shelf_b=drive_fits["b"]["shelf"])
    for key in ("fh", "fx"):
        for name in RANGES:
            parameters[f"{key}_{name}"] = drive_fits[name][key]
    parameters.update(vlim=vlim, rdrv=rdrv, vdrive=driver["a"]["vdrive"], idd=tia["a"]["idd"])
    return parameters, errors, notes


def fitted_model(folder, header, netlist):
    """AC response, bandwidth and noise of the fitted model in the TIA fixture, range by range."""
    model = {}
    for name in RANGES:
        run = simulate(f"model_{name}", folder, header, netlist)
        ac = _plot(run, "model_ac.raw")
        noise = _plot(run, "model_noise.raw")
        freq, z = ac["frequency"], ac["v(outp)"] - ac["v(outn)"]
        model[name] = {"freq": freq, "z": z, "noise": float(np.abs(noise["inoise_spectrum"][0])),
                       "bandwidth": measure.bandwidth_3db(freq, z, reference=REFERENCE_HZ)}
    return model


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise SimulationError(f"{error.args[0]} is not set; run the bench through signoff") \
            from None

    tia, driver = transistors(folder, header, netlist)
    parameters, errors, notes = fit_parameters(tia, driver)
    (folder / "esscat_model.inc").write_text(model_line(parameters))
    model = fitted_model(folder, header, netlist)

    # FIGURES
    bandwidth_errors = {name: 100 * (model[name]["bandwidth"] / tia[name]["bandwidth"] - 1)
                        for name in RANGES}
    for note in notes:
        print(f"model: {note}")
    _emit("bw_error_pct", max(abs(value) for value in bandwidth_errors.values()))
    for name in RANGES:
        _emit(f"bw_error_{name}_pct", bandwidth_errors[name])
    for name in RANGES:
        _emit(f"bw_{name}_mhz", model[name]["bandwidth"] / 1e6)
    for name in RANGES:
        _emit(f"transistor_bw_{name}_mhz", tia[name]["bandwidth"] / 1e6)
    for name in RANGES:
        _emit(f"z_{name}_dbohm", measure.transimpedance_dbohm(model[name]["freq"],
                                                             model[name]["z"], REFERENCE_HZ))
    _emit("phase_shift_deg", abs(measure.phase_shift_deg(model["a"]["freq"], model["a"]["z"],
                                                         REFERENCE_HZ, SIGNAL_HZ)))
    _emit("in_40m_pa", 1e12 * model["a"]["noise"])
    for name in RANGES:
        _emit(f"vsw_{name}_mv", 1e3 * parameters[f"vsw_{name}"])
    for name in RANGES:
        _emit(f"knee_{name}", parameters[f"knee_{name}"])
    _emit("vlim_mv", 1e3 * parameters["vlim"])
    for name in RANGES:
        _emit(f"gd_{name}", parameters[f"gd_{name}"])
    _emit("idd_ma", 1e3 * parameters["idd"])
    for name in RANGES:
        _emit(f"rin_{name}_ohm", parameters[f"rin_{name}"])
    for name in RANGES:
        _emit(f"lag_zero_{name}_mhz", parameters[f"lag_zero_{name}"] / 1e6)
        _emit(f"lag_pole_{name}_mhz", parameters[f"lag_pole_{name}"] / 1e6)
    _emit("rdrv_ohm", parameters["rdrv"])
    for key in ("fl", "fh", "fx"):
        for name in RANGES:
            _emit(f"{key}_{name}_mhz", parameters[f"{key}_{name}"] / 1e6)
    _emit("fi_a_mhz", parameters["fi_a"] / 1e6)
    _emit("fsw_b_mhz", parameters["fsw_b"] / 1e6)
    _emit("shelf_b", parameters["shelf_b"])
    for name, value in errors.items():
        _emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, RawFileError, FileNotFoundError, KeyError,
            ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

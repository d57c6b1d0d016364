import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .loopgain import probe_loop_gain, zero_phase_gain
from .measure import MeasureError
from .post import motional_loop
from .rawfile import RawFileError, read_plot

ROOT = Path(__file__).resolve().parent.parent
VERILOG_A = ROOT / "model" / "esscat.va"
MODULE = "esscat_model"

RESONANCE_HZ = 40e6
QUALITY = 10_000
ELECTRODE = 1e-12                     # C0
LOAD = 200e-15                        # each output
VDD = 1.2
TEMPERATURE_C = 27
BOLTZMANN = 1.380649e-23

# Trapezoidal integration at 0.5 ns a step (50 points a cycle), because gear damps a high-Q
# resonator. The stop rule's fixed sample count needs the step to stay fixed. At 1 ns ngspice cut
# it in places, and at 0.5 ns the hard-limited drive edges of a high-gain driver made it cut 38% of
# the steps, so the runs set trtol=1000 and the step is held by its maximum alone.
STEP = 0.5e-9
KICK_TIME = 10e-9
KICK_AREA = 1.1e-9                    # 1 ns flat top with 0.1 ns edges
KICK_SHARE = 0.01
SETTLE_KICK = 2.0                     # times the hard-limited motional current
CHUNK_CYCLES = 500
MAX_CYCLES = 400_000
TAIL_CYCLES = 200
RULE_CHUNKS = 4
SETTLE_TOLERANCE = 5e-4
KICK_STOP = 0.97
FINAL_TOLERANCE = 0.01

LINEAR_LOOP_GAIN = 0.999
LINEAR_MODEL = "esscat_linear"
GAIN_TOLERANCE = 1e-5
GAIN_ITERATIONS = 8
OFFSET_DECADES = (2, 3, 4, 5, 6)      # 100 Hz to 10 MHz, ten linear points a decade
REPORTED_OFFSETS = (1e3, 1e4, 1e5, 1e6)


class RecordError(RuntimeError):
    """A run that failed or a record that cannot be made."""


@dataclass(frozen=True)
class Range:
    name: str
    level: float                      # range pin, as a share of vdd
    rm: float

    @property
    def label(self):
        return self.name.upper()

    @property
    def motional_inductance(self):
        return QUALITY * self.rm / (2 * math.pi * RESONANCE_HZ)

    @property
    def motional_capacitance(self):
        return 1 / (2 * math.pi * RESONANCE_HZ * QUALITY * self.rm)


RANGES = (Range("a", 0.0, 1e3), Range("b", 1.0, 4e3))


# PARAMETER FILE

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9, "t": 1e12}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


def spice_number(text):
    """Value of a SPICE number such as 4.2e-12, 650meg or 1.5k (trailing units are ignored)."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise RecordError(f"'{text}' is not a SPICE number")
    value, suffix = float(match.group(1)), match.group(2)
    if suffix.startswith("meg"):
        return value * 1e6
    if suffix.startswith("mil"):
        return value * 25.4e-6
    return value * _SCALE.get(suffix[:1], 1.0)


def model_defaults(source=VERILOG_A):
    """Parameter names and default values of the Verilog-A model."""
    text = Path(source).read_text()
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise RecordError(f"{source}: no real parameters found")
    return {name.lower(): float(value) for name, value in found}


@dataclass
class ModelCard:
    path: Path
    name: str
    given: dict
    defaults: dict = field(repr=False)

    def __getitem__(self, key):
        key = key.lower()
        return self.given.get(key, self.defaults[key])

    def line(self, name=None, **overrides):
        """The card as one .model line, with some parameters replaced."""
        values = dict(self.given)
        values.update({key.lower(): value for key, value in overrides.items()})
        words = " ".join(f"{key}={value:.12g}" for key, value in values.items())
        return f".model {name or self.name} {MODULE} {words}"


def read_model_card(path, defaults=None):
    """The one .model card of the Esscat model in a parameter file.

    Continuation lines (+), comment lines (*), inline comments ($ or ;) and parentheses around
    the parameters are accepted. A missing or second card, a parameter the model does not have,
    a parameter given twice and a value that is no number all raise RecordError.
    """
    path = Path(path)
    defaults = model_defaults() if defaults is None else defaults
    statements = []
    for raw in path.read_text().splitlines():
        line = re.split(r"[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise RecordError(f"{path}: continuation line with nothing to continue")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    cards = []
    for statement in statements:
        words = statement.replace("(", " ").replace(")", " ").split()
        if words[0].lower() != ".model":
            continue
        if len(words) < 3:
            raise RecordError(f"{path}: '.model' card without a name and a type")
        if words[2].lower() == MODULE:
            cards.append(words)
    if len(cards) != 1:
        raise RecordError(f"{path}: {len(cards)} .model cards of type {MODULE}, one is needed")

    words = cards[0]
    text = " ".join(words[3:])
    text = re.sub(r"\s*=\s*", "=", text)
    given = {}
    for item in text.split():
        key, equals, value = item.partition("=")
        key = key.lower()
        if not equals or not key or not value:
            raise RecordError(f"{path}: '{item}' is not a name=value pair")
        if key not in defaults:
            raise RecordError(f"{path}: {MODULE} has no parameter '{key}'")
        if key in given:
            raise RecordError(f"{path}: '{key}' is given twice")
        given[key] = spice_number(value)
    return ModelCard(path=path, name=words[1], given=given, defaults=defaults)


# MEASUREMENTS

def linear_growth(quality, gain):
    """Relative growth of the envelope a cycle, pi (T - 1) / Q, for a loop gain T."""
    if not (quality > 0 and math.isfinite(quality) and math.isfinite(gain)):
        raise MeasureError(f"linear_growth: Q {quality} and T {gain} give no growth rate")
    return math.pi * (gain - 1) / quality


def growth_per_cycle(times, amplitudes, f0, low, high):
    """Fitted relative growth a cycle of an envelope while it climbs from low to high."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if times.shape != amplitudes.shape or times.ndim != 1:
        raise MeasureError("growth_per_cycle: times and amplitudes must be 1-D of one length")
    if not 0 < low < high:
        raise MeasureError(f"growth_per_cycle: {low:g} to {high:g} is no amplitude range")
    start = np.nonzero(amplitudes >= low)[0]
    stop = np.nonzero(amplitudes >= high)[0]
    if start.size == 0 or stop.size == 0:
        raise MeasureError(f"growth_per_cycle: the envelope never climbs from {low:g} to {high:g}")
    inside = slice(start[0], stop[0] + 1)
    if stop[0] - start[0] < 10 or np.any(amplitudes[inside] <= 0):
        raise MeasureError("growth_per_cycle: fewer than ten cycles between the two levels")
    slope = np.polyfit(times[inside] * f0, np.log(amplitudes[inside]), 1)[0]
    return float(slope)


def extrapolated_final(amplitudes):
    """Final value of three equally spaced samples of an exponential approach (Aitken).

    Returns (final, remainder), the remainder being final minus the last sample. When the last
    two steps are below 1e-5 of the last sample the approach counts as settled. A sequence that
    does not shrink geometrically raises MeasureError.
    """
    values = np.asarray(amplitudes, dtype=float)
    if values.shape != (3,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("extrapolated_final: three positive samples are needed")
    first, second = values[1] - values[0], values[2] - values[1]
    if abs(second) <= 1e-5 * values[2]:
        return float(values[2]), float(0.0)
    ratio = second / first if first else math.inf
    if not 0 < ratio < 1:
        raise MeasureError(f"extrapolated_final: steps {first:g} then {second:g} do not shrink "
                           "towards a final value")
    remainder = second * ratio / (1 - ratio)
    return float(values[2] + remainder), float(remainder)


def phase_noise_dbc(density, amplitude_rms):
    """L = S_v / (2 A_rms^2) in dBc/Hz from the output noise density in V/rtHz."""
    density = np.asarray(density, dtype=float)
    if not (math.isfinite(amplitude_rms) and amplitude_rms > 0):
        raise MeasureError(f"phase_noise_dbc: carrier of {amplitude_rms} V rms")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("phase_noise_dbc: noise densities must be finite and above zero")
    return 10 * np.log10(density ** 2 / (2 * amplitude_rms ** 2))


def leeson_dbc(offsets, f0, quality, noise_current, current_rms):
    """Leeson's L = S_i / (2 I_rms^2) (1 + (f0 / (2 Q_L df))^2) in dBc/Hz.

    noise_current is the density (A^2/Hz) that the loop's sources put into the motional
    branch and current_rms the carrier there.
    """
    offsets = np.asarray(offsets, dtype=float)
    if np.any(offsets <= 0) or not np.all(np.isfinite(offsets)):
        raise MeasureError("leeson_dbc: offsets must be finite and above zero")
    for name, value in (("f0", f0), ("quality", quality), ("noise_current", noise_current),
                        ("current_rms", current_rms)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"leeson_dbc: {name} is {value}")
    floor = noise_current / (2 * current_rms ** 2)
    return 10 * np.log10(floor * (1 + (f0 / (2 * quality * offsets)) ** 2))


def loop_resistance(card, rng):
    """R_m with the TIA input and the driver output in series, as the motional branch sees them."""
    return rng.rm + card[f"rin_{rng.name}"] + card["rdrv"]


def loaded_q(card, rng):
    return QUALITY * rng.rm / loop_resistance(card, rng)


def motional_noise(card, rng, temperature_c=TEMPERATURE_C):
    """Noise density (A^2/Hz) that the TIA input current noise and R_m put into the motional
    branch at series resonance.

    The input noise current divides between rin and the series path through R_m and rdrv, and
    R_m's own noise drives the whole loop resistance rin + R_m + rdrv.
    """
    series = rng.rm + card["rdrv"]
    loop = loop_resistance(card, rng)
    current = card[f"in_{rng.name}"]
    kelvin = temperature_c + 273.15
    return current ** 2 * (series / loop) ** 2 + 4 * BOLTZMANN * kelvin * rng.rm / loop ** 2


# NGSPICE

def run_ngspice(folder, name, deck, outputs, osdi):
    """Run one batch deck in folder and return the output paths. Raises RecordError on failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("ngspice") is None:
        raise RecordError("ngspice is not on PATH")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {Path(osdi).resolve()}\n")
    (folder / name).write_text(deck)
    log = folder / (Path(name).stem + ".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"ngspice stopped with code {result.returncode} on {folder / name}, "
                          f"see {log}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise RecordError(f"ngspice wrote no {', '.join(missing)} for {folder / name}, see {log}")
    return [folder / output for output in outputs]


def _fixture(title, card_line, model_name, rng, probe=False, kick_volts=0.0, noise_input=False):
    node = "resonator" if probe else "drive"
    lines = [
        title,
        card_line,
        f".temp {TEMPERATURE_C}",
        f"vdd vdd 0 {VDD}",
        f"vrange range 0 {rng.level * VDD}",
        f"ndut sense drive outp outn range vdd 0 {model_name}",
        f"coutp outp 0 {LOAD:g}",
        f"coutn outn 0 {LOAD:g}",
        "",
        "* RESONATOR",
        f"c0 {node} sense {ELECTRODE:g}",
        f"lmot {node} m1 {rng.motional_inductance:.12g}",
        f"cmot m1 m2 {rng.motional_capacitance:.12g}",
        f"rmot m2 m3 {rng.rm:g}",
        f"vkick m3 sense dc 0{' ac 1' if noise_input else ''} "
        f"pulse(0 {kick_volts:.9g} {KICK_TIME:g} 0.1n 0.1n 1n 1)",
    ]
    if probe:
        lines += ["", "* LOOP PROBE", "vprobe resonator drive dc 0 ac 0",
                  "iprobe 0 drive dc 0 ac 0"]
    return "\n".join(lines) + "\n"


# LOOP GAIN

@dataclass
class Loop:
    frequency: float                  # zero phase
    gain: float                       # T at zero phase
    series_gain: float
    series_phase_deg: float


def _loop_sweep(folder, card_line, model_name, rng, start, stop, points, osdi):
    probe_runs = []
    for name in ("probe", "probe_open"):
        lines = []
        if name == "probe_open":
            lines.append("alter cmot = 1e-30")
        for source in ("vprobe", "iprobe"):
            lines += [f"alter {source} acmag=1", f"ac lin {points} {start:.12g} {stop:.12g}",
                      f"write {name}_{source[0]}.raw v(drive) i(vprobe)", f"alter {source} acmag=0"]
        probe_runs.append("\n".join(lines))
    deck = (_fixture(f"model records: loop gain, range {rng.label}", card_line, model_name, rng,
                     probe=True)
            + "\n.control\nop\n" + "\n\n".join(probe_runs) + "\n.endc\n.end\n")
    names = ["probe_v.raw", "probe_i.raw", "probe_open_v.raw", "probe_open_i.raw"]
    raws = run_ngspice(folder, "loop.sp", deck, names, osdi)
    plots = [read_plot(raw) for raw in raws]
    freq, loop = probe_loop_gain(plots[0], plots[1], "v(drive)", "i(vprobe)")
    _, feedthrough = probe_loop_gain(plots[2], plots[3], "v(drive)", "i(vprobe)")
    # closed loop 1/(1+T) from the probe, oscillation where -T reaches 1 at zero phase
    return freq, motional_loop(-loop, -feedthrough)


def loop_gain(folder, card_line, model_name, rng, osdi):
    """Zero-phase loop gain of the motional loop, found in three sweeps of narrowing span."""
    folder = Path(folder)
    freq, loop = _loop_sweep(folder, card_line, model_name, rng, 36e6, 44e6, 801, osdi)
    series = measure.value_at(freq, loop, RESONANCE_HZ)
    frequency, _ = zero_phase_gain(freq, loop, RESONANCE_HZ)
    for span in (20e3, 200.0):
        freq, loop = _loop_sweep(folder, card_line, model_name, rng, frequency - span,
                                 frequency + span, 2001, osdi)
        frequency, gain = zero_phase_gain(freq, loop, frequency)
    return Loop(frequency=float(frequency), gain=float(gain), series_gain=float(abs(series)),
                series_phase_deg=math.degrees(np.angle(series)))


# TRANSIENT RUNS

def whole_period_points(frequency, step=STEP, low=150, high=250):
    """Sample count closest to a whole number of periods, between low and high periods.

    An rms taken over a window that is not a whole number of periods ripples by up to
    1/(4 pi N), which would hide the slow end of a settling amplitude.
    """
    period = 1 / (frequency * step)
    counts = np.arange(low, high + 1) * period
    best = int(np.argmin(np.abs(counts - np.round(counts))))
    return int(round(counts[best]))


def _tran_deck(fixture, kind, stop_level, simulated_hz, saves):
    chunk = CHUNK_CYCLES / RESONANCE_HZ
    chunks = MAX_CYCLES // CHUNK_CYCLES
    stop_time = KICK_TIME + (chunks + 1) * chunk
    tail_points = whole_period_points(simulated_hz)
    if kind == "settle":
        rule = f"""\
  * Every {RULE_CHUNKS} chunks, stop once the geometric remainder of the approach is below
  * {SETTLE_TOLERANCE:g} of the amplitude.
  let sub = sub + 1
  if sub = {RULE_CHUNKS}
    let sub = 0
    let older = old
    let old = new
    let new = amplitude
    let rules = rules + 1
    if rules > 2
      let step1 = old - older
      let step2 = new - old
      if abs(step1) > 0
        let ratio = step2/step1
        if ratio > 0
          if ratio < 1
            if abs(step2)*ratio/(1 - ratio) < {SETTLE_TOLERANCE:g}*new
              let done = 1
            end
          end
        end
      end
    end
  end"""
    else:
        rule = f"""\
  if amplitude > {stop_level:.9g}
    let done = 1
  end"""
    return f"""{fixture}
.option method=trap trtol=1000
.control
save {' '.join(saves)}
let chunks = 0
let done = 0
let sub = 0
let rules = 0
let older = 0
let old = 0
let new = 0
let first = 0
let tnext = {KICK_TIME + chunk:.12g}
stop when time > $&tnext
tran {STEP:g} {stop_time:.12g} 0 {STEP:g}

* CHUNKS
* Every {CHUNK_CYCLES} cycles the rms amplitude of about the last {TAIL_CYCLES} cycles decides
* whether to go on.
while chunks < {chunks}
  let chunks = chunks + 1
  let points = length(time)
  let tail = i(vkick)[points-{tail_points},points-1]
  let amplitude = sqrt(2*mean(tail*tail))
  if chunks = 1
    let first = amplitude
  end
{rule}
  if amplitude < 1e-3*first
    let done = 1
  end
  echo chunk $&chunks amplitude $&amplitude
  if done > 0
    break
  end
  let tnext = tnext + {chunk:.12g}
  delete all
  stop when time > $&tnext
  resume
end
write {kind}.raw {' '.join(saves)}
.endc
.end
"""


def hard_limited_current(card, rng):
    """Motional current when the driver gives its full square wave into the loop resistance."""
    return 4 / math.pi * card["vlim"] / loop_resistance(card, rng)


@dataclass
class Settle:
    final: float                      # motional current, peak (fundamental, extrapolated)
    remainder: float
    drive: float                      # drive fundamental, peak
    motional: float                   # motional fundamental, peak
    simulated_hz: float
    frequency: float                  # corrected for trapezoidal warping
    cycles: float


@dataclass
class Kick:
    startup_cycles: float
    end_amplitude: float
    growth: float
    cycles: float


def _window(time_axis, f0, back_cycles=0.0):
    stop = time_axis[-1] - back_cycles / f0
    return stop - TAIL_CYCLES / f0, stop


def check_fixed_step(time_axis, start, stop, step=STEP, share=0.99):
    """Raise unless nearly every step between start and stop is the fixed step.

    The stop rule in the deck takes its rms over a count of samples, which is a whole number
    of periods only while ngspice keeps to the maximum step.
    """
    inside = (time_axis >= start) & (time_axis <= stop)
    steps = np.diff(time_axis[inside])
    if steps.size == 0:
        raise MeasureError(f"no steps between {start:g} and {stop:g} s")
    fixed = np.count_nonzero(np.abs(steps / step - 1) < 1e-6) / steps.size
    if fixed < share:
        raise RecordError(f"only {100 * fixed:.1f}% of the steps between {start:g} and {stop:g} s "
                          f"are {step:g} s, so ngspice cut the step")


def settle_run(folder, card, rng, loop, osdi):
    simulated = measure_warped(loop.frequency)
    kick = SETTLE_KICK * hard_limited_current(card, rng)
    volts = kick * rng.motional_inductance / KICK_AREA
    fixture = _fixture(f"model records: settle run, range {rng.label}",
                       f".include {card.path.resolve()}", card.name, rng, kick_volts=volts)
    deck = _tran_deck(fixture, "settle", 0, simulated, ["i(vkick)", "v(drive)"])
    (raw,) = run_ngspice(folder, "settle.sp", deck, ["settle.raw"], osdi)
    plot = read_plot(raw)
    time_axis, motional = plot["time"], plot["i(vkick)"]
    cycles = (time_axis[-1] - KICK_TIME) * RESONANCE_HZ
    if cycles >= MAX_CYCLES:
        raise RecordError(f"range {rng.label}: the settle run did not settle in "
                          f"{MAX_CYCLES} cycles")

    window = _window(time_axis, RESONANCE_HZ)
    check_fixed_step(time_axis, *window)
    shown = measure.frequency_from_crossings(time_axis, motional, *window)
    inside = (time_axis >= window[0]) & (time_axis <= window[1])
    frequency = measure.trapezoidal_frequency(shown, np.diff(time_axis[inside]))
    window = _window(time_axis, shown)
    end = measure.fundamental_amplitude(time_axis, motional, shown, *window)
    start = measure.fundamental_amplitude(time_axis, motional, shown, KICK_TIME,
                                          KICK_TIME + TAIL_CYCLES / shown)
    if end < 1e-3 * start:
        raise RecordError(f"range {rng.label}: the settle run decays although T = {loop.gain:.4g}")

    spacing = min(RULE_CHUNKS * CHUNK_CYCLES, (cycles - TAIL_CYCLES) / 2)
    samples = [measure.fundamental_amplitude(time_axis, motional, shown,
                                             *_window(time_axis, shown, back * spacing))
               for back in (2, 1, 0)]
    final, remainder = extrapolated_final(samples)
    if abs(remainder) > FINAL_TOLERANCE * final:
        raise RecordError(f"range {rng.label}: the settle run ends {100 * remainder / final:.2f}% "
                          "from its extrapolated final amplitude")
    return Settle(final=final, remainder=remainder,
                  drive=measure.fundamental_amplitude(time_axis, plot["v(drive)"], shown, *window),
                  motional=end, simulated_hz=shown, frequency=frequency, cycles=cycles)


def measure_warped(frequency, step=STEP):
    """Frequency that trapezoidal integration at a fixed step shows for a true frequency."""
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def kick_run(folder, card, rng, loop, settle, osdi):
    volts = KICK_SHARE * settle.final * rng.motional_inductance / KICK_AREA
    fixture = _fixture(f"model records: kick run, range {rng.label}",
                       f".include {card.path.resolve()}", card.name, rng, kick_volts=volts)
    deck = _tran_deck(fixture, "kick", KICK_STOP * settle.final, settle.simulated_hz,
                      ["i(vkick)"])
    (raw,) = run_ngspice(folder, "kick.sp", deck, ["kick.raw"], osdi)
    plot = read_plot(raw)
    time_axis, motional = plot["time"], plot["i(vkick)"]
    times, amplitudes = measure.envelope(time_axis, motional, settle.simulated_hz, KICK_TIME)
    window = _window(time_axis, settle.simulated_hz)
    check_fixed_step(time_axis, *window)
    end = measure.fundamental_amplitude(time_axis, motional, settle.simulated_hz, *window)
    if end < 0.9 * settle.final:
        raise RecordError(f"range {rng.label}: the kick run ends at {end:.4g} A, short of 90% of "
                          f"{settle.final:.4g} A after {len(amplitudes)} cycles")
    cycles = measure.startup_cycles(time_axis, motional, settle.simulated_hz, KICK_TIME,
                                    settle.final)
    growth = growth_per_cycle(times, amplitudes, settle.simulated_hz, 0.02 * settle.final,
                              0.1 * settle.final)
    return Kick(startup_cycles=cycles, end_amplitude=end, growth=growth,
                cycles=(time_axis[-1] - KICK_TIME) * settle.simulated_hz)


# PHASE-NOISE ESTIMATE

@dataclass
class Noise:
    gain_scale: float
    loop: Loop
    offsets: np.ndarray
    dbc: np.ndarray
    leeson: np.ndarray
    noise_current: float


def _noise_deck(card_line, model_name, rng, f0):
    runs = []
    for number, decade in enumerate(OFFSET_DECADES):
        start, stop = f0 + 10.0 ** decade, f0 + 10.0 ** (decade + 1)
        runs += [f"noise v(drive) vkick lin 10 {start:.12g} {stop:.12g}",
                 f"write noise_{decade}.raw noise{2 * number + 1}.all"]
    return (_fixture(f"model records: closed-loop noise, range {rng.label}", card_line,
                     model_name, rng, noise_input=True)
            + "\n.control\nop\n" + "\n".join(runs) + "\n.endc\n.end\n")


def linearised_loop(folder, card, rng, loop, osdi):
    """Driver gain gd of the range that puts the zero-phase loop gain at LINEAR_LOOP_GAIN.

    The limiter's describing-function gain does the same in steady state. Returns the gain,
    the .model line that carries it and the loop it gives.
    """
    key = f"gd_{rng.name}"
    gain = card[key]
    linear = loop
    for _ in range(GAIN_ITERATIONS):
        gain *= LINEAR_LOOP_GAIN / linear.gain
        line = card.line(name=LINEAR_MODEL, **{key: gain})
        linear = loop_gain(folder, line, LINEAR_MODEL, rng, osdi)
        if abs(linear.gain - LINEAR_LOOP_GAIN) < GAIN_TOLERANCE:
            return gain, line, linear
    raise RecordError(f"range {rng.label}: the loop gain did not settle at {LINEAR_LOOP_GAIN} "
                      f"in {GAIN_ITERATIONS} steps ({linear.gain:.6f})")


def phase_noise(folder, card, rng, loop, settle, osdi):
    """Phase-noise estimate from .noise of the closed loop with its gain just below 1."""
    folder = Path(folder)
    gain, line, linear = linearised_loop(folder, card, rng, loop, osdi)
    deck = _noise_deck(line, LINEAR_MODEL, rng, linear.frequency)
    names = [f"noise_{decade}.raw" for decade in OFFSET_DECADES]
    raws = run_ngspice(folder, "noise.sp", deck, names, osdi)
    freq, density = [], []
    for raw in raws:
        plot = read_plot(raw, "Noise Spectral Density Curves")
        freq.append(plot["frequency"])
        density.append(plot["onoise_spectrum"])
    freq, index = np.unique(np.concatenate(freq), return_index=True)
    density = np.concatenate(density)[index]
    offsets = freq - linear.frequency

    dbc = phase_noise_dbc(density, settle.drive / math.sqrt(2))
    noise_current = motional_noise(card, rng)
    leeson = leeson_dbc(offsets, linear.frequency, loaded_q(card, rng), noise_current,
                        settle.motional / math.sqrt(2))
    return Noise(gain_scale=gain / card[f"gd_{rng.name}"], loop=linear, offsets=offsets, dbc=dbc,
                 leeson=leeson, noise_current=noise_current)


# RECORDS

@dataclass
class Record:
    rng: Range
    loop: Loop = None
    settle: Settle = None
    kick: Kick = None
    noise: Noise = None
    error: str = None
    seconds: float = 0.0

    @property
    def oscillates(self):
        return self.loop is not None and self.loop.gain > 1


def record_range(folder, card, rng, osdi):
    record = Record(rng=rng)
    begin = time.monotonic()
    try:
        record.loop = loop_gain(folder / "loop", f".include {card.path.resolve()}", card.name,
                                rng, osdi)
        if record.oscillates:
            record.settle = settle_run(folder / "settle", card, rng, record.loop, osdi)
            record.kick = kick_run(folder / "kick", card, rng, record.loop, record.settle, osdi)
            record.noise = phase_noise(folder / "noise", card, rng, record.loop, record.settle,
                                       osdi)
    except (RecordError, MeasureError, RawFileError, KeyError, OSError) as error:
        record.error = str(error)
    record.seconds = time.monotonic() - begin
    return record


def _ppm(frequency):
    return 1e6 * (frequency / RESONANCE_HZ - 1)


def _offset_label(offset):
    for unit, scale in (("MHz", 1e6), ("kHz", 1e3)):
        if offset >= scale:
            return f"{offset / scale:g} {unit}"
    return f"{offset:g} Hz"


def _at_offset(noise, values, offset):
    return values[int(np.argmin(np.abs(noise.offsets - offset)))]


def _rows():
    rows = [
        ("loop gain T at zero phase", "loop", lambda r: f"{r.loop.gain:.4f}"),
        ("zero-phase frequency, ppm", "loop", lambda r: f"{_ppm(r.loop.frequency):+.2f}"),
        ("loop gain at 40 MHz", "loop",
         lambda r: f"{r.loop.series_gain:.3f} at {r.loop.series_phase_deg:+.1f} deg"),
        ("final drive, mV peak", "settle", lambda r: f"{1e3 * r.settle.drive:.2f}"),
        ("final motional current, uA peak", "settle", lambda r: f"{1e6 * r.settle.final:.3f}"),
        ("start-up cycles, 1% kick to 90%", "kick", lambda r: f"{r.kick.startup_cycles:.0f}"),
        ("growth a cycle, simulated", "kick", lambda r: f"{r.kick.growth:.3e}"),
        ("growth a cycle, pi (T - 1) / Q", "kick",
         lambda r: f"{linear_growth(QUALITY, r.loop.gain):.3e}"),
        ("oscillation frequency, MHz", "settle", lambda r: f"{r.settle.frequency / 1e6:.6f}"),
        ("oscillation frequency, ppm", "settle", lambda r: f"{_ppm(r.settle.frequency):+.2f}"),
        ("  as shown before correction, ppm", "settle",
         lambda r: f"{_ppm(r.settle.simulated_hz):+.1f}"),
        ("settle run, cycles", "settle", lambda r: f"{r.settle.cycles:.0f}"),
        ("  extrapolated remainder, %", "settle",
         lambda r: f"{100 * r.settle.remainder / r.settle.final:+.3f}"),
        ("kick run, cycles", "kick", lambda r: f"{r.kick.cycles:.0f}"),
        (f"gd scaled for a loop gain of {LINEAR_LOOP_GAIN}", "noise",
         lambda r: f"x {r.noise.gain_scale:.4f}"),
    ]
    for offset in (100.0,) + REPORTED_OFFSETS:
        label = _offset_label(offset)
        rows.append((f"L({label}) estimate, dBc/Hz", "noise",
                     lambda r, offset=offset: f"{_at_offset(r.noise, r.noise.dbc, offset):.1f}"))
        rows.append((f"L({label}) Leeson, dBc/Hz", "noise",
                     lambda r, offset=offset: f"{_at_offset(r.noise, r.noise.leeson, offset):.1f}"))
    rows.append(("run time, s", None, lambda r: f"{r.seconds:.0f}"))
    return rows


def summary(card, records, seconds, osdi):
    lines = [
        "Esscat model records",
        "",
        f"Parameter file  {card.path} (model {card.name}), run on {osdi}",
        f"Resonator       Butterworth-Van Dyke, {RESONANCE_HZ / 1e6:g} MHz series resonance, "
        f"Q {QUALITY}, C0 {ELECTRODE * 1e12:g} pF, R_m "
        + " and ".join(f"{rng.rm / 1e3:g} kohm ({rng.label})" for rng in RANGES),
        f"Bench           {LOAD * 1e15:g} fF on each output, vdd {VDD} V, {TEMPERATURE_C} C",
        f"Integration     trapezoidal, maximum step {STEP * 1e9:g} ns "
        f"({1 / (STEP * RESONANCE_HZ):g} points a cycle), frequencies corrected for its warping",
        f"Run length      {CHUNK_CYCLES} cycles at a time until settled, "
        f"{MAX_CYCLES} cycles at most",
        f"Start-up        settle run from {SETTLE_KICK:g} times the hard-limited motional current, "
        f"then a kick of {100 * KICK_SHARE:g}% of the final current",
        "Phase noise     estimate from .noise of the closed loop with gd scaled for a loop gain of "
        f"{LINEAR_LOOP_GAIN}, L = S_v(f0 + df) / (2 A_rms^2) at the drive pin.",
        "                This is not a phase-noise measurement. Leeson's L = S_i / (2 I_rms^2) "
        "(1 + (f0 / (2 Q_L df))^2)",
        "                takes S_i from in and R_m and Q_L = Q R_m / (R_m + rin + rdrv).",
        "",
    ]
    width = max(len(label) for label, _, _ in _rows()) + 2
    header = "".join(f"{'range ' + record.rng.label:<20}" for record in records)
    lines.append((" " * width + header).rstrip())
    for label, needs, cell in _rows():
        values = []
        for record in records:
            present = needs is None or getattr(record, needs) is not None
            values.append(f"{cell(record) if present else '-':<20}")
        lines.append(f"{label:<{width}}" + "".join(values).rstrip())
    lines.append("")

    for record in records:
        label = f"Range {record.rng.label}"
        if record.error:
            lines.append(f"{label} FAILED: {record.error}")
        elif not record.oscillates:
            lines.append(f"{label} does not oscillate: T = {record.loop.gain:.4f} at zero phase, "
                         "below 1, so it has no start-up or phase-noise record.")
        else:
            lines.append(f"{label} oscillates.")
    lines.append(f"Total run time {seconds:.0f} s")
    return "\n".join(lines) + "\n"


def _write_noise_table(folder, record):
    noise = record.noise
    rows = ["offset_hz  l_estimate_dbc_hz  leeson_dbc_hz"]
    rows += [f"{offset:.6g}  {value:.2f}  {leeson:.2f}"
             for offset, value, leeson in zip(noise.offsets, noise.dbc, noise.leeson)]
    (folder / f"phase_noise_{record.rng.name}.txt").write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m esscat.records",
                                     description="Start-up and phase-noise records of the model")
    parser.add_argument("--params", required=True, help="file with the .model card of the model")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "osdi" / "esscat.osdi"))
    parser.add_argument("--out", default=str(ROOT / "build" / "model-records"))
    args = parser.parse_args(argv)

    begin = time.monotonic()
    try:
        card = read_model_card(args.params)
    except (RecordError, OSError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 2
    if not Path(args.osdi).is_file():
        print(f"model records: {args.osdi} is missing, run make model first", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    records = []
    for rng in RANGES:
        record = record_range(out / f"range_{rng.name}", card, rng, args.osdi)
        records.append(record)
        if record.noise is not None:
            _write_noise_table(out, record)
    text = summary(card, records, time.monotonic() - begin, args.osdi)
    (out / "summary.txt").write_text(text)
    print(text, end="")
    return 1 if any(record.error for record in records) else 0


if __name__ == "__main__":
    sys.exit(main())

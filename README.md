# Esscat

Esscat is the sustaining transimpedance amplifier for a 40 MHz silicon MEMS timing resonator on
IHP SG13G2. It is a capacitive-feedback current-gain TIA: a pseudo-differential NMOS pair holds
the sense electrode at virtual ground, NMOS followers return the input current through C1 and
multiply it by G = 1 + C2/C1, and the follower drain current develops the output across R_D.
A band-limited limiting driver closes the loop through the resonator, so the whole circuit
oscillates at the resonator's series resonance. It gives 66 dBohm in range A and 78 dBohm in
range B from 1.08 to 1.32 V and -40 to 125 C.

The circuit is built in transistors (sg13_lv devices, rppd, rhigh and cap_cmim), and its core
(core_amp, follower and load with their MIM array) is drawn by `layout/tia_core.py`, passes the
kit's DRC and LVS, and every row but those noted below runs on its capacitance-only extraction.
Range A oscillates with its 1 kohm resonator at every corner. Range B meets its transimpedance,
bandwidth and stability rows, but it sustains a 4 kohm resonator only at the fast corners. The
Verilog-A model takes its parameters from the transistors at each corner (see below). The
datasheet is not written yet. Every open item is listed in
`signoff/pending`.

## Block diagram

```
                 +------------------------------ tia_core ----------------------------+
 sense ---+----->| core_amp ---ap,an--(4 pF)--> follower --X--C1--> inp, inn         |
          |      |  (cascoded pair, R_L)         |  C2, C2B (range) to vss             |
    1 pF electrode                               +--> outp, outn --- load (R_D) ------+--> outp, outn
          |      |  inn <-- C_dum 1 pF -- drive  |  cascoded X sinks <-- vctl         |
 drive <--+------+-------------------------------+-------------------------------------+
   ^                                                        |              ^
   |                                      outp, outn -> cmfb (current mode) -> vctl
   +--- driver (AC-coupled pre-amplifier, limiting pair, range-switched pole) <- outp, outn
        bias (constant gm, start-up) -> ibias_cmfb, ibias_drv, vicm, vocm
```

## Pins

| pin | direction | function |
|---|---|---|
| sense | input | sense electrode, held at virtual ground |
| drive | output | drive electrode, limited to 34 mV peak at 40 MHz at tt (19 to 50 mV over corners) |
| outp, outn | output | differential transimpedance output, common mode 0.7 vdd |
| range | input | low: range A (66 dBohm); high: range B (78 dBohm, narrower driver) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The table below was written by `doc/results.py` from the values of `signoff run
signoff/esscat.toml` on the circuits of this commit (five locked corners,
twelve mismatch samples at tt for z_a and z_b, six for start-up, twelve at ss_hot for bw_b and
twelve at ss_hot and ff_hot for headroom). The oscillator kick run then took 0.5 ns a step; it now
takes 1 ns, which moved start-up by under 2% in the checks recorded in the oscillator bench. The
view column says whether tia_core was extracted or simulated from its schematic: the stability,
headroom and noise_a_schematic benches use the schematic, because they break or read nets and
devices inside the core. The other blocks are schematics throughout. The two stretch rows gate
nothing, and the rows after bias_startup are the project's own. The drawn core alone
(`signoff run signoff/tia_core.toml`) passes DRC and LVS, meets core_z_a (65.4 to 66.6 dBohm)
and has an area of 107,055 um2.

| row | limit | tt | worst | view | run |
|---|---|---|---|---|---|
| z_a | at least 64 and at most 68 dBohm | 66.07 | 65.4 (ff_hot) | extracted core | ac_a |
| z_a_mismatch | at least 64 and at most 68 dBohm | 12 samples | 66.32 (tt sample 9) | extracted core | ac_a |
| z_b | at least 76 and at most 80 dBohm | 77.79 | 77.05 (ff_hot) | extracted core | ac_b |
| z_b_mismatch | at least 76 and at most 80 dBohm | 12 samples | 77.68 (tt sample 1) | extracted core | ac_b |
| bw_a | at least 400 MHz | 554.7 | 419.9 (ss_hot) | extracted core | ac_a |
| bw_b | at least 120 MHz | 216.6 | 141.5 (ss_hot) | extracted core | ac_b |
| phase_a | at most 12 deg | 1.492 | 2.873 (ss_cold) | extracted core | ac_a |
| noise_a | at most 6 pA/rtHz | 3.681 | 4.216 (ff_hot) | extracted core | noise_a |
| noise_a_schematic | at most 6 pA/rtHz | 3.76 | 4.326 (ff_hot) | schematic | noise_a_schematic |
| pm_loop_a | at least 45 deg | 90.3 | 79.29 (ss_cold) | schematic | stability_a |
| pm_loop_b | at least 45 deg | 99.38 | 97.51 (ss_cold) | schematic | stability_b |
| pm_cm_a | at least 45 deg | 86.18 | 73.18 (ff_cold) | schematic | stability_a |
| pm_cm_b | at least 45 deg | 77.76 | 61.39 (ff_cold) | schematic | stability_b |
| startup | at most 400 cycles | 146.8 | 303.8 (ss_hot) | extracted core | oscillator |
| oscillation | at least 10 mV | 33.68 | 19.02 (ss_cold) | extracted core | oscillator |
| oscillation_tt | at least -5000 and at most 5000 ppm | 713.1 | 713.1 (tt) | extracted core | oscillator |
| power | at most 10 mW | 4.567 | 4.567 (tt) | extracted core | power |
| bias_startup | at most 10 us | 0 | 0 (tt) | extracted core | bias_startup |
| model_bandwidth | at most 15 % | not measured | not measured | | model |
| noise_a_stretch | at most 4 pA/rtHz | 3.681 | 4.216 (ff_hot) | extracted core | noise_a |
| bw_a_stretch | at least 600 MHz | 554.7 | 419.9 (ss_hot) | extracted core | ac_a |
| bias_conducting | at most 5 % | 0.1609 | 0.1663 (ss_cold) | extracted core | bias_startup |
| bias_reference | at least 16 uA | 51.17 | 32.9 (ss_cold) | extracted core | bias_startup |
| startup_b | at most 400 cycles | not measured | not measured | | oscillator_b |
| oscillation_b | at least 10 mV | not measured | not measured | | oscillator_b |
| oscillation_b_tt | at least -5000 and at most 5000 ppm | not measured | not measured | | oscillator_b |
| startup_mismatch | at most 400 cycles | 6 samples | 173.3 (tt sample 4) | extracted core | oscillator |
| startup_b_mismatch | at most 400 cycles | not measured | not measured | | oscillator_b |
| bw_b_mismatch | at least 120 MHz | 12 samples | 138.4 (ss_hot sample 7) | extracted core | ac_b |
| gm_feedthrough_a | at least 6 dB | 35.41 | 11.33 (ff_cold) | schematic | stability_a |
| gm_feedthrough_b | at least 6 dB | 31.53 | 9.614 (ff_cold) | schematic | stability_b |
| headroom | at least 0 mV | 65.57 | 17.69 (ff_hot) | schematic | headroom |
| headroom_margin | at least 40 mV | 65.57 | 17.69 (ff_hot) | schematic | headroom |
| headroom_low_supply | at least 40 mV | not run | 1.643 (ff_hot vdd=1.08) | schematic | headroom |
| z_a_low_supply | at least 64 and at most 68 dBohm | not run | 64.6 (ff_hot vdd=1.08) | extracted core | ac_a |
| headroom_mismatch | at least 0 mV | 24 samples | -14.8 (ff_hot sample 6) | schematic | headroom |

## Behavioural model

`model/esscat.va` describes the TIA of each range as a transimpedance z with a second-order
section (fn, qn), one more real pole (fp), a white input noise and a tanh output limit (vsw). The
driver is an AC coupling (fl), a pre-amplifier pole (fh), a gain (gd) and a tanh limit (vlim) behind
its output resistance (rdrv). The `model` bench (`python3 -m esscat.model`, decks in
`benches/model/`) takes these parameters at each corner from short runs of the transistors, with
the extracted core:

- the TIA fixture of the ac benches, ranges A and B: an AC sweep, the operating point (vocm, idd),
  .noise at 40 MHz and a 40 MHz current stepped from 12.5 to 200 uA (range A) and from 3.125 to
  100 uA (range B) for vsw
- the driver with the bias and CMFB cells, fed from the TIA's output common mode through 400 ohm
  and loaded with 2 pF: an AC sweep, its output impedance at 40 MHz (rdrv) and a 40 MHz input
  stepped from 4 to 256 mV for vlim

z, fn, qn and fp are fitted to Z(f) (1 + j 2 pi f rin 1 pF) from 1 MHz to twice the -3 dB
frequency, because the model's rin forms that pole with the electrode. vsw and vlim are fitted so
that the model's fundamental follows the transistors' compression at 40 MHz. The bench then runs
the fitted model in the same TIA fixture, prints its bandwidth error and leaves the `.model` line
in `esscat_model.inc` of its run folder. A corner takes about 65 s. The table gives its figures
from `signoff sim` at each corner on the circuits of this commit.

| corner | bw_error_a_pct | bw_error_b_pct | vsw_a_mv | vsw_b_mv | vlim_mv | gd_a | gd_b | idd_ma |
|---|---|---|---|---|---|---|---|---|
| tt | -2.22 | -1.11 | 346.9 | 463.2 | 32.05 | 2.036 | 2.029 | 3.806 |
| ss_cold | -1.18 | -0.70 | 340.7 | 432.5 | 19.93 | 1.468 | 1.461 | 2.626 |
| ss_hot | -3.87 | -2.28 | 312.5 | 349.2 | 30.00 | 1.517 | 1.510 | 3.025 |
| ff_cold | -1.64 | -0.70 | 251.6 | 605.4 | 36.47 | 2.719 | 2.713 | 4.916 |
| ff_hot | -5.23 | -1.73 | 175.7 | 418.0 | 46.07 | 2.468 | 2.463 | 5.499 |

The form of the model leaves these differences:

- The transistors' Z rises below about 3 MHz (2650 ohm at 1 MHz against 2010 ohm at 10 MHz in
  range A at tt), and the model has no term for it. Fitted from 1 MHz, the model's range A gain
  sits 2 to 6% high at 40 MHz, and its phase shift from 10 to 40 MHz is 4 to 7 degrees against 0.6
  to 2.9 for the transistors.
- The model has one rin, and range A's is taken (81 ohm at tt). Range B's is 218 ohm.
- The TIA clips harder than a tanh. At tt, range A stays within 1% of linear up to 50 uA and
  compresses by 26% at 200 uA, where the fitted tanh gives 2% and 24%. In use the input current
  is at most about 50 uA in range A (1 kohm) and 12.5 uA in range B (4 kohm), where the
  transistors compress by at most 3.4% (range A at ff_hot).
- cdum stays at its nominal 1 pF.

## Using it

Two commands do all the set-up (Python packages from `requirements.txt`):

- `make oscillator` runs the whole circuit on the 40 MHz, Q 100, 1 kohm resonator at typical and
  prints its figures (about a minute and a half).
- `make test` draws the core, runs the measurement tests (pytest), then `signoff run` whole on
  `signoff/tia_core.toml` and `signoff/esscat.toml`, then prints `signoff/pending`. This is the
  command that CI runs.

`make review` repeats the recorded runs of the design review (residual feedthrough with C_dum 20%
high and low, headroom at every corner), and `make crossings` runs each block's shortest bench at
the crossings of the corners (benches/crossings.toml).

`make model-records MODEL_PARAMS=FILE` runs the Verilog-A model (`model/esscat.va`) on a 40 MHz,
Q 10,000 resonator in both ranges, with R_m of 1 kohm in range A and 4 kohm in range B. FILE holds
the model's `.model esscat_fit esscat_model ...` card, which the model bench will write at a
corner. For each range the target finds the loop gain T, settles the oscillation from a large
kick, counts cycles from a 1% kick to 90% of the final amplitude, and estimates phase noise from
.noise of the loop linearised just below a loop gain of 1, checked against Leeson's formula. The
estimate is not a phase-noise measurement. The summary goes to `build/model-records/summary.txt`.
A range whose T is below 1 is recorded as not oscillating, and the target fails only when a run
fails. The transient runs use trapezoidal integration at 0.5 ns a step, because gear damps a
high-Q resonator, and they stop when the amplitude has settled (400,000 cycles at most).

`make layout` draws the analog core from the kit's PCells with `layout/tia_core.py` and writes
`build/gds/tia_core.gds`, which is never committed. `signoff run signoff/tia_core.toml` then checks
the drawn core alone (DRC, LVS, capacitance extraction, the core_z_a row on the extracted core and
the planted layout fault) in about half a minute. `make layout-picture` redraws
`doc/tia_core_layout.png`.

The project needs ngspice with OSDI support, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with
numpy and scipy, and `signoff`, the project's sign-off tool. signoff runs the benches in
`benches/` at the five locked corners and holds each figure to the specification's limits in
`signoff/esscat.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: core_amp, follower, load, tia_core, cmfb, driver, bias, esscat |
| benches/ | plain ngspice decks, one a bench, and the fixtures they share |
| esscat/ | the raw-file reader and the measurements that the benches' scripts use |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their decks (tests/cases) and the planted faults (tests/faults) |
| layout/ | the klayout.db script of the drawn core and its picture script |
| doc/ | design review, design notes, the results-table generator and the core's layout picture |

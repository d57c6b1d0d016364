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
Range A oscillates with its 1 kohm resonator at every corner, and range B with its 4 kohm
resonator at every corner too, each with a zero-phase loop gain of 1.6 or more. The
Verilog-A model takes its parameters from the transistors at each corner (see below), and
doc/datasheet.md gives the results. Every open item is listed in `signoff/pending`.

## Block diagram

```
                 +------------------------------ tia_core ----------------------------+
 sense ---+----->| core_amp ---ap,an--(4 pF)--> follower --X--C1--> inp, inn         |
          |      |  (cascoded pair, R_L)         |  C2, C2B (range) to vss             |
    1 pF electrode                               +--> outp, outn --- load (R_D) ------+--> outp, outn
          |      |  inn <-- C_dum 1.08 pF - drive|  cascoded X sinks <-- vctl         |
 drive <--+------+-------------------------------+-------------------------------------+
   ^                                                        |              ^
   |                                      outp, outn -> cmfb (current mode) -> vctl
   +--- driver (four degenerated stages, degenerated limiting pair, range B high-passes) <- outp, outn
        bias (cascoded constant gm, start-up) -> ibias_cmfb, ibias_drv, vicm, vocm
```

## Pins

| pin | direction | function |
|---|---|---|
| sense | input | sense electrode, held at virtual ground |
| drive | output | drive electrode, limited to 14.5 mV (range A) and 14.9 mV (range B) peak at 40 MHz at tt by a tail of 0.1 vdd over rppd, and 12.8 to 16.1 mV over corners in both ranges (oscillator benches, extracted core) |
| outp, outn | output | differential transimpedance output, common mode 0.7 vdd |
| range | input | low: range A (66 dBohm); high: range B (78 dBohm, driver band-pass with lead at 40 MHz) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

Every gating row at its worst corner, from `signoff run signoff/esscat.toml` (the view column says
which netlist the row's bench ran on; the core is drawn, the other blocks are schematics):

<!-- results summary: written by doc/datasheet.py, do not edit by hand -->
| row | limit | worst corner | status | view |
|---|---|---|---|---|
| z_a | ≥ 64 and ≤ 68 dBohm | 65.37 (ff_hot) | met | extracted core |
| z_a_mismatch | ≥ 64 and ≤ 68 dBohm | 65.85 (tt sample 8) | met | extracted core |
| z_b | ≥ 76 and ≤ 80 dBohm | 77.04 (ff_hot) | met | extracted core |
| z_b_mismatch | ≥ 76 and ≤ 80 dBohm | 77.6 (tt sample 8) | met | extracted core |
| bw_a | ≥ 400 MHz | 405.8 (ss_hot) | met | extracted core |
| bw_b | ≥ 120 MHz | 131.2 (ss_hot) | met | extracted core |
| phase_a | ≤ 12 deg | 2.822 (ss_cold) | met | extracted core |
| noise_a | ≤ 6 pA/rtHz | 4.222 (ff_hot) | met | extracted core |
| noise_a_schematic | ≤ 6 pA/rtHz | 4.332 (ff_hot) | met | schematic core |
| pm_loop_a | ≥ 45 deg | 80.2 (ff_cold) | met | schematic core |
| pm_loop_b | ≥ 45 deg | 47.73 (ss_cold) | met | schematic core |
| pm_cm_a | ≥ 45 deg | 75.55 (ff_cold) | met | schematic core |
| pm_cm_b | ≥ 45 deg | 67.72 (ff_cold) | met | schematic core |
| startup | ≤ 400 cycles | 141.4 (ss_cold) | met | extracted core |
| oscillation | ≥ 10 mV | 12.83 (ss_cold) | met | extracted core |
| oscillation_tt | ≥ -5000 and ≤ 5000 ppm | 176.2 (tt) | met | extracted core |
| power | ≤ 10 mW | 5.45 (tt) | met | extracted core |
| bias_startup | ≤ 10 us | 1.584 (ss_cold) | met | extracted core |
| model_bandwidth | ≤ 15 % | 2.317 (ff_hot) | met | model |
| bias_conducting | ≤ 5 % | 0.0277 (ff_cold) | met | extracted core |
| bias_reference | ≥ 16 uA | 33.46 (ss_cold) | met | extracted core |
| startup_b | ≤ 400 cycles | 249 (ff_hot) | met | extracted core |
| oscillation_b | ≥ 10 mV | 12.93 (ss_hot) | met | extracted core |
| oscillation_b_tt | ≥ -5000 and ≤ 5000 ppm | 2092 (tt) | met | extracted core |
| loop_gain_a | ≥ 1.6  | 2.399 (ss_cold) | met | extracted core |
| loop_gain_b | ≥ 1.6  | 1.739 (ff_hot) | met | extracted core |
| drive_window_a | ≥ 12.55 and ≤ 16.97 mV | 12.83 (ss_cold) | met | extracted core |
| drive_window_b | ≥ 12.59 and ≤ 17.03 mV | 12.93 (ss_hot) | met | extracted core |
| swing_a | ≥ 0 mV | 8.318 (ff_hot) | met | schematic core |
| swing_b | ≥ 0 mV | 30.61 (ff_hot) | met | schematic core |
| startup_mismatch | ≤ 400 cycles | 121.2 (tt sample 4) | met | extracted core |
| startup_b_mismatch | ≤ 400 cycles | 181 (tt sample 4) | met | extracted core |
| bw_b_mismatch | ≥ 120 MHz | 127.9 (ss_hot sample 4) | met | extracted core |
| gm_feedthrough_a | ≥ 6 dB | 15.3 (ss_cold) | met | schematic core |
| gm_feedthrough_b | ≥ 6 dB | 7.374 (ss_cold) | met | schematic core |
| headroom | ≥ 0 mV | 43.66 (ss_hot) | met | schematic core |
| headroom_margin | ≥ 40 mV | 43.66 (ss_hot) | met | schematic core |
| headroom_low_supply | ≥ 40 mV | 48.38 (ff_hot vdd=1.08) | met | schematic core |
| z_a_low_supply | ≥ 64 and ≤ 68 dBohm | 64.56 (ff_hot vdd=1.08) | met | extracted core |
| headroom_mismatch | ≥ 0 mV | 21.34 (ss_hot sample 10) | met | schematic core |
| model_bw_b | ≥ 120 MHz | 128.9 (ss_hot) | met | model |
| driver_gain_a | ≥ 2.864 and ≤ 3.874  | 3.854 (ff_cold vdd=1.32) | met | driver alone, schematic |
| driver_gain_b | ≥ 1.481 and ≤ 2.002  | 1.494 (ff_hot vdd=1.08) | met | driver alone, schematic |
| loop_phase_a | ≥ -20 and ≤ 20 deg | -17.92 (ss_cold) | met | extracted core |
| loop_phase_b | ≥ -20 and ≤ 20 deg | 46.91 (ff_hot) | unmet, open | extracted core |
| pm_loop_a_electrode | ≥ 45 deg | 69.82 (ss_hot electrode=0.9p) | met | schematic core |
| gm_feedthrough_a_electrode | ≥ 6 dB | 8.709 (ff_cold electrode=1.1p) | met | schematic core |
| pm_loop_a_high_supply | ≥ 45 deg | 74.5 (ss_cold vdd=1.32) | met | schematic core |
| pm_loop_a_low_supply | ≥ 45 deg | 95.07 (ff_cold vdd=1.08) | met | schematic core |
| pm_cm_a_high_supply | ≥ 45 deg | 87.59 (ss_cold vdd=1.32) | met | schematic core |
| pm_cm_a_low_supply | ≥ 45 deg | 79.21 (ff_cold vdd=1.08) | met | schematic core |
| gm_feedthrough_a_high_supply | ≥ 6 dB | 12.85 (ss_cold vdd=1.32) | met | schematic core |
| gm_feedthrough_a_low_supply | ≥ 6 dB | 20.76 (ff_cold vdd=1.08) | met | schematic core |
| pm_loop_b_high_supply | ≥ 45 deg | 22.4 (ss_cold vdd=1.32) | unmet, open | schematic core |
| pm_loop_b_low_supply | ≥ 45 deg | 98.92 (ff_cold vdd=1.08) | met | schematic core |
| pm_cm_b_high_supply | ≥ 45 deg | 84.09 (ss_cold vdd=1.32) | met | schematic core |
| pm_cm_b_low_supply | ≥ 45 deg | 70.8 (ff_cold vdd=1.08) | met | schematic core |
| gm_feedthrough_b_high_supply | ≥ 6 dB | 3.241 (ss_cold vdd=1.32) | unmet, open | schematic core |
| gm_feedthrough_b_low_supply | ≥ 6 dB | 12.23 (ff_cold vdd=1.08) | met | schematic core |
| loop_gain_b_low_supply | ≥ 1.6  | 1.461 (ff_hot vdd=1.08) | unmet, open | extracted core |
| drive_window_b_low_supply | ≥ 12.59 and ≤ 17.03 mV | 11.81 (ff_hot vdd=1.08) | unmet, open | extracted core |
<!-- end of results summary -->

doc/datasheet.md holds every row of the specification and of the project in three views
(schematic, extracted core, model), with its value at tt and its worst corner, the supply power,
the area of the drawn core, the model's parameters and its long records. Its tables are written
by `doc/datasheet.py` from the runs that it names. In short, on the extracted core:

- range A meets every row at every corner, including start-up on its 1 kohm resonator (85 to
  141 cycles), a drive within 15% of its tt value, a loop phase within 20 degrees and a driver gain
  within 15% of tt at both supply ends;
- range B starts on the 4 kohm resonator at every corner (138 to 249 cycles) with a zero-phase loop
  gain of 1.74 or more and a drive within its window, but at ss and 1.32 V its capacitive loop keeps
  only 22.4 degrees, its loop phase spans -21 to +47 degrees, and it keeps its residual
  feedthrough margin only for an electrode near 1.0 pF (`make review`, core schematic);
- every device keeps 40 mV of V_DS - V_DSsat at every corner, and the TIA stays saturated over a
  settled cycle in both ranges;
- the Verilog-A model agrees with the transistors' bandwidth within 15% in both ranges at every
  corner (model_bandwidth).

The drawn core alone (`signoff run signoff/tia_core.toml`) passes DRC and LVS, meets core_z_a and
has an area of 107,996 um2.

## Behavioural model

`model/esscat.va` is continuous-time Verilog-A, compiled by OpenVAF whenever its source changes
and loaded by every simulation through the `[spice]` key of signoff/esscat.toml. The `model`
bench (`python3 -m esscat.model`, decks in `benches/model/`) takes its parameters at each corner
from short runs of the transistors with the extracted core, writes them as one `.model` card in
`esscat_model.inc` of its run folder, runs the model in the TIA fixture and prints the bandwidth
error for model_bandwidth. A corner takes about a minute. The datasheet describes the model's
terms and gives its parameters.

## Using it

Two commands do all the set-up on a fresh clone, and either can come first. Each checks first for
the kit directory `$PDK_ROOT/ihp-sg13g2` and for ngspice, OpenVAF, signoff and the Python with the
klayout module (`$PYTHON_EXE`, or python3 where it is unset), and stops at once with the name of
what is missing. It then makes a virtual environment in `build/venv` from `requirements.txt`,
draws the core and compiles the model. Debian's python3 refuses pip (PEP 668), so every Python
step runs in that environment, the benches' scripts included. The environment is filled again
only when `requirements.txt` changes, and the core and the model are built again only when their
sources change.

- `make oscillator` runs the whole circuit on the 40 MHz, Q 100, 1 kohm resonator at typical and
  prints its figures (5 minutes measured on 8 cores with the core and model already built, since
  the run is one extracted core simulation).
- `make test` draws the core, runs the measurement tests (pytest), then `signoff run` whole on
  `signoff/tia_core.toml` and `signoff/esscat.toml`, then prints `signoff/pending`. This is the
  command that CI runs.

`make review` repeats the runs of the design review. It steps the electrode from 0.8 to 1.2 pF in
0.1 pF steps at every corner in both ranges (stability_a and stability_b, residual feedthrough),
then runs headroom and ac_a at every corner, five simulations at a time. Each run keeps its folder
in `build/review`, and `build/review/summary.txt` collects the figure lines. `make crossings` runs
each block's shortest bench at the crossings of the corners (benches/crossings.toml). `make study`
runs the loop probe, the driver's stage outputs and the stepped electrode at both supply ends
(doc/study.toml) and writes doc/driver_study.txt from them.

`make model-records` fits the model at tt with the model bench (RECORDS_CORNER picks another
corner, MODEL_PARAMS=FILE another card) and runs it on a 40 MHz, Q 10,000 resonator in both
ranges, with R_m of 1 kohm in range A and 4 kohm in range B. For each range it finds the loop gain
T, settles the oscillation from a large kick, counts cycles from a 1% kick to 90% of the final
amplitude, and estimates phase noise from .noise of the loop linearised just below a loop gain of
1, checked against Leeson's formula. The estimate is not a phase-noise measurement. The summary
goes to `build/model-records/summary.txt`. A range whose T is below 1 is recorded as not
oscillating, and the target fails only when a run fails. The transient runs use trapezoidal
integration at 0.5 ns a step, because gear damps a high-Q resonator.

`make schematic-view` runs the corner benches on the schematics, and `make datasheet` then
rewrites the tables of doc/datasheet.md from it, from the last `make signoff` and from
`make model-records`. `make plots` redraws the datasheet's curves, and adds matplotlib to the
virtual environment for them.

`make layout` draws the analog core from the kit's PCells with `layout/tia_core.py` and writes
`build/gds/tia_core.gds`, which is never committed. It draws every time it is called, as
`make model` compiles, while the other targets build both only when their sources change.
`signoff run signoff/tia_core.toml` then checks the drawn core alone (DRC, LVS, capacitance
extraction, the core_z_a row on the extracted core and the planted layout fault) in about half a
minute. `make layout-picture` redraws `doc/tia_core_layout.png`.

The project needs ngspice with OSDI support, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with its venv module (python3-venv on Debian), a Python with the klayout module, and
`signoff`, the project's sign-off tool. signoff runs the benches in `benches/` at the five locked
corners and holds each figure to the specification's limits in `signoff/esscat.limits.toml`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: core_amp, follower, load, tia_core, cmfb, driver, bias, esscat |
| benches/ | plain ngspice decks, one a bench, and the fixtures they share |
| esscat/ | the raw-file reader, the measurements that the benches' scripts use, the model bench and the model records |
| model/ | the Verilog-A model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their decks (tests/cases) and the planted faults (tests/faults) |
| layout/ | the klayout.db script of the drawn core and its picture script |
| doc/ | datasheet with its generator and plots, design review, design notes and the core's layout picture |

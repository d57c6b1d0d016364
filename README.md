# Esscat

Esscat is the sustaining transimpedance amplifier for a 40 MHz silicon MEMS timing resonator on
IHP SG13G2. It is a capacitive-feedback current-gain TIA: a pseudo-differential NMOS pair holds
the sense electrode at virtual ground, NMOS followers return the input current through C1 and
multiply it by G = 1 + C2/C1, and the follower drain current develops the output across R_D.
A band-limited limiting driver closes the loop through the resonator, so the whole circuit
oscillates at the resonator's series resonance. It gives 66 dBohm in range A and 78 dBohm in
range B from 1.08 to 1.32 V and -40 to 125 C.

The circuit is a first cut in transistors (sg13_lv devices, rppd, rhigh and cap_cmim). With
the resonator in range A it oscillates at every corner. Range B meets its transimpedance,
bandwidth and stability rows, but it does not yet sustain a 4 kohm resonator at tt, ss_cold or
ss_hot. The core is not drawn yet, and the Verilog-A model and the datasheet are not written
yet. Every open item is listed in `signoff/pending`.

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
signoff/esscat.toml` on the circuits of this commit (schematic view, five locked corners, twelve
mismatch samples at tt for the two mismatch rows). The worst column gives the value nearest the
limit and where it was met, and the run column names the bench. The two stretch rows gate
nothing, and the last five rows are the project's own. startup_b and oscillation_b have no value
because range B does not oscillate with a 4 kohm resonator at tt, ss_cold or ss_hot (see
`signoff/pending`). No row has been run on an extracted layout yet.

| row | limit | tt | worst | view | run |
|---|---|---|---|---|---|
| z_a | at least 64 and at most 68 dBohm | 65.99 | 65.12 (ff_hot) | schematic | ac_a |
| z_a_mismatch | at least 64 and at most 68 dBohm | 12 samples | 66.33 (tt sample 7) | schematic | ac_a |
| z_b | at least 76 and at most 80 dBohm | 77.99 | 77.07 (ff_hot) | schematic | ac_b |
| z_b_mismatch | at least 76 and at most 80 dBohm | 12 samples | 78.37 (tt sample 7) | schematic | ac_b |
| bw_a | at least 400 MHz | 595.4 | 478.1 (ss_hot) | schematic | ac_a |
| bw_b | at least 120 MHz | 187.4 | 123.3 (ss_hot) | schematic | ac_b |
| phase_a | at most 12 deg | 3.453 | 6.339 (ss_cold) | schematic | ac_a |
| noise_a | at most 6 pA/rtHz | 3.189 | 3.777 (ff_hot) | schematic | noise_a |
| noise_a_schematic | at most 6 pA/rtHz | 3.189 | 3.777 (ff_hot) | schematic | noise_a_schematic |
| pm_loop_a | at least 45 deg | 109 | 87.29 (ff_hot) | schematic | stability_a |
| pm_loop_b | at least 45 deg | 101.3 | 72.84 (ff_hot) | schematic | stability_b |
| pm_cm_a | at least 45 deg | 107.1 | 88.99 (ff_cold) | schematic | stability_a |
| pm_cm_b | at least 45 deg | 96.59 | 76.03 (ff_cold) | schematic | stability_b |
| startup | at most 400 cycles | 137.4 | 249.1 (ss_cold) | schematic | oscillator |
| oscillation | at least 10 mV | 33.82 | 19.39 (ss_cold) | schematic | oscillator |
| oscillation_tt | at least -5000 and at most 5000 ppm | -155.7 | -155.7 (tt) | schematic | oscillator |
| power | at most 10 mW | 4.667 | 4.667 (tt) | schematic | power |
| bias_startup | at most 10 us | 0 | 0.05582 (ss_cold) | schematic | bias_startup |
| model_bandwidth | at most 15 % | not measured | not measured | | model |
| noise_a_stretch | at most 4 pA/rtHz | 3.189 | 3.777 (ff_hot) | schematic | noise_a |
| bw_a_stretch | at least 600 MHz | 595.4 | 478.1 (ss_hot) | schematic | ac_a |
| bias_conducting | at most 5 % | 0.1371 | 0.141 (ss_cold) | schematic | bias_startup |
| bias_reference | at least 16 uA | 51.17 | 32.9 (ss_cold) | schematic | bias_startup |
| startup_b | at most 400 cycles | not measured | not measured | | oscillator_b |
| oscillation_b | at least 10 mV | not measured | not measured | | oscillator_b |
| headroom | at least 0 mV | 60.48 | 2.671 (ss_hot) | schematic | headroom |

## Using it

Two commands do all the set-up (Python packages from `requirements.txt`):

- `make oscillator` runs the whole circuit on the 40 MHz, Q 100, 1 kohm resonator at typical and
  prints its figures (about a minute and a half).
- `make test` runs the measurement tests (pytest), then `signoff run signoff/esscat.toml`, whole,
  then prints `signoff/pending`. This is the command that CI runs.

`make review` repeats the recorded runs of the design review (residual feedthrough at plus and
minus 20%, headroom at every corner).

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

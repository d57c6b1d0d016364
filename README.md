# Esscat

Esscat is the sustaining transimpedance amplifier for a 40 MHz silicon MEMS timing resonator on
IHP SG13G2. It is a capacitive-feedback current-gain TIA: a pseudo-differential NMOS pair holds
the sense electrode at virtual ground, NMOS followers return the input current through C1 and
multiply it by G = 1 + C2/C1, and the follower drain current develops the output across R_D.
A band-limited limiting driver closes the loop through the resonator, so the whole circuit
oscillates at the resonator's series resonance. It gives 66 dBohm in range A and 78 dBohm in
range B from 1.08 to 1.32 V and -40 to 125 C.

The circuit is a first cut in transistors (sg13_lv devices, rppd, rhigh and cap_cmim). The
core is not drawn yet, and the Verilog-A model and the datasheet are not written yet. Every open
item is listed in `signoff/pending`.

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
| drive | output | drive electrode, limited to about 30 mV peak at 40 MHz |
| outp, outn | output | differential transimpedance output, common mode 0.7 vdd |
| range | input | low: range A (66 dBohm); high: range B (78 dBohm, narrower driver) |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up (Python packages from `requirements.txt`):

- `make oscillator` runs the whole circuit on the 40 MHz, Q 100, 1 kohm resonator at typical and
  prints its figures (about a minute and a half).
- `make test` runs the measurement tests (pytest), then `signoff run signoff/esscat.toml`, whole,
  then prints `signoff/pending`. This is the command that CI runs.

`make review` repeats the recorded runs of the design review (residual feedthrough at plus and
minus 20%, headroom at every corner).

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
| doc/ | design review, design notes and the results-table generator |

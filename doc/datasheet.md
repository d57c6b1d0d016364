# Esscat datasheet

Esscat is the sustaining amplifier of a 40 MHz MEMS timing resonator on IHP SG13G2. It is a
capacitive-feedback current-gain TIA followed by a limiting driver. The TIA holds the sense
electrode at virtual ground and gives 66 dBohm of differential transimpedance in range A and
78 dBohm in range B. The driver returns its output to the drive electrode with a limited
amplitude, so the resonator, the TIA and the driver form an oscillator at the resonator's series
resonance. Range A serves a 1 kohm resonator, range B a 4 kohm one.

The TIA core (core amplifier, followers, R_D loads and the whole MIM array) is drawn and checked
for DRC and LVS. The CMFB, the driver and the bias are schematics. A Verilog-A model of the whole
IP (model/esscat.va) takes its parameters from the transistors at each corner and carries the
records that are too long for transistors.

## Pins

| pin | direction | function |
|---|---|---|
| sense | input | sense electrode, held at virtual ground near vicm |
| drive | output | drive electrode, limited amplitude (see the model parameters below) |
| outp, outn | output | differential transimpedance output, common mode near 0.7 vdd |
| range | input | low selects range A, high selects range B |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| sense source | 1 pF electrode (the resonator's feedthrough C0) |
| output load | 200 fF on each output |
| resonator, range A | 40 MHz series resonance, Q 100, Rm 1 kohm, C0 1 pF |
| resonator, range B | 40 MHz series resonance, Q 100, Rm 4 kohm, C0 1 pF |

Every row is judged at five corners:

| corner | MOS | rppd, rhigh, MIM | vdd | temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ss_hot | ss | wcs | 1.08 V | 125 C |
| ff_cold | ff | bcs | 1.32 V | -40 C |
| ff_hot | ff | bcs | 1.32 V | 125 C |

## Results

The table gives each row of the specification and of the project with its value at tt and its
worst corner, in three views:

- schematic: every block as a schematic, from `make schematic-view`, which runs the corner
  benches with `signoff sim --schematic` and no mismatch samples;
- extracted core: the drawn core's capacitance-only extraction with the other blocks as
  schematics, from `signoff run signoff/esscat.toml`. The stability, headroom, swing and
  noise_a_schematic benches break or read nets inside the core, so they always run on its
  schematic and appear in the schematic column of the same run;
- model: the Verilog-A model, from the model bench of the same run, which takes its parameters
  from the transistors at that corner.

A status of "unmet, open" means that the row is on the pending list, with its reason. The stretch
rows gate nothing.

<!-- results table: written by doc/datasheet.py, do not edit by hand -->
<!-- end of results table -->

## Model

model/esscat.va is written in continuous-time Verilog-A and compiled by OpenVAF on every CI run.
It holds, for each range:

- the TIA as z / ((1 + s/w_p)(1 + s/(w_n q_n) + s^2/w_n^2)) from the current into sense (less the
  dummy electrode's current) to the differential output, with an input resistance rin at sense,
  a white input-referred noise current and a tanh limit on the output swing (vsw);
- the driver as an input coupling high-pass (fl), a pre-amplifier pole (fh) and a gain gd into a
  tanh limit of vlim, driven through rdrv, so the electrode load sets its output pole;
- the supply current idd and the range pin, which selects range B above vdd/2.

The model bench takes every parameter from short benches on the transistors at the same corner
(the extracted core with the other blocks as schematics). The TIA's response comes from .ac with
the TIA fixture, its noise from .noise, its swing and the driver's limit from short transient
sweeps at 40 MHz, and the driver's response from .ac of the driver with the 2 pF electrode load.
The bench then runs the model in the same fixture and prints its bandwidth error against the
transistors, the larger of the two ranges, for the model_bandwidth row. The model has no flicker
noise.

### Long records on the model

`make model-records` runs the model bench at tt and then the model on a Q-10,000 resonator
(40 MHz, 1 kohm in range A, 4 kohm in range B, C0 1 pF) with trapezoidal integration. Start-up is
counted from a kick of 1% of the final motional current to 90% of the final amplitude. Phase
noise is an estimate from .noise of the loop linearised with its gain scaled just below 1, which
is what the driver's limiting does in steady state. ngspice has no periodic noise analysis, so
this is not a phase-noise measurement, and it counts only the model's input noise current and
the motional resistance. The summary below is that run's own output.

<!-- model records: copied by doc/datasheet.py from the summary of make model-records -->
<!-- end of model records -->

## Supply and area

| quantity | value | run |
|---|---|---|
| supply power, idle, range A, tt | 4.567 mW (3.81 mA at 1.2 V) | power bench at tt, extracted core, `signoff run signoff/esscat.toml` |
| area of the drawn core | 107,055 um2 (tia_core: core amplifier, followers, R_D, 14 x 13 units of MIM with its dummy ring) | `signoff run signoff/tia_core.toml` |

The CMFB, the driver and the bias are not drawn yet, so the area of the whole IP is not known.
The drawn core passes the kit's DRC with no violation and matches its schematic in LVS.

![Drawn core](tia_core_layout.png)

## Curves

![Transimpedance over frequency](transimpedance.png)

![Range A start-up](startup_a.png)

Both plots are drawn by `make plots` (doc/plots.py) from the raw files of the extracted run.

## Open items

The rows that are unmet are listed in signoff/pending with their best figures and reasons. In
short:

- Range B does not sustain its 4 kohm resonator at tt, ss_cold and ss_hot (startup_b,
  oscillation_b, oscillation_b_tt, startup_b_mismatch). It oscillates at ff_cold and ff_hot. The
  driver attempts and the analysis are in the design notes. No driver shaping gives both 6 dB of
  residual feedthrough margin and start-up within 400 cycles while C_dum spreads by 10%, so the fix
  belongs in the C0 cancellation or in the core.
- The first-cut driver keeps only 17.7 mV of V_DS - V_DSsat at the hot corners and 1.6 mV at ff,
  125 C, 1.08 V, against 40 mV (headroom_margin, headroom_low_supply), and one device leaves
  saturation in one mismatch sample at ff_hot (headroom_mismatch). Every TIA and CMFB device
  keeps 44.7 mV or more.
- Over a settled cycle the TIA leaves saturation before the driver limits at the hot corners
  (swing_margin), and z_b falls to 75.6 dBohm at ss transistors with bcs passives, 1.08 V, 125 C
  (crossing_z_b). Both come from the design review and are not fixed.

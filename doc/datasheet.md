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

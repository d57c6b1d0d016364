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
| row | limit | schematic | extracted core | model | status |
|---|---|---|---|---|---|
| z_a | ≥ 64 and ≤ 68 dBohm | 65.86, worst 65.16 (ff_hot) | 66.07, worst 65.4 (ff_hot) | 66.08, worst 65.41 (ff_hot) | met |
| z_a_mismatch | ≥ 64 and ≤ 68 dBohm | not run | 66.32 (tt sample 9, 12 samples) | not modelled | met |
| z_b | ≥ 76 and ≤ 80 dBohm | 77.97, worst 77.23 (ff_hot) | 77.79, worst 77.05 (ff_hot) | 77.83, worst 77.08 (ff_hot) | met |
| z_b_mismatch | ≥ 76 and ≤ 80 dBohm | not run | 77.68 (tt sample 1, 12 samples) | not modelled | met |
| bw_a | ≥ 400 MHz | 647.7, worst 490.6 (ss_hot) | 554.7, worst 419.9 (ss_hot) | 555.8, worst 420.9 (ss_hot) | met |
| bw_b | ≥ 120 MHz | 230.7, worst 147.3 (ss_hot) | 216.6, worst 141.5 (ss_hot) | 209.8, worst 136 (ss_hot) | met |
| phase_a | ≤ 12 deg | 0.5803, worst 1.939 (ss_cold) | 1.492, worst 2.873 (ss_cold) | 1.563, worst 2.918 (ss_cold) | met |
| noise_a | ≤ 6 pA/rtHz | 3.76, worst 4.326 (ff_hot) | 3.681, worst 4.216 (ff_hot) | 3.681, worst 4.216 (ff_hot) | met |
| noise_a_schematic | ≤ 6 pA/rtHz | 3.76, worst 4.326 (ff_hot) | schematic core only | not modelled | met |
| pm_loop_a | ≥ 45 deg | 90.3, worst 79.29 (ss_cold) | schematic core only | not modelled | met |
| pm_loop_b | ≥ 45 deg | 99.38, worst 97.51 (ss_cold) | schematic core only | not modelled | met |
| pm_cm_a | ≥ 45 deg | 86.18, worst 73.18 (ff_cold) | schematic core only | not modelled | met |
| pm_cm_b | ≥ 45 deg | 77.76, worst 61.39 (ff_cold) | schematic core only | not modelled | met |
| startup | ≤ 400 cycles | 150.1, worst 298.9 (ss_hot) | 149.3, worst 308.2 (ss_hot) | not modelled | met |
| oscillation | ≥ 10 mV | 33.63, worst 19.09 (ss_cold) | 33.68, worst 19.02 (ss_cold) | not modelled | met |
| oscillation_tt | ≥ -5000 and ≤ 5000 ppm | 949 (tt) | 713.1 (tt) | not modelled | met |
| power | ≤ 10 mW | 4.567 (tt) | 4.567 (tt) | not modelled | met |
| bias_startup | ≤ 10 us | 0, worst 0 (tt) | 0, worst 0 (tt) | not modelled | met |
| model_bandwidth | ≤ 15 % | model row | model row | 3.116, worst 3.845 (ss_hot) | met |
| noise_a_stretch | ≤ 4 pA/rtHz | 3.76, worst 4.326 (ff_hot) | 3.681, worst 4.216 (ff_hot) | 3.681, worst 4.216 (ff_hot) | stretch, gates nothing |
| bw_a_stretch | ≥ 600 MHz | 647.7, worst 490.6 (ss_hot) | 554.7, worst 419.9 (ss_hot) | 555.8, worst 420.9 (ss_hot) | stretch, gates nothing |
| bias_conducting | ≤ 5 % | 0.1609, worst 0.1663 (ss_cold) | 0.1609, worst 0.1663 (ss_cold) | not modelled | met |
| bias_reference | ≥ 16 uA | 51.17, worst 32.9 (ss_cold) | 51.17, worst 32.9 (ss_cold) | not modelled | met |
| startup_b | ≤ 400 cycles | no value | no value | not modelled | unmet, open |
| oscillation_b | ≥ 10 mV | no value | no value | not modelled | unmet, open |
| oscillation_b_tt | ≥ -5000 and ≤ 5000 ppm | no value | no value | not modelled | unmet, open |
| startup_mismatch | ≤ 400 cycles | not run | 176 (tt sample 4, 6 samples) | not modelled | met |
| startup_b_mismatch | ≤ 400 cycles | not run | no value | not modelled | unmet, open |
| bw_b_mismatch | ≥ 120 MHz | not run | 138.4 (ss_hot sample 7, 12 samples) | not modelled | met |
| gm_feedthrough_a | ≥ 6 dB | 35.41, worst 11.33 (ff_cold) | schematic core only | not modelled | met |
| gm_feedthrough_b | ≥ 6 dB | 31.53, worst 9.614 (ff_cold) | schematic core only | not modelled | met |
| headroom | ≥ 0 mV | 65.57, worst 17.69 (ff_hot) | schematic core only | not modelled | met |
| headroom_margin | ≥ 40 mV | 65.57, worst 17.69 (ff_hot) | schematic core only | not modelled | unmet, open |
| headroom_low_supply | ≥ 40 mV | 1.643 (ff_hot vdd=1.08) | schematic core only | not modelled | unmet, open |
| z_a_low_supply | ≥ 64 and ≤ 68 dBohm | 64.39 (ff_hot vdd=1.08) | 64.6 (ff_hot vdd=1.08) | not modelled | met |
| headroom_mismatch | ≥ 0 mV | -14.8 (ff_hot sample 6, 24 samples) | schematic core only | not modelled | unmet, open |
| model_bw_b | ≥ 120 MHz | model row | model row | 209.8, worst 136 (ss_hot) | met |

The model bench fitted these parameters at each corner (extracted core):

| corner | bw error A (%) | bw error B (%) | rin_a (ohm) | rin_b (ohm) | vsw_a (mV) | vsw_b (mV) | gd_a | gd_b | fh_a (MHz) | fh_b (MHz) | vlim (mV) | rdrv (ohm) | idd (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.1938 | -3.116 | 80.99 | 218.5 | 336.8 | 460.6 | 2.036 | 2.029 | 113.6 | 26.19 | 32.05 | 157.4 | 3.806 |
| ss_cold | 0.2174 | -2.428 | 88.92 | 244.9 | 334.5 | 430 | 1.468 | 1.461 | 102.2 | 21.59 | 19.93 | 171.8 | 2.626 |
| ss_hot | 0.2409 | -3.845 | 120.4 | 365.8 | 299.7 | 346 | 1.517 | 1.51 | 109 | 22.29 | 30 | 173.4 | 3.025 |
| ff_cold | 0.0691 | -1.237 | 57.8 | 138.8 | 245.7 | 603.9 | 2.719 | 2.713 | 117.3 | 30.95 | 36.47 | 143 | 4.916 |
| ff_hot | 0.119 | -3.593 | 78.86 | 213.2 | 165.8 | 415.2 | 2.468 | 2.463 | 131.2 | 33.15 | 46.07 | 144.2 | 5.499 |
<!-- end of results table -->

## Model

model/esscat.va is written in continuous-time Verilog-A and compiled by OpenVAF on every CI run.
It holds, for each range:

- the TIA as z (s + w_z)/(s + w_l) / ((1 + s/w_p)(1 + s/(w_n q_n) + s^2/w_n^2)) from the current
  into sense (less the dummy electrode's current) to the differential output, with an input
  resistance rin at sense, a white input-referred noise current and a limiter with a knee on
  the output swing, x / (1 + |x/vsw|^(2 knee))^(1/(2 knee)). The lag pair (w_z, w_l) follows the rise of Z below a few MHz;
- the driver as a band-pass of its own and a gain gd into a tanh limit of vlim, driven through
  rdrv, so the electrode load sets its output pole. The band-pass has the four coupling
  high-passes at fl_a in range A. In range B it has two at fl_b and the two switched gates, each
  s F/(s + w_l F) with F = (shelf_b + s/w_sw)/(1 + s/w_sw). Each range then has a pole pair (fh)
  and an extra real pole (fx);
- the supply current idd and the range pin, which selects range B above vdd/2.

The model bench takes every parameter from short benches on the transistors at the same corner
(the extracted core with the other blocks as schematics). The TIA's response comes from .ac with
the TIA fixture, its noise from .noise, its swing and the driver's limit from short transient
sweeps at 40 MHz, and the driver's response from .ac of the driver with the 2 pF electrode load,
where its gain is within 20 dB of its peak. The driver's response follows the transistors within
1% rms there and its limit within 1.6% at tt and ss_hot (model bench, extracted core, design
notes). The bench then runs the model in the same fixture and prints its bandwidth error against the
transistors, the larger of the two ranges, for the model_bandwidth row. The model has no flicker
noise. The TIA's limiter follows the transistors' clip within 0.5 points of compression up to 200 uA in
range A at tt and ss_hot (model bench, extracted core, design notes). The model records below were
made before the knee limiter and the cancellation offset, and were not run again.

### Long records on the model

`make model-records` runs the model bench at tt and then the model on a Q-10,000 resonator
(40 MHz, 1 kohm in range A, 4 kohm in range B, C0 1 pF) with trapezoidal integration. Start-up is
counted from a kick of 1% of the final motional current to 90% of the final amplitude. Phase
noise is an estimate from .noise of the loop linearised with its gain scaled just below 1, which
is what the driver's limiting does in steady state. ngspice has no periodic noise analysis, so
this is not a phase-noise measurement, and it counts only the model's input noise current and
the motional resistance. The summary below is that run's own output.

<!-- model records: copied by doc/datasheet.py from the summary of make model-records -->
```
Esscat model records

Parameter file  build/model-records-bench/spec/model/tt/esscat_model.inc (model esscat_fit), run on build/osdi/esscat.osdi
Resonator       Butterworth-Van Dyke, 40 MHz series resonance, Q 10000, C0 1 pF, R_m 1 kohm (A) and 4 kohm (B)
Bench           200 fF on each output, vdd 1.2 V, 27 C
Integration     trapezoidal, maximum step 0.5 ns (50 points a cycle), frequencies corrected for its warping
Run length      500 cycles at a time until settled, 400000 cycles at most
Start-up        settle run from 2 times the hard-limited motional current, then a kick of 1% of the final current
Phase noise     estimate from .noise of the closed loop with gd scaled for a loop gain of 0.999, L = S_v(f0 + df) / (2 A_rms^2) at the drive pin.
                This is not a phase-noise measurement. Leeson's L = S_i / (2 I_rms^2) (1 + (f0 / (2 Q_L df))^2)
                takes S_i from in and R_m and Q_L = Q R_m / (R_m + rin + rdrv).

                                    range A             range B
loop gain T at zero phase           2.8704              0.1729
zero-phase frequency, ppm           -31.14              -623.59
loop gain at 40 MHz                 3.329 at -27.6 deg  2.031 at -84.7 deg
final drive, mV peak                34.95               -
final motional current, uA peak     27.237              -
start-up cycles, 1% kick to 90%     11583               -
growth a cycle, simulated           6.691e-04           -
growth a cycle, pi (T - 1) / Q      5.876e-04           -
oscillation frequency, MHz          39.998622           -
oscillation frequency, ppm          -34.45              -
  as shown before correction, ppm   -1347.1             -
settle run, cycles                  24000               -
  extrapolated remainder, %         -0.029              -
kick run, cycles                    15479               -
gd scaled for a loop gain of 0.999  x 0.3665            -
L(100 Hz) estimate, dBc/Hz          -106.6              -
L(100 Hz) Leeson, dBc/Hz            -107.3              -
L(1 kHz) estimate, dBc/Hz           -127.4              -
L(1 kHz) Leeson, dBc/Hz             -126.6              -
L(10 kHz) estimate, dBc/Hz          -137.3              -
L(10 kHz) Leeson, dBc/Hz            -134.9              -
L(100 kHz) estimate, dBc/Hz         -136.7              -
L(100 kHz) Leeson, dBc/Hz           -135.2              -
L(1 MHz) estimate, dBc/Hz           -136.6              -
L(1 MHz) Leeson, dBc/Hz             -135.2              -
run time, s                         49                  0

Range A oscillates.
Range B does not oscillate: T = 0.1729 at zero phase, below 1, so it has no start-up or phase-noise record.
Total run time 49 s
```
<!-- end of model records -->

With the parameters of tt, range A starts in 11,583 cycles and settles at 35 mV of drive, and the
estimate gives about -137 dBc/Hz from 10 kHz out, within 2.4 dB of Leeson's formula (model,
`make model-records` on the circuits of this commit). Range B does
not oscillate on the model at tt: its loop gain is 0.17 where the loop phase is zero, because
the TIA and driver lag by 85 degrees at 40 MHz. This agrees with the transistors, where range B
oscillates only at the fast corners.

## Supply and area

| quantity | value | run |
|---|---|---|
| supply power, idle, range A, tt | 4.567 mW (3.81 mA at 1.2 V) | power bench at tt, extracted core, `signoff run signoff/esscat.toml` |
| area of the drawn core | 107,996 um2 (tia_core: core amplifier, followers, R_D, 14 x 13 units of MIM with its dummy ring) | `signoff run signoff/tia_core.toml` |

The CMFB, the driver and the bias are not drawn yet, so the area of the whole IP is not known.
The drawn core passes the kit's DRC with no violation and matches its schematic in LVS.

![Drawn core](tia_core_layout.png)

## Curves

![Transimpedance over frequency](transimpedance.png)

![Range A start-up](startup_a.png)

Both plots are drawn by `make plots` (doc/plots.py) from the raw files of the extracted run.

## Electrode tolerance

C_dum and its cancellation offset (1.11 pF at typical MIM) cancel the feedthrough of a 1 pF
electrode exactly at the thin MIM corner and over-cancel it elsewhere. With the electrode stepped
from 0.8 to 1.2 pF (`make review`, stability_a and stability_b on the core schematic, first-cut
driver), the residual feedthrough loop keeps 6 dB of gain margin from 0.8 to 1.1 pF at tt and
ff_cold in both ranges. At 1.2 pF range B keeps 4.2 dB at ff_cold. The other corners were not
stepped.

## Open items

The rows that are unmet are listed in signoff/pending with their best figures and reasons. In
short:

- Range B does not sustain its 4 kohm resonator at tt, ss_cold and ss_hot (startup_b,
  oscillation_b, oscillation_b_tt, startup_b_mismatch). It oscillates at ff_cold (244 cycles,
  28.6 mV of drive) and ff_hot (414 cycles, 30.8 mV), both from the oscillator_b bench of the
  extracted run, before the offset. A cancellation offset of a ninth of C_dum now keeps every
  locked corner from under-cancelling, and the residual loop keeps 26.6 dB or more in range B
  (stability_b, core schematic). Three driver attempts on it are recorded in the design notes.
  Their gain still carries 1/g_m and falls by about 2.2 times from cold to hot, so range B starts
  at ss_hot only where ss_cold loses pm_loop_b. The first-cut driver stays.
- The first-cut driver keeps only 17.7 mV of V_DS - V_DSsat at the hot corners and 1.6 mV at ff,
  125 C, 1.08 V, against 40 mV (headroom_margin, headroom_low_supply), and one device leaves
  saturation in one mismatch sample at ff_hot (headroom_mismatch). Every TIA and CMFB device
  keeps 44.7 mV or more. These figures come from the headroom bench of the extracted run, which
  simulates the core's schematic.
- Over a settled cycle the TIA leaves saturation before the driver limits at the hot corners
  (swing_a and swing_b, now rows, from the swing benches on the core's schematic), the drive
  amplitude spreads beyond 15 mV plus or minus 15% (drive_window_a, drive_window_b), and the
  zero-phase loop gain falls below 1.6 at the slow corners (loop_gain_a, loop_gain_b), and z_b falls to
  75.6 dBohm at ss transistors with bcs passives, 1.08 V, 125 C (crossing_z_b, from
  `make crossings` on the extracted core). Both come from the design review and are not fixed.
- The model's dummy electrode (cdum) stays at 1 pF and does not follow the MIM corner, so
  the model does not show the residual feedthrough's spread over corners.

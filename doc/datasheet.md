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

The TIA rows (z, bw, phase, noise) hold the drive pin at AC ground, so the oscillation loop is
open. With the drive pin live, the residual feedthrough loop through the driver lowers the -3 dB
bandwidth below 400 MHz in range A at ss_cold and ss_hot, and below 120 MHz in range B at tt,
ss_cold and ss_hot (ac_a and ac_b in `signoff run signoff/esscat.toml`, extracted core). The ac
benches print that bandwidth as bw_in_loop_mhz, which no row judges.

<!-- results table: written by doc/datasheet.py, do not edit by hand -->
| row | limit | schematic | extracted core | model | status |
|---|---|---|---|---|---|
| z_a | ≥ 64 and ≤ 68 dBohm | 65.74, worst 65.13 (ff_hot) | 65.96, worst 65.37 (ff_hot) | 65.92, worst 65.32 (ff_hot) | met |
| z_a_mismatch | ≥ 64 and ≤ 68 dBohm | not run | 65.85 (tt sample 8, 12 samples) | not modelled | met |
| z_b | ≥ 76 and ≤ 80 dBohm | 77.9, worst 77.22 (ff_hot) | 77.73, worst 77.04 (ff_hot) | 77.61, worst 76.93 (ff_hot) | met |
| z_b_mismatch | ≥ 76 and ≤ 80 dBohm | not run | 77.6 (tt sample 8, 12 samples) | not modelled | met |
| bw_a | ≥ 400 MHz | 621.6, worst 471 (ss_hot) | 535.6, worst 405.8 (ss_hot) | 537.6, worst 407 (ss_hot) | met |
| bw_b | ≥ 120 MHz | 214.2, worst 135.8 (ss_hot) | 202.7, worst 131.2 (ss_hot) | 198.3, worst 128.9 (ss_hot) | met |
| phase_a | ≤ 12 deg | 0.5671, worst 1.908 (ss_cold) | 1.462, worst 2.822 (ss_cold) | 1.75, worst 3.152 (ss_cold) | met |
| noise_a | ≤ 6 pA/rtHz | 3.787, worst 4.332 (ff_hot) | 3.707, worst 4.222 (ff_hot) | 3.707, worst 4.222 (ff_hot) | met |
| noise_a_schematic | ≤ 6 pA/rtHz | 3.787, worst 4.332 (ff_hot) | schematic core only | not modelled | met |
| pm_loop_a | ≥ 45 deg | 90.26, worst 80.2 (ff_cold) | schematic core only | not modelled | met |
| pm_loop_b | ≥ 45 deg | 69.43, worst 47.73 (ss_cold) | schematic core only | not modelled | met |
| pm_cm_a | ≥ 45 deg | 87.27, worst 75.55 (ff_cold) | schematic core only | not modelled | met |
| pm_cm_b | ≥ 45 deg | 80.9, worst 67.72 (ff_cold) | schematic core only | not modelled | met |
| startup | ≤ 400 cycles | 101.4, worst 138 (ss_cold) | 101.8, worst 141.4 (ss_cold) | not modelled | met |
| oscillation | ≥ 10 mV | 14.5, worst 12.87 (ss_cold) | 14.5, worst 12.83 (ss_cold) | not modelled | met |
| oscillation_tt | ≥ -5000 and ≤ 5000 ppm | 418.1 (tt) | 176.2 (tt) | not modelled | met |
| power | ≤ 10 mW | 5.45 (tt) | 5.45 (tt) | not modelled | met |
| bias_startup | ≤ 10 us | 0.4196, worst 1.584 (ss_cold) | 0.4196, worst 1.584 (ss_cold) | not modelled | met |
| model_bandwidth | ≤ 15 % | model row | model row | 2.162, worst 2.317 (ff_hot) | met |
| noise_a_stretch | ≤ 4 pA/rtHz | 3.787, worst 4.332 (ff_hot) | 3.707, worst 4.222 (ff_hot) | 3.707, worst 4.222 (ff_hot) | stretch, gates nothing |
| bw_a_stretch | ≥ 600 MHz | 621.6, worst 471 (ss_hot) | 535.6, worst 405.8 (ss_hot) | 537.6, worst 407 (ss_hot) | stretch, gates nothing |
| bias_conducting | ≤ 5 % | 0.02457, worst 0.0277 (ff_cold) | 0.02457, worst 0.0277 (ff_cold) | not modelled | met |
| bias_reference | ≥ 16 uA | 49.02, worst 33.46 (ss_cold) | 49.02, worst 33.46 (ss_cold) | not modelled | met |
| startup_b | ≤ 400 cycles | 135, worst 264.7 (ff_hot) | 137.9, worst 249 (ff_hot) | not modelled | met |
| oscillation_b | ≥ 10 mV | 14.9, worst 13.06 (ss_hot) | 14.87, worst 12.93 (ss_hot) | not modelled | met |
| oscillation_b_tt | ≥ -5000 and ≤ 5000 ppm | 2312 (tt) | 2092 (tt) | not modelled | met |
| loop_gain_a | ≥ 1.6  | 3.648, worst 2.489 (ss_cold) | 3.589, worst 2.399 (ss_cold) | not modelled | met |
| loop_gain_b | ≥ 1.6  | 2.718, worst 1.686 (ff_hot) | 2.661, worst 1.739 (ff_hot) | not modelled | met |
| drive_window_a | ≥ 12.55 and ≤ 16.97 mV | 14.5, worst 12.87 (ss_cold) | 14.5, worst 12.83 (ss_cold) | not modelled | met |
| drive_window_b | ≥ 12.59 and ≤ 17.03 mV | 14.9, worst 13.06 (ss_hot) | 14.87, worst 12.93 (ss_hot) | not modelled | met |
| swing_a | ≥ 0 mV | 73.87, worst 8.318 (ff_hot) | schematic core only | not modelled | met |
| swing_b | ≥ 0 mV | 72.11, worst 30.61 (ff_hot) | schematic core only | not modelled | met |
| startup_mismatch | ≤ 400 cycles | not run | 121.2 (tt sample 4, 6 samples) | not modelled | met |
| startup_b_mismatch | ≤ 400 cycles | not run | 181 (tt sample 4, 6 samples) | not modelled | met |
| bw_b_mismatch | ≥ 120 MHz | not run | 127.9 (ss_hot sample 4, 12 samples) | not modelled | met |
| gm_feedthrough_a | ≥ 6 dB | 18.75, worst 15.3 (ss_cold) | schematic core only | not modelled | met |
| gm_feedthrough_b | ≥ 6 dB | 9.669, worst 7.374 (ss_cold) | schematic core only | not modelled | met |
| headroom | ≥ 0 mV | 85.36, worst 43.66 (ss_hot) | schematic core only | not modelled | met |
| headroom_margin | ≥ 40 mV | 85.36, worst 43.66 (ss_hot) | schematic core only | not modelled | met |
| headroom_low_supply | ≥ 40 mV | 48.38 (ff_hot vdd=1.08) | schematic core only | not modelled | met |
| z_a_low_supply | ≥ 64 and ≤ 68 dBohm | 64.36 (ff_hot vdd=1.08) | 64.56 (ff_hot vdd=1.08) | not modelled | met |
| headroom_mismatch | ≥ 0 mV | 21.34 (ss_hot sample 10, 24 samples) | schematic core only | not modelled | met |
| model_bw_b | ≥ 120 MHz | model row | model row | 198.3, worst 128.9 (ss_hot) | met |
| driver_gain_a | ≥ 2.864 and ≤ 3.874  | 3.854 (ff_cold vdd=1.32) | driver alone | not modelled | met |
| driver_gain_b | ≥ 1.481 and ≤ 2.002  | 1.494 (ff_hot vdd=1.08) | driver alone | not modelled | met |
| loop_phase_a | ≥ -20 and ≤ 20 deg | -1.28, worst 19.16 (ff_hot) | -3.808, worst -17.92 (ss_cold) | not modelled | met |
| loop_phase_b | ≥ -20 and ≤ 20 deg | 14, worst 49.58 (ff_hot) | 10.77, worst 46.91 (ff_hot) | not modelled | unmet, open |
| pm_loop_a_electrode | ≥ 45 deg | 69.82 (ss_hot electrode=0.9p) | schematic core only | not modelled | met |
| gm_feedthrough_a_electrode | ≥ 6 dB | 8.709 (ff_cold electrode=1.1p) | schematic core only | not modelled | met |
| pm_loop_a_high_supply | ≥ 45 deg | 74.5 (ss_cold vdd=1.32) | schematic core only | not modelled | met |
| pm_loop_a_low_supply | ≥ 45 deg | 95.07 (ff_cold vdd=1.08) | schematic core only | not modelled | met |
| pm_cm_a_high_supply | ≥ 45 deg | 87.59 (ss_cold vdd=1.32) | schematic core only | not modelled | met |
| pm_cm_a_low_supply | ≥ 45 deg | 79.21 (ff_cold vdd=1.08) | schematic core only | not modelled | met |
| gm_feedthrough_a_high_supply | ≥ 6 dB | 12.85 (ss_cold vdd=1.32) | schematic core only | not modelled | met |
| gm_feedthrough_a_low_supply | ≥ 6 dB | 20.76 (ff_cold vdd=1.08) | schematic core only | not modelled | met |
| pm_loop_b_high_supply | ≥ 45 deg | 22.4 (ss_cold vdd=1.32) | schematic core only | not modelled | unmet, open |
| pm_loop_b_low_supply | ≥ 45 deg | 98.92 (ff_cold vdd=1.08) | schematic core only | not modelled | met |
| pm_cm_b_high_supply | ≥ 45 deg | 84.09 (ss_cold vdd=1.32) | schematic core only | not modelled | met |
| pm_cm_b_low_supply | ≥ 45 deg | 70.8 (ff_cold vdd=1.08) | schematic core only | not modelled | met |
| gm_feedthrough_b_high_supply | ≥ 6 dB | 3.241 (ss_cold vdd=1.32) | schematic core only | not modelled | unmet, open |
| gm_feedthrough_b_low_supply | ≥ 6 dB | 12.23 (ff_cold vdd=1.08) | schematic core only | not modelled | met |
| loop_gain_b_low_supply | ≥ 1.6  | 1.436 (ff_hot vdd=1.08) | 1.461 (ff_hot vdd=1.08) | not modelled | unmet, open |
| drive_window_b_low_supply | ≥ 12.59 and ≤ 17.03 mV | 11.74 (ff_hot vdd=1.08) | 11.81 (ff_hot vdd=1.08) | not modelled | unmet, open |

The model bench fitted these parameters at each corner (extracted core):

| corner | bw error A (%) | bw error B (%) | rin_a (ohm) | rin_b (ohm) | vsw_a (mV) | vsw_b (mV) | gd_a | gd_b | fh_a (MHz) | fh_b (MHz) | vlim (mV) | rdrv (ohm) | idd (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3653 | -2.162 | 84.63 | 230.5 | 250 | 359.9 | 3.773 | 2.598 | 144.1 | 625.1 | 13.18 | 201.2 | 4.542 |
| ss_cold | 0.3172 | -1.954 | 91.9 | 252.9 | 271.7 | 340 | 3.467 | 2.208 | 117.2 | 603.1 | 11.9 | 218.7 | 3.18 |
| ss_hot | 0.3056 | -1.742 | 123.1 | 371.5 | 243.6 | 291.8 | 3.628 | 2.355 | 135 | 526.1 | 11.99 | 222 | 3.741 |
| ff_cold | 0.3327 | -0.9653 | 61.29 | 151.3 | 209.6 | 439.7 | 4.324 | 3.165 | 159.5 | 698.2 | 14.45 | 182.3 | 5.76 |
| ff_hot | 0.4259 | -2.317 | 81.72 | 222.3 | 164.8 | 369.8 | 3.809 | 2.804 | 191.3 | 613.3 | 14.27 | 184.5 | 6.517 |
<!-- end of results table -->

## Model

model/esscat.va is written in continuous-time Verilog-A and compiled by OpenVAF on every CI run.
It holds, for each range:

- the TIA as z (s + w_z)/(s + w_l) / ((1 + s/w_p)(1 + s/(w_n q_n) + s^2/w_n^2)) from the current
  into sense (less the dummy electrode's current) to the differential output, with an input
  resistance rin at sense, a white input-referred noise current and a limiter with a knee on
  the output swing, x / (1 + |x/vsw|^(2 knee))^(1/(2 knee)). The lag pair (w_z, w_l) follows the rise of Z below a few MHz;
- the driver as a band-pass of its own and a gain gd into a tanh limit of vlim, driven through
  rdrv, so the electrode load sets its output pole. The band-pass has the input's coupling
  high-pass at fi_a and three more at fl_a in range A. In range B it has two at fl_b and the two switched gates, each
  s F/(s + w_l F) with F = (shelf_b + s/w_sw)/(1 + s/w_sw). Each range then has a pole pair (fh)
  and an extra real pole (fx);
- the supply current idd and the range pin, which selects range B above vdd/2.

The model bench takes every parameter from short benches on the transistors at the same corner
(the extracted core with the other blocks as schematics). The TIA's response comes from .ac with
the TIA fixture, its noise from .noise, its swing and the driver's limit from short transient
sweeps at 40 MHz, and the driver's response from .ac of the driver with the 2 pF electrode load,
where its gain is within 20 dB of its peak. The driver's response follows the transistors within
2.1 to 4.3% rms there and its limit within 1.7 to 2.3% at the five corners (model bench,
extracted core). The bench then runs the model in the same fixture and prints its bandwidth error against the
transistors, the larger of the two ranges, for the model_bandwidth row. The model has no flicker
noise. The TIA's limiter follows the transistors' clip within 0.5 points of compression up to 200 uA in
range A at tt and ss_hot (model bench, extracted core, design notes). The records run at a fixed
0.5 ns step, which ngspice now holds with trtol=1000, because the hard-limited drive edges of the
new driver made it cut the step.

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

Parameter file  build/records/tt-bench/spec/model/tt/esscat_model.inc (model esscat_fit), run on build/osdi/esscat.osdi
Resonator       Butterworth-Van Dyke, 40 MHz series resonance, Q 10000, C0 1 pF, R_m 1 kohm (A) and 4 kohm (B)
Bench           200 fF on each output, vdd 1.2 V, 27 C
Integration     trapezoidal, maximum step 0.5 ns (50 points a cycle), frequencies corrected for its warping
Run length      500 cycles at a time until settled, 400000 cycles at most
Start-up        settle run from 2 times the hard-limited motional current, then a kick of 1% of the final current
Phase noise     estimate from .noise of the closed loop with gd scaled for a loop gain of 0.999, L = S_v(f0 + df) / (2 A_rms^2) at the drive pin.
                This is not a phase-noise measurement. Leeson's L = S_i / (2 I_rms^2) (1 + (f0 / (2 Q_L df))^2)
                takes S_i from in and R_m and Q_L = Q R_m / (R_m + rin + rdrv).

                                    range A             range B
loop gain T at zero phase           4.8935              3.4961
zero-phase frequency, ppm           -35.46              +20.17
loop gain at 40 MHz                 5.899 at -30.9 deg  3.721 at +21.1 deg
final drive, mV peak                14.47               15.20
final motional current, uA peak     10.752              3.497
start-up cycles, 1% kick to 90%     8027                11311
growth a cycle, simulated           1.358e-03           8.072e-04
growth a cycle, pi (T - 1) / Q      1.223e-03           7.842e-04
oscillation frequency, MHz          39.998409           40.000489
oscillation frequency, ppm          -39.77              +12.23
  as shown before correction, ppm   -1352.4             -1300.6
settle run, cycles                  22000               24000
  extrapolated remainder, %         -0.034              -0.033
kick run, cycles                    11484               15480
gd scaled for a loop gain of 0.999  x 0.2267            x 0.3327
L(100 Hz) estimate, dBc/Hz          -98.1               -96.7
L(100 Hz) Leeson, dBc/Hz            -99.0               -97.0
L(1 kHz) estimate, dBc/Hz           -119.1              -116.0
L(1 kHz) Leeson, dBc/Hz             -118.4              -116.2
L(10 kHz) estimate, dBc/Hz          -129.2              -126.9
L(10 kHz) Leeson, dBc/Hz            -126.9              -123.7
L(100 kHz) estimate, dBc/Hz         -128.3              -127.8
L(100 kHz) Leeson, dBc/Hz           -127.2              -123.9
L(1 MHz) estimate, dBc/Hz           -128.2              -127.8
L(1 MHz) Leeson, dBc/Hz             -127.2              -123.9
run time, s                         21                  27

Range A oscillates.
Range B oscillates.
Total run time 48 s
```
<!-- end of model records -->

Both ranges oscillate on the model with the parameters of tt. Range A starts in 7,392 cycles and
range B in 10,674 on the Q-10,000 resonator, and the estimate gives about -129 and -127 dBc/Hz at
10 kHz, within 2.6 and 3.2 dB of Leeson's formula (model, `make model-records`).

The same records at the other corners and at both supply ends at tt (`make model-records
RECORDS_CORNER=... RECORDS_VDD=...`, each on the model bench's card of that corner and supply, run
once outside CI with the driver of this revision) give the oscillation frequency against series
resonance, which is the pull of the sustaining circuit on a Q-10,000 resonator. The slow corners
are at 1.08 V and the fast ones at 1.32 V.

| corner | range A frequency | range A start-up | range B frequency | range B start-up |
|---|---|---|---|---|
| tt, 1.2 V | -39.8 ppm | 8,027 cycles | +12.2 ppm | 11,311 cycles |
| tt, 1.08 V | -42.3 ppm | 8,509 cycles | +9.7 ppm | 12,341 cycles |
| tt, 1.32 V | -37.7 ppm | 7,731 cycles | +14.4 ppm | 10,776 cycles |
| ss_cold, 1.08 V | -59.7 ppm | 9,014 cycles | no result | no result |
| ss_hot, 1.08 V | -58.6 ppm | 8,580 cycles | -7.5 ppm | 9,822 cycles |
| ff_cold, 1.32 V | -25.4 ppm | 7,547 cycles | no result | no result |
| ff_hot, 1.32 V | -21.6 ppm | 7,802 cycles | +35.7 ppm | 53,034 cycles |

The supply pushes the frequency by +19.0 ppm/V in range A and +19.6 ppm/V in range B at tt, from
the two supply ends. At ss_cold and ff_cold the range B run stopped, because its settled amplitude
did not converge (the records' extrapolation found steps that do not shrink); this is listed as
open (model_records).

## Supply and area

| quantity | value | run |
|---|---|---|
| supply power, idle, range A, tt | 5.450 mW (4.54 mA at 1.2 V) | power bench at tt, extracted core, `signoff run signoff/esscat.toml` |
| area of the drawn core | 107,996 um2 (tia_core: core amplifier, followers, R_D, 14 x 13 units of MIM with its dummy ring) | `signoff run signoff/tia_core.toml` |

The CMFB, the driver and the bias are not drawn yet, so the area of the whole IP is not known.
The drawn core passes the kit's DRC with no violation and matches its schematic in LVS.

![Drawn core](tia_core_layout.png)

## Curves

![Transimpedance over frequency](transimpedance.png)

![Range A start-up](startup_a.png)

![Range B start-up](startup_b.png)

![Settled drive waveform](drive.png)

The plots are drawn by `make plots` (doc/plots.py) from the raw files of the extracted run
(`make signoff`). There is no input-noise curve, because noise_a computes the noise at 40 MHz
alone.

## Electrode tolerance

C_dum and its cancellation offset (1.08 pF at typical MIM) cancel the feedthrough of a 1 pF
electrode to within 3% at the thin MIM corner and over-cancel it elsewhere. With the electrode
stepped from 0.8 to 1.2 pF at every corner (`make review`, stability_a and stability_b on the core
schematic, nominal supply of each corner), the residual feedthrough loop's gain margin and the
capacitive loop's phase margin are:

| range | corner | 0.8 pF | 0.9 pF | 1.0 pF | 1.1 pF | 1.2 pF |
|---|---|---|---|---|---|---|
| A | tt | 10.3 dB, 68 deg | 14.2 dB, 81 deg | 18.7 dB, 90 deg | 20.7 dB, 93 deg | 11.6 dB, 101 deg |
| A | ss_cold | 10.1 dB, 65 deg | 12.7 dB, 76 deg | 15.3 dB, 86 deg | 17.8 dB, 93 deg | 19.9 dB, 96 deg |
| A | ss_hot | 8.4 dB, 56 deg | 11.4 dB, 70 deg | 15.5 dB, 85 deg | 19.7 dB, 101 deg | 22.3 dB, 117 deg |
| A | ff_cold | 12.5 dB, 77 deg | 18.0 dB, 81 deg | 19.1 dB, 80 deg | 8.7 dB, 98 deg | 3.8 dB, 111 deg |
| A | ff_hot | 11.7 dB, 75 deg | 18.6 dB, 90 deg | 22.4 dB, 94 deg | 9.6 dB, 104 deg | 4.7 dB, 116 deg |
| B | tt | 1.5 dB, 87 deg | 5.3 dB, 35 deg | 9.7 dB, 69 deg | 12.3 dB, 103 deg | 2.5 dB, 47 deg |
| B | ss_cold | 1.7 dB, 84 deg | 4.5 dB, 27 deg | 7.4 dB, 48 deg | 10.1 dB, 78 deg | 12.3 dB, 105 deg |
| B | ss_hot | 2.3 dB, 101 deg | 5.1 dB, 103 deg | 8.4 dB, 107 deg | 12.2 dB, 101 deg | 14.9 dB, 116 deg |
| B | ff_cold | 1.5 dB, 11 deg | 7.1 dB, 47 deg | 9.7 dB, 97 deg | unstable | unstable |
| B | ff_hot | 3.3 dB, 27 deg | 9.4 dB, 67 deg | 13.5 dB, 105 deg | 0.8 dB, 18 deg | unstable |

Range A keeps 6 dB and 45 degrees from 0.8 to 1.1 pF at every corner, which the rows
pm_loop_a_electrode and gm_feedthrough_a_electrode hold at 0.9 and 1.1 pF. Range B keeps them at
every corner only at 1.0 pF of these steps: below it the over-cancelled residual crosses zero phase
with gain left at the slow corners, above it the fast corners under-cancel. Range B's electrode
range is an open item (electrode_tolerance_b); the feedthrough-cancellation trim is the plan's
remedy.

## Open items

The rows that are unmet are listed in signoff/pending with their best figures and reasons. In
short, from the extracted run at the five corners unless said otherwise:

- Range B's capacitive loop keeps only 22.4 degrees of phase margin and 3.2 dB of residual margin
  at ss, -40 C, 1.32 V (35.4 degrees and 4.9 dB at 125 C), against 45 degrees and 6 dB
  (pm_loop_b_high_supply, gm_feedthrough_b_high_supply, core schematic). The driver's gain now
  moves by 8 to 15% over the supply, but the TIA's gain above 40 MHz still follows it, because the
  core pair's current is (vdd - vicm)/R_V.
- Range B's loop phase at 40 MHz runs from -21.3 to +46.9 degrees against plus or minus 20
  (loop_phase_b): its in-band high-passes lead most at the fast corners.
- At ff_hot and 1.08 V range B's zero-phase loop gain is 1.46 and its drive 11.81 mV
  (loop_gain_b_low_supply, drive_window_b_low_supply); it still starts (374.6 cycles).
- Range B tolerates an electrode of only about 1.0 pF at every corner (electrode_tolerance_b,
  above).
- At the crossings (`make crossings`, not run in CI), range B with wcs passives keeps 22.4 degrees
  at ff, -40 C, 1.32 V (crossing_stability_b), the follower cascode and the CMFB tail keep 16.7 and
  17.6 mV at ss transistors with bcs passives, 1.08 V, 125 C (crossing_headroom), range B there
  starts in 391 cycles at a loop gain of 1.44 (crossing_oscillator_b), and z_b falls to 75.5 dBohm
  there (crossing_z_b).
- The model records stop for range B at ss_cold and ff_cold (model_records, above).
- The model's dummy electrode (cdum) stays at 1 pF and does not follow the MIM corner, so
  the model does not show the residual feedthrough's spread over corners.

Design notes
============

Each entry is a failure met while the first-cut circuit was brought up, with its cause and the
fix that went in. Figures come from ``signoff sim`` runs of the named bench on the schematic,
unless said otherwise.

CMFB error pair without drain room
----------------------------------

The first CMFB used an NMOS pair with a PMOS diode load and its output straight on the sink
gates. At ss_hot the headroom bench gave the pair -0.13 V of V_DS - V_DSsat, because vocm is
0.76 V at 1.08 V and the PMOS diode drops about 0.55 V. Resistor loads freed the pair but then
the output sat about 0.3 V above the sink-gate level it had to drive, which no pair input level
fixes over all five corners.

Fix: the pair now works in current mode. Its cm-side current is mirrored into a diode-connected
sink master (1/15 of a sink, with matched degeneration), so vctl is a V_GS and tracks the sinks.
The loop gain of this stage alone is only about 3, so the output common mode sat up to 60 mV
below 0.7 vdd at ff_hot. A DC gain boost in the PMOS load now holds it within 12 mV (see the
follower stack below).

A master that also subtracted half of the vocm-side current tripled the loop gain, but its
slower diode node (the sink gates hang on it) took pm_cm_a at ff_cold from about 90 degrees to
44 degrees. It was taken out again.

Transimpedance rising as 1/f below 10 MHz
-----------------------------------------

ac_a showed 78 dBohm at 1 MHz against 66 dBohm at 10 MHz, and the phase moved by up to 15 degrees
between 10 and 40 MHz at the ff corners. X swings by i/(j w C1), and any conductance g_x from X
to ground turns that swing into an error current g_x i/(j w C1) that flows through R_D. The kit's
sg13_lv_nmos has an output resistance of only 2 to 3 kohm at 0.7 mA, even at L = 2 um, so the
degenerated sink came to about 6 kohm. An ideal current sink in its place gave a flat response.

Fix: cascoded sinks (about 100 kohm). To give the cascode its headroom, the follower gates were
AC-coupled (4 pF) and biased four fifths of the way from vicm to vdd, which lifts X by 0.1 to
0.15 V. vicm is an NMOS V_GS, so the gate level tracks the follower's own V_GS over corners.

A first gate bias at a fixed 0.78 of vdd did not track the follower's V_GS. The headroom bench
then showed X at 0.35 V at ss_cold (sink margin near zero) and the follower itself at 22 mV of
margin at ff_hot, so the divider was moved from vss to vicm.

Low A0 in the core pair
-----------------------

The loop gain at 10 MHz (stability_a, t0_loop_db) stayed near 4 dB after R_L was raised,
because the same low output resistance loads R_L. The core pair now has cascodes. Their gate,
first set 0.3 of the way from vicm to vdd, left the main devices at zero margin in the headroom
bench, which cut their current and made bw_a worse than without cascodes (322 MHz at ss_hot).
Halfway, once the pair was 80 um wide, put the cascode at ff_hot into triode (-0.17 V of
margin with R_L at 900 ohm), because the constant-gm current and R_L drop 0.95 V there. The gate now sits 0.4 of the way, which leaves both a few mV at the hot corners.

Bandwidth short at ss_hot
-------------------------

bw_a was 264 to 350 MHz at ss_hot with a 160 to 320 um follower at L = 0.2 to 0.3 um. A sweep
on the ss_hot deck showed that a wider follower loses more to its own gate and drain capacitance
than it gains in g_m (480 um gave 306 MHz, 320 um 350 MHz, 200 um 392 MHz). A 200 um follower at
minimum length with an 80 um core pair gave 476 MHz at ss_hot. The minimum length raises the
follower's V_GS, which the gate bias above absorbs. R_D went down to about 400 ohm and C2 up to
6 pF (G = 7), which keeps Z and puts more current in the followers.

Driver gain against its limited amplitude
-----------------------------------------

Without a cascode the pre-amplifier stopped near a gain of 5, because the input device reaches
only gm/gds of about 14 at L = 0.13 um. With the cascode, the gain at 40 MHz is about 44 times
the limited amplitude at 1.08 V, so a gain of 1.5 to 2 puts the drive at about 36 mV (fundamental,
peak) rather than 25 mV. We kept the gain and took the larger amplitude. The range A pole comes
mostly from the output-pair gates on the 8.3 kohm loads.

The first level string of the driver, set against an ideal 50 uA bias, left its cascode at
-109 mV of V_DS - V_DSsat at ff_hot with the constant-gm bias, which gives 77 uA there. The
string was moved so that both ss_hot and ff_hot keep about 15 to 20 mV.

Bias start-up that cannot be seen failing
------------------------------------------

With its start-up circuit removed, the beta multiplier still started at every corner from a
supply ramp, from a DC sweep and from zero initial conditions, because the K = 8 device leaks
enough at full V_DS to start the loop. So no simulation here shows the zero-current state. The
start-up circuit stays for silicon. The bias_startup bench compares the ramped block with a
second instance fed from a DC supply, so a reference that settled at leakage level would fail
both the settling measure and the project's bias_conducting row.

Range B residual feedthrough loop
---------------------------------

With the range B driver pole near 60 MHz, range B missed two locked rows. At the bcs corners
(C_dum 10% low) the residual feedthrough loop had 4.6 to 7.3 dB of gain margin
(stability_b, gm_feedthrough_db) and dragged pm_loop_b to 25 to 36 degrees. At the wcs corners
the same loop subtracted from the response and bw_b fell to 67 to 90 MHz at ss_hot. The residual
is 10% of the motional loop at 40 MHz for a 4 kohm resonator, and it grows with frequency.

Fix, in part: 600 fF of switched capacitance puts the range B driver pole near 28 MHz. bw_b is
now 123 MHz at ss_hot and pm_loop_b 73 degrees at ff_hot. The cost is that a 4 kohm resonator
oscillates in range B only at the ff corners, because the driver lags by about 57 degrees at
40 MHz and its gain there is near 1. A 300 fF step (pole near 40 MHz) missed bw_b (114 MHz) and
did not oscillate at tt either. Range B start-up is still open.

A scratch run (not a committed bench) broke the range B oscillator loop at the drive pin with a
Tian probe, the 4 kohm resonator in place. At tt the loop gain peaks at 1.73 at series
resonance, but it is only 0.45 where its phase is zero (39.2 MHz), because the driver and TIA
lag by about 75 degrees at 40 MHz. At ss_cold the figures are 1.14 and 0.09. A band-pass driver
centred on 40 MHz would remove most of that lag for the same gain at 120 MHz, which we estimate
at about twice the usable loop gain. That is still short of 1 at tt, so range B needs a change
of plan, not a retune.

Range B driver shaping and gain spread
--------------------------------------

The oscillator benches now break the loop at the drive pin with a Tian probe, the resonator in
place, and print the zero-phase loop gain and the phase of TIA and driver at 40 MHz. C_dum lies
on the driver side of the break and C0 on the resonator side, so the probe's loop gain alone
does not show their cancellation. The figures come from the motional loop with the feedthrough
loop closed, (L - L_ft)/(1 - L_ft), where L_ft is the probe's loop gain with the motional branch
open. This reproduces the earlier scratch probe (0.43 at 39.19 MHz at tt, against 0.45).

The behavioural study (doc/driver_study.py, output in doc/driver_study.txt) takes the measured
TIA responses and finds that a first-order high-pass at 23 MHz with a low-pass at 69 MHz lags
36 to 41 degrees at the ss corners with the present TIA, because the TIA itself lags 20 to 25
degrees there. Two high-pass poles at 25 MHz with one low-pass pole at 40 MHz keep the phase
within -28 to +21 degrees, the zero-phase gain within 1.62 to 2.27 (spread 1.41) and the
residual margin at 7.3 dB or more, provided the driver gain holds over corners.

It does not hold with a g_m R driver. The constant-gm bias gives the pre-amplifier input device
0.69 mS at ss_hot and 1.27 mS at ff_cold, and the output pair 3.1 and 5.2 mS, so the product
spreads by 3.1 times, and the first cut's range A loop gain at zero phase already runs from
1.68 (ss_cold) to 3.64 (ff_cold). Attempts so far, all from the oscillator probe on the
schematic:

- First cut. Range A 1.68 to 3.64, phase -7.9 to +13.1 degrees. Range B 0.07 (ss_hot) to
  1.82 (ff_cold), phase -84 to -50 degrees.
- Pre-amplifier without cascode, one tail a side with switched rppd degeneration, input
  coupling whose series MIM is bypassed by a PMOS switch in range A (so the range B high-pass
  corner rises without an NMOS switch at the 0.7 V gate level), switched low-pass MIM, and a
  switched extra rppd on the output load in range B. Range B phase -26.5 to +16.7 degrees, but
  zero-phase gain 0.92 (ss_hot) to 1.83 (ff_cold). Range A 1.38 (ss_hot) to 3.09 (ff_cold),
  and start-up at ss_hot took 405.5 cycles. Every driver device kept 72 mV or more of
  V_DS - V_DSsat at ff, 125 C, 1.08 V (the first cut had 1.6 mV on its cascode). This cut
  was not landed, because it misses the range A start-up row that the first cut meets.

On the present core the first cut gives a zero-phase gain of 1.58 (ss_hot) to 3.55 (ff_cold)
in range A and 0.09 (ss_hot) to 1.90 (ff_cold) in range B (probe), and its pre-amplifier input
device keeps only 18 mV of V_DS - V_DSsat at ss_hot and 5 mV at ff, 125 C, 1.08 V.

Both g_m R stages spread with process more than with temperature. At the first cut's currents
the pre-amplifier input device has 0.69 mS (ss_cold), 0.75 mS (ss_hot), 0.94 mS (tt), 1.18 mS
(ff_cold) and 1.21 mS (ff_hot), and the output pair 3.15, 3.13, 4.10, 5.29 and 5.03 mS. The
driver gain at 40 MHz (drive pin over outp - outn, from the probe's operating point) is 1.30 to
2.50 in range A.

We then tried the two levers in turn. Figures marked "probe" are the oscillator bench's loop
figures from a deck that runs only its operating point and probe sweeps (build/scratch, not
committed), which reproduces the bench to the third digit. The others are ``signoff sim`` on the
schematic.

#. Density matching. The bias cell's own xm1 gives g_m R_B of 1.33 (ss_cold), 1.42 (ss_hot),
   1.51 (tt), 1.61 (ff_cold) and 1.65 (ff_hot), a spread of 1.24. A device copied at xm1's
   density and length can do no better than xm1 itself. Stand-alone beta multipliers in scratch
   decks, at 0.5 to 15 uA/um and L of 0.13, 0.3 and 0.5 um, spread by 1.20 to 1.36, always with
   ff above ss, so a bias branch of our own at another density does not help either. At xm1's
   density g_m/I_D is 10 to 16 instead of 20 to 30, which at the same drops would cut the
   pre-amplifier gain from about 7.8 to 5 and the output pair's from 0.33 to about 0.19. We did
   not build this driver.
#. Degenerated pre-amplifier without cascode, one tail a side (150 uA at tt), rppd between the
   sources, PMOS sources carrying about 80% of each tail, rppd load to vdd, output pair and range
   B shaping as in the earlier attempt. The PMOS sources sat in triode (V_SD of 0.08 to 0.16 V)
   and the driver gain was 0.40 in range A. The PMOS mirror used 22 um fingers in the diode and
   10 um fingers in the sources and ran about 25% above its width ratio, so both now use the same
   10 um finger.
#. The same with matched fingers (load 6.4 kohm, degeneration 1.9 kohm). Probe: range A 0.97
   (ss_hot) to 1.66 (ff_cold), range B 0.88 to 1.37. The pre-amplifier gain now spreads by only
   1.15 over corners, and the output pair's g_m R (1.32) is most of what is left.
#. Output pair degenerated as well (one tail a side, about 470 ohm between the sources) with the
   pre-amplifier load doubled. The larger load drop put the output-pair tail at 21 mV of margin
   at ss_hot and the input device at 17 mV at ff_hot, and the driver gain fell to 0.56 to 0.82.
   The spread in range A was still 1.45. Dropped.
#. Attempt 3 with a 10.4 kohm load, eight PMOS fingers, 1.0 kohm of range A degeneration, a
   0.3 kohm range B branch and a 158 ohm range B output resistor (kept as
   build/scratch/attempts/candidate_c1.spice, not landed). Results below.

.. list-table:: Attempt 5, oscillator benches (range A 1 kohm, range B 4 kohm)
   :header-rows: 1

   * - corner
     - A zero-phase gain
     - A cycles
     - A drive mV
     - B zero-phase gain
     - B phase deg
     - B cycles
     - B drive mV
   * - tt
     - 2.28
     - 153.9
     - 43.7
     - 2.45
     - -2.1
     - 152.4
     - 72.7
   * - ss_cold
     - 1.74
     - 229.5
     - 25.7
     - 1.74
     - -23.6
     - 250.7
     - 42.0
   * - ss_hot
     - 1.57
     - 287.6
     - 38.4
     - 1.44
     - -25.3
     - 393.4
     - 58.0
   * - ff_cold
     - 2.92
     - 118.4
     - 49.4
     - 2.60
     - +24.6
     - 139.1
     - 85.2
   * - ff_hot
     - 2.49
     - 131.8
     - 62.7
     - 2.21
     - +19.2
     - 172.4
     - 103.1

Range B now oscillates at every corner, with a frequency error of -415 ppm at tt. Range A starts
as fast as the first cut (287.6 cycles at ss_hot against 289.2), and every driver device keeps
at least 72 mV of V_DS - V_DSsat at the five corners and 107 mV at ff, 125 C, 1.08 V (headroom
bench). The loop budgets are still missed: the zero-phase gain spreads by 1.81 in range B and
1.87 in range A, and it is 1.44 at ss_hot in range B.

The spread costs the residual loop at the ff corners, where the loop gain is highest and C_dum
is under-cancelled. stability_b gives gm_feedthrough_db of 0.35 dB at ff_cold and 3.5 dB at
ff_hot, with pm_loop_deg 14 and pm_cm_deg 14 at ff_cold. The first cut keeps 10.1 and 11.3 dB
there. Range A keeps 12.0 to 32.7 dB and at least 80 degrees. The swing margin of the TIA over
a settled cycle is also worse, because the drive amplitude grew (-180 mV in range A and -280 mV
in range B at ff_hot, -45 mV in range A at ss_hot against -24 mV for the first cut). Attempt 5
therefore did not land, and the first cut stays in cells/driver.spice.

What is left is the output pair. Its g_m R sets the limited drive amplitude, so degenerating it
for a ratio gain either raises the amplitude or needs about 15 of linear, ratio-set gain ahead
of it with about 150 mV of swing a side. The next step is a second degenerated stage ahead of a
degenerated output pair, or an output pair whose tail follows a constant-g_m branch at its own
density, and in either case a range B low-pass strong enough to bring the gain above 80 MHz
at ff_cold below 0.5 (t_feedthrough_80m is 1.10 for attempt 5 and 0.40 for the first cut).

The core and the CMFB changed after attempt 5, so it was measured again before the next
attempts. From here the loop figures are the oscillator bench's probe on the drawn core, run in a
scratch deck (build/scratch, not committed) that gives the bench's own figures (1.29171 at ss_hot
for attempt 5, as ``signoff sim`` does). The residual margins are ``signoff sim`` of stability_b,
which runs on the core's schematic. Each entry gives gain and phase at ss_hot and ff_cold, the
two ends of the spread.

6. Attempt 5 on the present core. Range B zero-phase gain 1.29 (ss_hot, -29.8 degrees) to 2.64
   (ff_cold, +21.3 degrees). stability_b keeps 0.58 dB of residual margin at ff_cold and 4.3 dB
   at ff_hot, pm_loop_deg is 17.6 degrees at ff_cold, and pm_cm_deg is now 60.1 degrees there.
   oscillator_b starts in 137.6 cycles at ff_cold (84.7 mV of drive), and at ss_hot its kick
   run is still growing after 500 cycles. Range A gives 1.52 (ss_hot) to 2.99 (ff_cold).
7. A second range B pole, with attempt 5 otherwise unchanged. Every version lowers
   t_feedthrough_80m but buys little margin, because the added lag moves the residual loop's
   crossing down to where its gain is still high, and ss_hot loses the most phase.

   .. list-table::
      :header-rows: 1

      * - second pole
        - ss_hot gain, phase
        - ff_cold gain, phase
        - margin ff_cold, ff_hot
        - t_feedthrough_80m
      * - 600 fF MIM at the pre-amplifier (20 um in place of 8 um)
        - 0.68, -47
        - 2.40, +4
        - 4.2, 7.7 dB
        - 0.67
      * - switched 2.4 pF MIM on the drive node
        - 1.02, -39
        - 2.69, +13
        - 2.5, 5.8 dB
        - 0.78
      * - switched 5.4 pF MIM on the drive node
        - 0.73, -49
        - 2.62, +3
        - 4.8, 7.6 dB
        - 0.61
      * - switched MOS capacitor (20 um by 2 um, four fingers) at the pre-amplifier
        - 0.85, -42
        - 2.41, +5
        - 4.1, 7.5 dB
        - 0.67

8. A higher range B high-pass corner to win back the phase. R_in of 40 um gave 1.32 at ss_hot
   (-21 degrees) and 2.16 at ff_cold (+28 degrees) with 1.0 dB of margin. R_in of 30 um with a
   12 um series MIM gave 1.55 (-26 degrees) and 2.72 (+31 degrees), and the residual loop at
   ff_cold was unstable (-0.9 dB).
9. A check of what any shaping can give. The loops of attempt 6 were scaled by ideal filters,
   each corner moved as rppd times MIM. With the residual loop T of stability_b, a driver
   changed by F turns the motional loop L into F L (1 + T)/(1 + F T). Applied to the first cut's
   own driver response, this gives 1.74 at ff_cold with 9.7 dB of margin, against 1.73 and
   9.74 dB from the benches. Over one to three high-pass and one to three low-pass poles between
   5 and 120 MHz, with the gain set so that the worst corner keeps 6.5 dB of residual margin,
   the lowest zero-phase gain over the five corners is at most 1.04 with attempt 5's driver
   gain spread, 1.19 with a driver gain that holds over corners, and 1.32 with one that falls by
   1.36 from ss_hot to ff_cold. The residual at ff_cold limits the gain there, and the RC corners,
   which move by 1.5 between ff and ss, cost 40 to 50 degrees at ss_hot on top of the TIA's own
   lag. On this core, then, no driver shaping gives range B both the 6 dB margin row and a
   loop gain near 1.45 at ss_hot, which start-up within 400 cycles needs.
10. Range B gain only, by a smaller series MIM (6.5, 7 and 7.5 um). The ff_cold margin was 7.7,
    6.8 and 5.9 dB for a zero-phase gain there of 1.28, 1.46 and 1.63, and ss_hot reached only
    0.65, 0.71 and 0.76.
11. A MOS gate capacitor in range B (40 um by 1 um a side, channel switched to vss), R_in of
    20 um and a 13.5 um series MIM (kept as build/scratch/attempts/c2.spice, not landed). At
    ff_cold it gives 1.74 with 6.6 dB of margin, where attempt 10 gives 1.46 with 6.8 dB. The
    shorter R_in also moves the range A high-pass corner from about 2.6 to 8 MHz, which costs
    range A about 4% of loop gain at ss_hot.

.. list-table:: Attempt 11 (gain and phase from the probe, margins and pm from stability_a and stability_b)
   :header-rows: 1

   * - corner
     - A gain, phase
     - B gain, phase
     - B margin
     - B t_feedthrough_80m
     - B pm_loop, pm_cm
     - A margin
   * - tt
     - 2.18, +8.7
     - 1.38, -15.5
     - 28.1 dB
     - 0.05
     - 105, 77
     - 34.1 dB
   * - ss_cold
     - 1.66, +0.4
     - 0.97, -31.4
     - 35.7 dB
     - 0.20
     - 97, 84
     - 31.6 dB
   * - ss_hot
     - 1.45, 0.0
     - 0.76, -34.6
     - 38.3 dB
     - 0.15
     - 114, 94
     - 31.7 dB
   * - ff_cold
     - 2.79, +18.4
     - 1.74, +5.8
     - 6.6 dB
     - 0.48
     - 97, 60
     - 12.8 dB
   * - ff_hot
     - 2.36, +17.4
     - 1.39, +0.4
     - 10.0 dB
     - 0.32
     - 106, 79
     - 14.5 dB

Every stability row is met in both ranges, with range A's pm_loop_deg at 81.9 degrees or more
and pm_cm_deg at 72.6 degrees or more. The oscillator runs that were made on attempt 11 are:

=====================  ==========  ========  ==========
run                    cycles      drive     frequency
=====================  ==========  ========  ==========
oscillator, tt         160.7       43.0 mV   +866 ppm
oscillator, ss_hot     341.1       36.6 mV   -180 ppm
oscillator_b, tt       about 452   58.8 mV
oscillator_b, ff_cold  247.3       78.9 mV   -117 ppm
=====================  ==========  ========  ==========

At tt in range B the kick run was still growing after 500 cycles, so the bench gave no figure.
The settle run there reaches 90% of its final amplitude near 452 cycles. At ss_cold and ss_hot
the range B loop gain is below 1, so the 4 kohm resonator does not oscillate. The driver's own
devices keep at least 73 mV of V_DS - V_DSsat in both ranges at every corner and at ff, 125 C,
1.08 V. ac_b keeps 136 MHz at ss_hot, and power is 4.88 mW at tt. The range A oscillator at
ss_cold, ff_cold and ff_hot, its mismatch samples, oscillator_b at ff_hot and both swing benches
were not run on attempt 11.

Attempt 11 raises the range B loop gain over the first cut at tt (1.38 against 0.41) and at the
ss corners, and matches it at the ff corners, but it misses range B start-up at tt and does not
oscillate at ss. It therefore did not land either. Attempt 9 points at the core rather than the
driver: the residual comes from C_dum's MIM corner against the fixed 1 pF electrode, and a
range B resonator of 4 kohm makes it four times the range A share.

Range B with the cancellation offset
------------------------------------

C_dum now has an offset of a ninth of its own value beside it (xcoffset, 0.112 pF), so the
cancellation is exact at bcs and over-cancels by 11% at tt and 22% at wcs. With the first-cut
driver the residual loop kept 21.2 to 36.9 dB of gain margin in range A and 26.6 to 36.7 dB in
range B at the five corners (stability_a and stability_b, core schematic), where the fast corners
had 10.1 and 11.3 dB before. No locked corner under-cancels any more, so the residual no longer
bounds the driver gain at ff_cold.

The offset alone broke range A, though. With the first-cut driver the extracted oscillator at
ss_hot reached a zero-phase loop gain of only 1.41, and its kick run was still growing after 400
cycles, so the locked startup row failed there. The over-cancelled residual costs loop gain
wherever the loop lags, and the first cut had no gain to spare at ss_hot. The driver therefore had
to change with the offset.

The study (doc/driver_study.py, output beside it) puts the ratio-set band-pass of the plan on the
measured TIA responses with the offset. It gives range B 1.18 at ss_hot and 1.38 at ss_cold,
because the TIA lags 19 to 27 degrees there and the over-cancelled residual costs gain while the
loop lags. The swing budget at a supply-set 15 mV (16.5 mV at 1.32 V) leaves 16.6 mV in range A
at ss_hot and -11.2 mV at ff_hot, so the swing rows also needed more room at ff_hot.

Each attempt below is a new cells/driver.spice run on the schematic (``signoff sim --schematic``,
oscillator and oscillator_b probe figures), with the driver alone in a scratch corner bench for its
gain and phase (build/scratch, not committed). All of them share:

- an output pair whose tail is a fraction of VDD over an rppd resistor: a PMOS-input OTA holds the
  degeneration of a master NMOS at 0.1 VDD from an rppd divider, and the tail shares its gate
  at matched density, so the limited drive follows the supply;
- degenerated NMOS stages with PMOS loads whose gates sit at the centre tap of an rppd resistor
  between the outputs, so the load carries no DC drop, with AC coupling into each stage and into
  the output pair;
- stage gate levels from a diode of the input device's density above an rppd at 0.25 to 0.3 VDD.

#. Attempt 1. Two stages, and in range B a switched MIM across the degeneration of each stage
   (3.6 pF). The drive is 12.4 mV at tt and 11.3 to 15.4 mV over the corners that settle. Range B
   oscillates at tt (3.09, 124 cycles) and at the ff corners, but lags 56 degrees at ss_cold
   (1.38, 380 cycles) and does not settle at ss_hot. The whole circuit lost its operating point at
   ss_cold, because the switched MIM's inner nodes floated in range A. Fix: 1 Mohm of rhigh from
   each inner node to vss.
#. Attempt 2. 8 pF across the degeneration and a switched high-pass at the second stage's gate.
   Range A: 2.81 (ss_cold) to 5.43 (ff_cold), but 1.47 at ss_hot, where the kick run was still
   growing at 400 cycles. Range B: 1.74 at ss_cold (-45 degrees) and 1.22 at ss_hot.
#. Attempt 3. Loads of 24 kohm, a second switched high-pass and 100 fF range B low-pass caps.
   Range A starts at ss_hot (1.75, 232 cycles), but range B reaches only 0.94 at ss_hot, and at
   ss_cold stability_b gives pm_loop_deg of 26.3 degrees and gm_feedthrough_db of 5.0 dB (review
   case T3), so the locked pm_loop_b fails.

The driver gain of attempt 3 at 40 MHz ran from 2.17 (ss_hot) to 7.02 (ff_cold) in range A, a
spread of 3.2 with 2.5 of it between ss_cold and ss_hot alone. The stage inputs (L = 0.3 um) ran in
moderate inversion, where g_m/I_D falls when hot, and they lost output resistance when hot. The
output pair's own gain, (g_m/I) (I R)/4 with I R set by the amplitude, falls about as 1/T. So
ss_hot, which needs the most gain for start-up, got the least, and ss_cold, where the over-cancelled
residual needs the least gain above 80 MHz, got the most.

4. Attempt 4, the driver in cells/driver.spice. Three stages whose input devices have the bias
   cell's own density (2.5 um fingers at 10 uA/um, L = 0.13 um) on tails mirrored from ibias_drv,
   so their g_m follows 1/R_B and does not fall when hot. Their degeneration is rhigh, whose
   -2300 ppm/K makes up for the output resistance the 0.13 um devices lose when hot. The stage gain
   at 40 MHz then moves by under 3% between ss_cold and ss_hot, against 23% in attempt 3, and the
   whole driver's cold-to-hot ratio is 1.21 in range A and 1.20 in range B (attempt 3: 2.50 and
   2.36). Range B switches in a high-pass at every stage gate and 1.5 kohm of rhigh across every
   degeneration. The figures on the extracted core are in the table below.

.. list-table:: Attempt 4, extracted core (check run with ``signoff sim --samples 0``)
   :header-rows: 1

   * - corner
     - A gain, phase
     - A cycles
     - A drive mV
     - B gain, phase
     - B cycles
     - B drive mV
     - pm_loop_b, gm_feedthrough_b
   * - tt
     - 4.03, -9.5
     - 97.5
     - 14.76
     - 2.79, +3.3
     - 136.5
     - 14.81
     - 62.6, 13.4 dB
   * - ss_cold
     - 2.45, -23.6
     - 141.7
     - 12.86
     - 1.75, -25.0
     - 242.5
     - 12.80
     - 48.0, 9.9 dB
   * - ss_hot
     - 2.30, -15.5
     - 150.3
     - 12.79
     - 1.46, -17.9
     - 371.6
     - 11.64
     - 109.8, 12.9 dB
   * - ff_cold
     - 7.57, +3.7
     - 77.7
     - 16.47
     - 3.21, +37.5
     - 120.8
     - 16.58
     - 94.1, 25.4 dB
   * - ff_hot
     - 6.02, +14.6
     - 81.6
     - 16.38
     - 2.20, +42.9
     - 177.0
     - 15.71
     - 107.4, 28.7 dB

Range B now sustains its 4 kohm resonator at every corner, and range A starts within 151 cycles.
Every driver device keeps 43.9 mV or more of V_DS - V_DSsat at the five corners and 51.3 mV at ff,
125 C, 1.08 V (headroom bench). Supply power is 5.09 mW at tt.

The rhigh degeneration (2 kohm, l = 0.735 um) and the range B shunts (1.5 kohm, l = 0.55 um) are
shorter than the kit PCell's default length of 0.96 um. They will be drawn wider and longer at the
same number of squares when the driver is drawn, and simulated again then.

Two range B rows stay open. The zero-phase loop gain at ss_hot is 1.46 against 1.6, and the drive
there is 11.64 mV, 21% below tt, because the output pair limits softly at that loop gain. The range
B gain was raised in steps with the shaping otherwise fixed (schematic, oscillator_b at ss_hot and
stability_b at ss_cold):

==========================  =================  ======================
range B degeneration shunt  ss_hot loop gain    ss_cold pm_loop_b
==========================  =================  ======================
2.5 kohm                    1.33               59.9 degrees
1.5 kohm (built)            1.55               48.0 degrees
1.25 kohm                   1.63               43.6 degrees
1.0 kohm                    1.72               38.2 degrees
==========================  =================  ======================

The capacitive loop at ss_cold carries the over-cancelled residual through the driver, and its
phase margin falls by about 5 degrees for each 0.1 of loop gain gained at ss_hot. The driver's gain
above 200 MHz is already the same at ss_cold and ss_hot, so the difference is the core, which is
faster when cold. A loop gain of 1.6 at ss_hot and 45 degrees at ss_cold cannot both be had with
this core and offset. The levers left are outside the driver: more T0 in range B (review case W4),
which also lowers the TIA's lag at the slow corners, or a dummy electrode that does not move with
the MIM corner.

The fast corners now lead by 37 to 43 degrees in range B, which pulls the oscillation 3,900 to
4,500 ppm above series resonance at Q 100 (oscillator_b, extracted). Only tt has a frequency row
(1,725 ppm).

Follower stack over a cycle
---------------------------

With the new driver the drive is 16.4 mV at ff_hot, and the swing benches showed the follower
leaving saturation over a settled cycle there (swing_a -17.0 mV, swing_b -20.9 mV, both at the
follower), while at ss_hot the sink cascode set the margin (18.4 mV) with the follower at 146 mV.
X had to come down at ff_hot without coming down at ss_hot. The follower gate divider's upper
resistor is now rppd instead of rhigh, so the ratio falls with bcs rhigh and with temperature: 0.82
at tt, 0.80 at ss_hot, 0.74 at ff_hot. The swing margins are now 5.5 mV (A) and 19.4 mV (B) at
ff_hot and 24.5 mV (A) at ss_hot, and the DC headroom is unchanged at 43.9 mV (ss_hot). The plan's
follower replica referred to vocm was not built, because it needs a new port on the drawn core and
an amplifier whose inputs sit near 0.5 V, where neither an NMOS nor a PMOS pair has room at
1.08 V. The divider follows the resistor corner rather than the transistor corner, so the crossings
with mixed corners are what test it (see the design review).

Bench pitfalls
--------------

- ``meas`` does not work on a noise analysis. noise_a runs a one-point noise analysis at 40 MHz
  instead.
- ``pi`` is not defined in ``.param`` expressions. The oscillator bench defines its own constant.
- ``vp()`` returns radians. A scratch run read it as degrees and hid a 12 degree phase shift.

Range B bandwidth and the MIM unit
----------------------------------

bw_b was 121.5 MHz at ss_hot with C1 = 1 pF, against the 145 MHz that the schematic must keep
before extraction. The closed-loop pole goes as 1/(C1 + C_A), and C_A holds the fixed 1 pF
electrode, so C1 went to 0.667 pF with C2 and C2B scaled to keep G.

The array now uses a single MIM unit of 14.855 um square (0.3334 pF with its perimeter), which
also makes C_dum exactly three units. Each capacitor of the array is a parallel group of unit
instances, so the kit's LVS, which merges parallel MIMs of equal w and l, compares it unit for
unit with the drawn array.

=========  ==================  ========
capacitor  units per side      value
=========  ==================  ========
C1         2                   0.667 pF
C2         12                  4.000 pF
C2B        46                  15.33 pF
C_dum      3 (inn side only)   1.000 pF
=========  ==================  ========

The runs below are ``signoff sim`` of ac_b at ss_hot on the schematic.

- C2B of 42 units gave 171.7 MHz, but the range step was only 11.3 dB (z_b 77.30 dBohm at tt).
- 47 units gave a 12.05 dB step and 157 MHz, with the first-cut core bias.
- With the supply-tracking core bias below, the core runs at less current at ss_hot, and bw_b
  fell to 144.2 MHz. 46 units (step 11.9 dB, z_b 77.83 dBohm at tt) gave 146.7 MHz, and
  138.7 to 153.5 MHz over the 12 mismatch samples.
- On the extracted core the step came out at 11.6 dB (z_b 77.66 dBohm at tt), because the
  bottom plates of the switched C2B units add to X in range A. One spare unit a side became C2B
  (47 units): z_b is 77.80 dBohm at tt extracted (77.97 on the schematic), and bw_b at ss_hot is
  141.5 MHz extracted and 147.3 MHz on the schematic (``signoff sim`` of ac_b).

The cancellation offset (8.575 um square, 111.7 fF at typical) takes the centre-row slot beside
C_dum that held a shorted dummy on drive. It is centred in that unit's footprint, so the gaps
around it keep the array pitch, and its bridges reach in to its smaller plates. The drive ring
unit next to it lost its shorted neighbour and now has its own TopVia1 in the gap, because drive
would otherwise split into its top and bottom plates. The mirror slot on the p side stays a full
unit on vss. The extraction puts the four MIMs and 4.7 fF of wiring between drive and inn.

Core drops that did not follow the supply
-----------------------------------------

With the constant-gm replica current, the core drop R_L I_D was 0.95 V at ff_hot and stayed
there at 1.08 V, so the input device reached -25 mV of V_DS - V_DSsat at ff, 125 C, 1.08 V
(headroom bench). The vicm replica is now fed from vdd through an rppd R_V, so the core current
goes as (vdd - vicm)/R_V and its drop as R_L/R_V, which no resistor corner moves.

- A 5 um diode replica fed this way gave a core-to-replica ratio of 11 (ss_cold) to 15 (ff_hot),
  because the core device sits at a V_DS of 0.2 to 0.3 V and the diode at vicm. About a third of
  the replica current also came from the rhigh dividers that end on vicm, whose sheet resistance
  spreads by 25% and falls 23% when hot.
- A cascoded replica held the ratio within 4% at every corner. It needs vicm of at least two
  V_DSsat plus 80 mV, and vicm is only 0.39 V at ff_hot, so its cascode reached -12 mV. It was
  taken out again.
- The diode replica stays, with every divider ending on vicm made four times longer. The input
  pair went from 80 um to 160 um, which lowers V_DSsat and raises g_m/I_D, and so A0. The
  core cascode gate moved to halfway from vicm to vdd.
- In the ff_hot mismatch samples, a 5 um replica moved both core drops by about 45 mV and put
  the core cascodes at -18 mV. The replica is now 20 um (92 uA at tt), and the worst core or
  follower device over the 12 samples at ss_hot and ff_hot is 25 mV.

The A0 spread that follows shows in the corner spread of z_a, 65.2 to 66.4 dBohm, and 64.45 dBohm
at ff, 125 C, 1.08 V.

Follower stack at 1.08 V and 125 C
----------------------------------

The X-node stack (follower, sink cascode, sink and degeneration) had to keep 40 mV of
V_DS - V_DSsat at ss_hot and at ff, 125 C, 1.08 V. At 1.08 V and 125 C it has about 0.73 V below
outp for three V_DSsat of 0.16 to 0.18 V and the degeneration. X is 60 mV lower at ss_hot than at
ff_hot, because the follower gate takes only a fifth of the threshold shift through vicm, and the
first CMFB left outp 25 to 36 mV low at ff_hot. The ss_hot room is therefore set by X against the
two sink devices, and the ff_hot room by outp against the follower. No divider ratio moves one
corner without the other, so the lever was room, not placement.

The stack now meets the rule with three changes:

- The degeneration is the shortest rppd (w = 4 um, l = 0.5 um), 50 ohm with its contacts, which
  frees about 20 mV for the sink. noise_a rises from 4.10 to 4.33 pA/rtHz at ff_hot.
- The sink master's degeneration is 15 of the sink's own resistors in series. The old 4x length
  and 1/4 width came to 13.3 times a sink (11.8 times at l = 0.5 um), because the contact
  resistance does not scale, so the sinks ran below 15 times the master current.
- The CMFB load has a cross-coupled PMOS pair (a = 0.75) whose gates see the other side through
  100 kohm and 1 pF. The boost acts below about 1.5 MHz, so the DC loop gain rises from 2 to 7 dB
  to 16 to 21 dB while the crossover stays where a 4 pF MIM on vctl puts it. outp now sits within
  11 mV of 0.7 vdd at ff_hot and 12 mV at ss_cold.

The follower gate divider and the cascode gate divider were then trimmed by length to split the
room evenly (xrtp and xrtn 116 um, xrcb 110 um).

The attempts below are headroom figures on the schematic, the smallest TIA or CMFB margin. Attempts
4 to 9 ran the headroom deck's operating point directly in ngspice at the corner's models, which
gave the same figures as ``signoff sim`` on the starting circuit. The driver's own devices are not
part of this table.

.. list-table::
   :header-rows: 1

   * - attempt
     - ss_hot
     - ff_hot, 1.08 V
   * - 1, first cut: 240 um sinks, 100 ohm, cascode gate a quarter up from vicm
     - cascode 2.7 mV, sink 20 mV
     - sink 24 mV, follower 31 mV
   * - 2, sinks at twice the W/L for the same gate area, cascode 480 um, 85 ohm
     - cascode -4 mV, sink 64 mV
     - cascode 29 mV, follower 38 mV
   * - 3, cascode gate a fifth up from vicm, 70 ohm
     - sink 32 mV, cascode 36 mV
     - sink 29 mV, follower 43 mV
   * - 4, degeneration l = 0.6 um, master scaled as before
     - cascode 36.5 mV, sink 51.0 mV
     - follower 43.2 mV, sink 49.7 mV
   * - 5, l = 0.5 um, cascode gate bottom 112 um
     - cascode 42.2 mV, sink 50.9 mV
     - follower 43.8 mV, sink 49.2 mV
   * - 6, master of 15 series sink resistors, cascode gate bottom 108 um
     - cascode 43.8 mV, sink 44.6 mV
     - follower 34.2 mV (32.2 mV at ff_hot), outp 36 mV low
   * - 7, CMFB pair 32 um by 0.35 um for more g_m/I_D
     - cascode 43.3 mV, sink 43.2 mV
     - xmb 37.4 mV, follower 39.4 mV, outp 30 mV low
   * - 8, direct cross-coupled load, a = 0.5
     - cascode 43.6 mV, sink 44.0 mV
     - follower 48.3 mV, but pm_cm_b -14 degrees at ff_cold (28 with 4 pF on vctl)
   * - 9, low-pass cross-coupled load, a = 0.75, 4 pF on vctl
     - cascode 43.5 mV, sink 43.8 mV
     - follower 54.6 mV, sink 51.0 mV
   * - 10, follower gate top 116 um, cascode gate bottom 110 um
     - cascode 44.7 mV, sink 45.4 mV
     - follower 51.4 mV, sink 52.9 mV

Attempt 10 is the circuit in the cells. Its ``signoff sim`` figures at every corner are:

==================  ===================  =========
corner              limiting device      margin
==================  ===================  =========
tt                  sink                 84.0 mV
ss_cold             sink cascode         68.8 mV
ss_hot              sink cascode         44.7 mV
ff_cold             sink                 119.1 mV
ff_hot              follower             49.3 mV
ff_hot, 1.08 V      follower             51.4 mV
==================  ===================  =========

Over the 12 mismatch samples the worst TIA or CMFB device is the sink cascode at 39.2 mV at
ss_hot, the core cascode at 17.9 mV at ff_hot and the follower at 44.9 mV at ff, 125 C, 1.08 V.
The CMFB loop keeps at least 61.6 degrees (pm_cm_b at ff_cold, 61.7 with the series master
before the boost) and the capacitive loop at least 79.3 degrees. z_a at tt stays at 65.86 dBohm and z_b at 77.83 dBohm.

Benches on the extracted core
-----------------------------

- The ac benches read the follower gate and X as ``v(xdut.xcore.xfol.gp)``. On the flat extracted
  core these nets are ``xfol_gp`` and ``xfol_xp`` inside ``xcore``, and signoff does not rewrite a
  name two levels down, so the write failed. The ac benches then used the flat names, which in
  turn stopped every ac run of the schematic view (``signoff sim --schematic``) with "no writable
  vector found". The ac benches now write every node of the loop-open run, and the ac post takes
  whichever of the two names the run holds. On the extracted core that raw file is about 11 MB a
  run.
- The extracted core renumbers its devices (one line a finger), so ``@n...[vds]`` probes cannot
  reach them. headroom, swing_a and swing_b run on the core's schematic through
  benches/core_schematic.py, which includes the schematic ahead of the netlist and prints a node
  that only the schematic has.
- A stability-bench wire load written as ``cwxp xfol.xp 0 60f`` made a new top-level node instead of
  reaching X, because ngspice takes no hierarchical node names in element lines. The estimate was
  dropped, since X carries at least 4 pF of C2.
- The extracted oscillator run took about 20 minutes at 0.25 ns a step (about 450 MOS fingers
  against 80 devices on the schematic), which did not fit CI. The settle run now takes 0.5 ns a
  step and the kick run 1 ns (start-up moved by under 2% at tt and ss_hot). At 0.5 ns the
  trapezoidal rule showed the oscillation about 1300 ppm low (+673 ppm at 0.25 ns against -369 ppm
  at 0.5 ns on the schematic at tt), so the frequency is corrected from the window's own steps
  (+949 ppm at tt, schematic).
- The planted layout fault stopped applying after the array map gained a C2B unit a side, and the
  whole fault check failed. The patch now follows the new map line.

Model records on the Q 10,000 resonator
---------------------------------------

``make model-records`` runs the Verilog-A model in both ranges on a 40 MHz resonator with a Q of
10,000. The figures below come from a parameter file written by hand near typical (z_a 2000,
z_b 7900, gd_a 1.5, gd_b 0.6, fh_b 28 MHz, vlim 40 mV, in_a 4.2 pA/rtHz), because the model bench
that fits the parameters to the transistors is not wired to the target yet.

=================================  ===========  ===================
figure                             range A      range B, variant
=================================  ===========  ===================
zero-phase loop gain T             2.428        1.170
final drive (fundamental)          41.7 mV      27.4 mV
start-up, 1% kick to 90%           13,947       101,158 cycles
frequency, corrected               -17.6 ppm    -34.1 ppm
L(1 kHz), estimate from .noise     -129.4       -117.5 dBc/Hz
L(10 kHz)                          -138.1       -126.1 dBc/Hz
L(100 kHz)                         -137.9       -125.3 dBc/Hz
L(1 MHz)                           -137.9       -125.2 dBc/Hz
run time of the range              30 s         136 s
=================================  ===========  ===================

With the hand-written file range B does not oscillate. Its zero-phase loop gain is 0.134,
because the 28 MHz driver pole and the TIA lag 78 degrees at 40 MHz, which is the lag of the
transistor-level driver described above. We ran the long range B records on a variant with
fh_b at 200 MHz and gd_b at 0.75, which is the right column.

- The first settle rule compared amplitudes 500 cycles apart, each an rms over a sample count of
  about 40 cycles. That count is not a whole number of periods, so the rms rippled by up to
  1/(4 pi N), 0.2% at 40 cycles, which is more than the amplitude moves in 500 cycles near the
  end. The range B variant stopped about 1.2% above its final amplitude and the extrapolation
  then failed. The rms is now taken over the sample count nearest a whole number of periods
  (150 to 250), the rule compares amplitudes 2,000 cycles apart, and the final amplitude is the
  Aitken extrapolation of three fundamental amplitudes at the end of the run (it moved the last
  one by -0.017% in range A and -0.17% on the variant).
- At 1 ns a step ngspice cut the step in places (to 0.47 ns in 10% of the range A settle run), so
  the sample count no longer spanned whole periods, and the kick run stopped at 93% of its final
  amplitude instead of 97%. The runs now take 0.5 ns, where more than 99% of the steps are exactly
  0.5 ns, and the script stops with an error when fewer are. Against 0.25 ns, 0.5 ns moved range A
  start-up by 0.01%, its final current by 0.13% and its corrected frequency by 0.09 ppm.
- The first Leeson check took its loaded Q from the phase slope of the motional loop at zero
  phase. Away from series resonance that slope falls by the square of the cosine of the loop's
  phase (6,684 against 9,479 on the variant, 33 degrees), so Leeson came out 3 dB above the
  estimate. Leeson now takes Q_L = Q R_m / (R_m + rin + rdrv).

The estimate and Leeson then agree within 0.2 dB at 100 Hz in range A and within 1.1 dB on the
variant. The rest on the variant is the motional reactance at -34 ppm, which raises the share of
the TIA input noise by (R_m + rdrv + jX) over (R_m + rdrv), and Leeson at series resonance leaves
that out. Near the corner f0 / (2 Q_L) (2.4 kHz in range A) .noise adds the direct and the
resonant paths of the input noise coherently and Leeson adds them in power, so they differ by up
to 1.6 dB in range A and 3.2 dB on the variant there. Above the corner the estimate lies 0.8 and
1.2 dB below Leeson's floor, because off resonance R_m's noise no longer reaches the drive pin.

Start-up grows at 5.1e-4 a cycle in range A against pi (T - 1) / Q = 4.5e-4 from the zero-phase
loop gain, and at 5.43e-5 against 5.33e-5 on the variant. The motional loop gain is one of
several loop gains that all reach 1 at the oscillation threshold, so the formula holds near
T = 1 and is only a guide at T = 2.4.

- With the degenerated driver's card the runs stopped with only 62% (range A) and 52% (range B)
  of the steps at 0.5 ns, because the hard-limited drive edges made ngspice cut the step. The
  decks now set trtol=1000, so the step is held by its maximum alone: 99.99% of the steps were
  0.5 ns in a 20 us test of the range A settle deck, against 93.6% with trtol=40 and 99.2% with
  100. The records at tt then ran through in both ranges.

Pitfalls of the long runs:

- A ``stop when`` breakpoint stays set after ``resume``, so ngspice halts on every later step
  unless the control loop runs ``delete all`` before it sets the next one.
- ``meas`` gives zero on a paused transient. The chunk amplitudes index the vectors instead.
- ``.noise`` needs an AC value on its input source. Without one ngspice writes no plot and the
  control block carries on.

Model bench
-----------

The model bench fits ``model/esscat.va`` to the transistors at each corner (extracted core) and
compares the fitted model's bandwidth with theirs. Figures are from ``signoff sim`` runs of the
model bench.

- The first swing runs drove sense with a 40 MHz sine that stepped up at its zero crossings. Range
  A at tt then showed its fundamental 3, 6 and 12% above the small-signal prediction at 12.5, 25
  and 50 uA before it clipped, and the fundamental drifted within each step. A sine started at a
  zero crossing leaves a net charge of a/w on sense at every step, which moves X through C1 and
  is removed only through the 1.2 Mohm input bias. Fix: the stimulus is a cosine that steps on
  its peaks, which leaves no charge. Range A at tt now stays within 0.6% of linear up to 50 uA.
- The cosine was first gated with ``u(time)``, which ngspice takes as 0.5 at time zero, so the
  operating point carried 6.25 uA into sense, sense sat at 5.75 V and z_a came out at 42 dBohm.
  Nothing failed. The gate is now ``time > 0 ? ... : 0``.
- The measuring window of each step ended on the step itself, whose sample already carries the
  next amplitude, and the last cycle read 0.4% off. The window now ends half a cycle earlier.
- The model's TIA gain at 40 MHz is 2 to 6% above the transistors' in range A, because the fit
  from 1 MHz follows the rise in Z below 3 MHz (see below). Against the model's own linear
  prediction that read as compression from the smallest step. vsw and vlim are now fitted to the
  compression against each block's own small-signal gain at 40 MHz.

The first fits left three differences that needed changes to the model's equations:

- Z of the transistors rises below about 3 MHz with a lagging phase (range A at tt: 2650 ohm and
  -38 degrees at 1 MHz, 2087 ohm at 3 MHz, 2010 ohm at 10 MHz), close to Z0 (1 + fa/(j f)) with fa
  near 0.8 MHz. This is what is left of the X-node conductance after the cascoded sinks. The
  second-order form could not follow it, so from 1 MHz the bandwidth error reached -5.2% at
  ff_hot and the model's phase shift from 10 to 40 MHz was 4 to 7 degrees against 0.6 to 2.9 for
  the transistors. Fix: each range has a lag pair (s + 2 pi lag_zero)/(s + 2 pi lag_pole) after its
  real pole, fitted with the rest. The fitted zero lies at 0.87 MHz (tt) to 1.3 MHz (ff_hot) in
  range A. The range A error is now 0.2% at tt and ss_hot and 0.1% at ff_hot, and the model's phase
  shift 1.56 degrees at tt against 1.49 for the transistors.
- The input resistance at 40 MHz is 81 ohm in range A and 218 ohm in range B at tt, and the model
  had one rin, range A's. Fix: rin_a and rin_b, blended by the range select. With range B's own
  input pole the range B bandwidth error moved from -1.1% to -3.1% at tt and -3.8% at ss_hot, the
  largest of the model bench.
- The TIA clips harder than a tanh. Range A at tt compresses by 0.6%, 2.9% and 26% at 50, 100 and
  200 uA, where the fitted tanh (337 mV) gave 2.2%, 8% and 24%. Fix: each range limits with
  ``x / (1 + |x/vsw|^(2 knee))^(1/(2 knee))``, which is linear below vsw and clips at vsw, and
  the bench fits vsw and knee of each range to the stepped 40 MHz sweep. The driver kept its tanh,
  which followed the first-cut driver within 3% rms at every corner.

Within the input currents that the circuit meets in use (about 50 uA in range A with the 1 kohm
resonator, 12.5 uA in range B with 4 kohm), the TIA compresses by at most 3.4% (range A at
ff_hot) and by 0.6% at tt. The swing runs therefore go to 200 uA in range A and 100 uA in range
B, where every corner compresses by more than 1 dB, so vsw and the knee are fitted rather than
floored. A sweep that stays within 1 dB would floor vsw at its largest output with a knee of 4.

The knee fit below is from ``signoff sim signoff/esscat.toml model --corner tt --samples 0`` and
the same at ss_hot (extracted core). The fit error is the rms of the fitted fundamental against
the transistors' over every step.

======  ======  ========  =====  ===============
corner  range   vsw (mV)  knee   fit error (%)
======  ======  ========  =====  ===============
tt      A       270.1     2.32   0.22
tt      B       376.0     7.11   0.05
ss_hot  A       240.3     3.25   0.21
ss_hot  B       297.7     20     0.23
======  ======  ========  =====  ===============

Compression of the 40 MHz fundamental against the small-signal gain, in percent:

======  ======  =======  ===========  =====  =====
corner  range   input    transistors  knee   tanh
======  ======  =======  ===========  =====  =====
tt      A       50 uA    0.59         0.13   2.16
tt      A       100 uA   2.86         2.92   7.95
tt      A       200 uA   25.85        25.84  24.31
tt      B       25 uA    0.13         0.00   4.12
tt      B       50 uA    2.60         2.60   14.18
tt      B       100 uA   40.49        40.49  36.83
ss_hot  A       50 uA    0.49         0.03
ss_hot  A       100 uA   2.63         2.65
ss_hot  A       200 uA   31.77        31.77
ss_hot  B       25 uA    0.54         0.00
ss_hot  B       50 uA    12.39        12.48
ss_hot  B       100 uA   51.99        51.95
======  ======  =======  ===========  =====  =====

The tanh column is the former limiter as fitted to the same tt run. The knee follows the clip
within 0.1 points from 100 uA up in range A. Below its knee the model stays linear, while the
transistors already compress softly, so the largest miss is about 0.5 points (range A at 50 uA,
range B at 25 uA at ss_hot). The compiled model, run in the TIA fixture with the fitted card and
the same stepped stimulus, lands within 0.1 points of the knee column. At ss_hot knee_b stops at
the fit's upper bound of 20, which is a hard clip for this sweep. Raising the bound to 40 moves
the fit error by less than 0.01%. Both runs keep model_bandwidth (3.1% at tt, 3.8% at ss_hot)
and model_bw_b (210 MHz at tt, 136 MHz at ss_hot). The other corners were not run with the knee.

Model driver for the degenerated driver
---------------------------------------

With the three AC-coupled stages in cells/driver.spice, the model bench at tt gave
driver_fit_error_pct 2615 and vlim_fit_error_pct 14.4. The model's driver had one first-order
coupling high-pass for both ranges and one pole a range, and the fit put the high-pass at
58.9 MHz. The transistors have a coupling high-pass at each of the four gates (1 pF into 73 kohm,
near 2 MHz), so range A falls at 80 dB a decade below 1 MHz. In range B the switched 8 and
5.5 kohm with 5 pF in series hold two gates near a third of the signal from a few MHz up to 15 to
20 MHz, and the gain rises at about 20 dB a decade over that span. Above the band the stage poles
and the output pole give about 190 degrees of lag at 400 MHz in range A.

Fix: each range has a band-pass of its own ahead of gd, the tanh and rdrv.

- Range A has four coupling high-passes at fl_a.
- Range B has two coupling high-passes at fl_b and two switched gates, each s F/(s + w_l F) with
  F = (shelf_b + s/w_sw)/(1 + s/w_sw). This is the coupling capacitor into the bias resistor with
  the series RC shunt beside it, so a gate passes shelf_b of the signal from shelf_b fl_b up to
  the shunt's zero at shelf_b fsw_b, and all of it above the shunt's pole at fsw_b.
- Each range then has a pole pair at fh and an extra real pole at fx.

fit_driver fits each range on the log of the complex gain where it is within 20 dB of its peak
(1.2 to 394 MHz in range A and 3.2 to 385 MHz in range B at tt). The fit error is the rms of the
complex error over that band, and driver_fit_error_pct is the larger range. Simpler forms, fitted
in scratch to the same tt run, did worse. Without fx range A reaches 5.2%, range B with two equal
high-pass poles 27%, and range B on fl_a instead of its own fl_b 2.0% (8% at the low end of its
band).

The figures below are from ``make layout model``, then ``signoff sim signoff/esscat.toml model
--corner tt --samples 0 --out build/driver_tt`` and the same at ss_hot (extracted core).

======  =====  =====  ========  ===========  =======  ========  ========  =============
corner  range  gd     fl (MHz)  fsw_b (MHz)  shelf_b  fh (MHz)  fx (MHz)  fit error (%)
======  =====  =====  ========  ===========  =======  ========  ========  =============
tt      A      4.673  1.676                           165.2     1611      0.45
tt      B      1.962  1.512     17.38        0.294    149.6     704.9     0.95
ss_hot  A      3.398  1.542                           162.0     1309      0.37
ss_hot  B      1.497  1.396     14.40        0.288    140.0     564.5     0.76
======  =====  =====  ========  ===========  =======  ========  ========  =============

vlim is 13.2 mV at tt and 11.9 mV at ss_hot, with rdrv at 199.3 and 220.4 ohm. The tanh follows
the stepped sweep within 1.53% and 1.59% rms (vlim_fit_error_pct). The 14.4% before came from the
wrong gain ahead of the limiter, not from the limiter's form. The output pair's tail is a fraction
of vdd over rppd, yet its clip is no harder than the tanh. The knee form, fitted in scratch to the
same sweeps range by range, lands at a knee of 1.2 with 0.6 to 0.9% rms, so the driver keeps the
tanh. The compiled model with the tt card, its outputs forced and 1 pF on the drive pin beside
cdum, follows the transistors' driver within 0.45% rms in range A and 0.95% in range B over the
same bands (scratch deck). model_bandwidth stays at 2.30% (tt) and 2.27% (ss_hot), and model_bw_b
at 205.8 and 132.8 MHz. The other corners were not run with the new driver terms.

Driver gain held over supply
----------------------------

The third revision's driver gained 41 to 55% from 1.08 to 1.32 V at every corner, and at ss, -40 C,
1.32 V range B kept only 11.6 degrees of pm_loop_b and 2.8 dB of residual margin (stability_b,
core schematic). The driver was taken apart stage by stage in a scratch bench (the driver alone in
the fixture of benches/driver.inc, gain and phase of each stage at 40 MHz, five corners at 1.08 and
1.32 V; benches/study/driver_stages_a.sp is the committed form). Each stage gained 6 to 9% over
that span and the undegenerated output pair 19%. Three causes were found, and each has its fix in
the present circuit:

- The bias cell's constant-gm current rose by 12 to 18% from 1.08 to 1.32 V at every corner, because
  its 0.13 um K device and its PMOS mirrors saw a V_DS that followed the supply. With a fixed 50 uA
  in place of ibias_drv the stages gained only 4% each. Longer K and unit devices (0.2 to 0.5 um) and
  2 um mirrors did not help: at ss, -40 C, 1.08 V the mirrors run out of room and the current then
  rises by 16 to 87%. A resistor in series with the diode to lift an NMOS cascode gate cut the rise to
  4 to 8% but needed more than 1.1 V on the PMOS side. The bias cell now cascodes xm2 and every PMOS
  mirror from two small bias branches (cells/bias.spice), and its outputs move by 1.5 to 2.5% from
  1.08 to 1.32 V, within 5% of the old currents at every corner. Without xs3 the cascoded cell stays
  off at -40 C after a supply ramp, so the start-up device now shows in simulation.
- The input devices' V_DS followed the supply, and a 0.13 um device's output resistance follows its
  V_DS. The stage gates now sit one V_GS above a load replica (STAGE LEVEL in cells/driver.spice), so
  the input devices keep 0.2 to 0.3 V of V_DS at every supply, and the 2 um tails take the rest. With
  the fixed 50 uA the stages then move by 0.6% each from 1.08 to 1.32 V.
- The output pair's gain was its supply-set tail current over 2 n V_T. It is now degenerated by
  1.75 kohm of rppd a side, so its gain is 0.032 to 0.039 and moves by 2 to 3% with the supply.

The degenerated pair costs three times its gain, so the driver has four stages instead of three. The
degeneration was first made rppd alone, as the plan's rule of one resistor type asks. The stages then
gained 8% more cold than hot, because g_m/I and the 0.13 um devices' output resistance fall when hot,
and all-rhigh degeneration gave 6% less. The degeneration is therefore 0.54 kohm of rppd in series
with 2.15 kohm of rhigh, which holds a stage within 2% over the five corners at 1.08 V. The mix
follows the resistor corner where transistors do not: at ss transistors with bcs passives range A's
driver gain is 3.88 (1.08 V), and at ff transistors with wcs passives 2.65, against 3.35 at tt
(``signoff sim benches/crossings.toml driver_a``). Inputs of 0.5 um with the plan's quarter rule were
worked through and give about 2.5 a stage, so six stages, which the phase budget cannot carry.

The phase was held by moving the coupling high-passes. Stages 2 to 4 and the output pair now take
their gate bias through 294 kohm of rhigh (was 73 kohm), so those corners sit near 0.5 MHz and their
rhigh spread no longer moves the 40 MHz phase (the driver's range A phase spread fell from 27 to 18
degrees). The first stage takes its bias through 15 kohm of rppd, a 10.6 MHz high-pass driven by
R_D, which gives 15 degrees of lead in both ranges.

Each attempt below is a scratch driver in the same bench, with the oscillator probe (build/scratch,
not committed) and the stability benches on the core schematic.

#. Attempt 1. The degenerated output pair, rppd stage degeneration, PMOS loads 80u/1u and the stage
   sources at 0.18 vdd. The output pair's supply dependence fell to 7%, but each stage still gained
   8% over supply, because the bias cell's current followed it. Input devices 0.26 um long or twice
   the degeneration changed little.
#. Attempt 2. A fourth stage to restore the gain, and the stage gates referred to vdd less a
   constant-gm drop. Range A moved by only -5 to +5% over supply at tt and the hot corners, but the
   cold corners, where that drop is smallest, ran short of V_DS (15 to 31%), and the temperature
   spread grew to 2.3 times. This led to the load replica above.
#. Attempt 3. The load replica, the cascoded bias cell and the mixed degeneration. The range A and
   B driver gains then hold within 15% of tt at every corner and both supply ends (driver_a and
   driver_b rows), and range A's loop phase within 20 degrees.
#. Range B was then balanced between its slow corners' pm_loop_b and its fast corners' loop gain.
   Weaker stage-3 high-pass (8 kohm, was 5.5 kohm) and a weaker gain shunt (2.0 kohm, was 1.6 kohm)
   give 47.7 to 48.0 degrees at ss_cold (CI and scratch runs) and a zero-phase loop gain of 1.74
   at ss_hot and ff_hot. A switched
   150 fF low-pass at the second stage's outputs cut the driver's gain at 400 MHz by half but cost
   pm_loop_b at ss_cold more than it saved (44.5 degrees with the gain raised to keep start-up), and
   was dropped.

The cancellation offset was stepped with this driver (stability_b on the core schematic, and the
oscillator probe after redrawing the core):

==========  ========================  ===========================  ==========================
offset      pm_loop_b, ss_cold 1.08   gm_feedthrough_b, ss_cold    gm_feedthrough_b, ff_cold
                                      1.08 V                       1.32 V
==========  ========================  ===========================  ==========================
0.060 pF    57.9 degrees              8.0 dB                       6.0 dB
0.081 pF    53.1 degrees              7.4 dB                       8.3 dB
0.112 pF    47.0 degrees              6.6 dB                       8.4 dB
==========  ========================  ===========================  ==========================

Every row used the driver of attempt 3 before the bias cell was cascoded. 0.081 pF (7.3 um
square) keeps the fast corners' residual margin and gives the slow corners 6 degrees, and range B's
loop gain at ss_hot rose from 1.51 to 1.61 with it (oscillator probe, extracted core). The range A
rows with the electrode at 0.9 and 1.1 pF keep 8.2 dB or more (stability_a, ff_cold at 1.1 pF).

The crossing that opened this work is not closed. At ss_cold, 1.32 V range B keeps 22.4 degrees and
3.2 dB, and at ss_hot 35.4 degrees and 4.9 dB (.ci/run), where the third revision kept 11.6 and 31.4 degrees.
The driver now gains only 8 to 15% over supply there, but the capacitive loop's differential return
ratio at 100 MHz still rises from 2.5 to 4.5 between 1.08 and 1.32 V: the core pair's current is
(vdd - vicm)/R_V, so its A0 and the TIA's gain above 40 MHz follow the supply, and the
over-cancelled residual carries that gain through the driver into the loop. The zero-phase loop gain
in range A rises by 25% over supply at ss_cold for the same reason. A supply-flat core is the
lever left, with the headroom case that set its current (ff, 125 C, 1.08 V).

The follower gate divider was tried in one resistor type (rhigh above and below, design review E4):
the follower cascode and sink at ss transistors with bcs passives, 1.08 V, 125 C then keep 36 to
37 mV, short of 40, and the swing margin at ff_hot falls to -17.6 mV (A) and -16.9 mV (B), because X
no longer comes down when hot and fast. The divider stays rppd over rhigh.

The rhigh degeneration and range B shunts of the third revision were shorter than the kit's PCell
draws (0.735 and 0.55 um at 0.5 um wide). Every resistor in the driver is now at least 0.96 um long.

Drive at the slow corners with the degenerated pair
---------------------------------------------------

The first full run of the new driver (``signoff run signoff/esscat.toml``) gave 12.41 mV of drive at
ss_cold in range A, below drive_window_a's 12.55 mV, and 12.55 mV at ss_hot in range B, just below
drive_window_b. The degenerated limiting pair clips more softly than the undegenerated one, and at
the weakest loop gains (2.40 in A, 1.74 in B) it gives a smaller share of its hard limit. The tail's
rppd (xr_tail_out) went from 840 to 800 ohm, which raises the drive by 5% at every corner: 12.83 to
16.02 mV in A and 12.93 to 16.09 mV in B (oscillator benches, extracted core). The swing margin at
ff_hot fell from 10.4 to 8.3 mV in range A. The windows stay as they were, centred on the third
cut's tt drive.

Model driver for the four-stage driver
--------------------------------------

With the four-stage driver the model bench's driver fit missed by 35 to 44% rms in range A and its
limit fit by 11 to 14% (model bench, extracted core, first full run). The model gave range A four
coupling high-passes at one corner, while the driver now has one at 10.6 MHz at its input and four
near 0.5 MHz behind it. Range A's first high-pass now has a corner of its own, fi_a, and the fit
finds 8.1 to 12.3 MHz for it over the corners. The driver fit is then within 2.1 to 4.3% and the
limit within 1.7 to 2.3% at the five corners, and model_bandwidth stays at 0.97 to 2.32%
(``signoff sim signoff/esscat.toml model --samples 0``). Range B's form was left as it was
(2.5% at tt). The model records of range B still stop at ss_cold and ff_cold, where the settled
amplitude does not converge (listed).

Run time of the checks
----------------------

The new rows add a driver bench at ten supply points a range, twelve stability runs at the supply
crossings and the electrode steps, and one more extracted range B oscillator run (ff_hot, 1.08 V).
A first local ``signoff run signoff/esscat.toml`` took 29 minutes for its rows, with eight
extracted oscillator runs sharing the cores. ``.ci/run`` on a clean clone with an empty HOME then
took 24 minutes 10 seconds on 8 cores, the rows 21 minutes of it, close to the plan's 25 minutes.
The extracted oscillator runs and their mismatch samples set that time.

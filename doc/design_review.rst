Design review
=============

The plan was reviewed against the specification before any circuit was drawn up, by hand
calculation and without simulation. The first table keeps its findings with the fix that went
into the plan and what was run on the first-cut transistor circuit. The second table holds the
cases of a second reading of the plan. Both record the first cut as it stood, from the
``signoff run`` of that cut on the schematic. The later tables hold the review of the first cut,
the review of the plan's second revision and the review of the changes built since, each with
what was run on the present circuit. Their figures name their bench and view: extracted means the
drawn core from ``make layout`` with its capacitance-only extraction, the other blocks on their
schematics.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix in the plan
     - what was run and what it gave
   * - R1
     - With a source-coupled pair the sense pin follows the drive by about 0.49 through C0 and
       C_dum, and loop gain falls to 1.37 at ff_cold.
     - serious
     - Pseudo-differential pair biased from a vicm replica through rhigh.
     - Built as planned. The oscillator bench prints sense_to_drive: 0.47 at tt and 0.47 to 0.53 over
       the corners. The common mode is held, but the loop gain at 40 MHz is only 2 to 2.7, so the
       motional and feedthrough currents still move the sense pin through the finite input
       impedance. The startup row holds that loss: 105 to 249 cycles against 400.
   * - R2
     - Follower g_m and the X pole fall at ss_hot, and bw_a drops to 320 to 390 MHz.
     - serious
     - Followers near weak inversion, g_m of 9 mS or more at ss_hot.
     - ac_a prints gm_follower_ms and fx_mhz at every corner: g_m is 14.2 mS at tt and
       11.1 mS at ss_hot, against 13 and 9. The X pole read from v(gate)/v(X) is 274 MHz at tt and
       184 MHz at ss_hot, below the plan's 230 MHz, but the cascoded core raises the loop gain,
       and bw_a is 478 MHz at ss_hot against 400.
   * - R3
     - C_dum is MIM and the bench electrode is fixed, so a residual of plus or minus 0.1 pF
       closes a second loop through the driver.
     - serious
     - Band-pass driver, lower pole in range B, residual loop gain 0.2 or less above 80 MHz at
       plus or minus 10% and 6 dB of gain margin at plus or minus 20%.
     - stability benches print gm_feedthrough_db and t_feedthrough_80m. At the five corners (plus or minus 10%) the gain margin of
       the residual loop is 11.3 to 44 dB in range A and 10.3 to 41 dB in range B. Its gain above
       80 MHz reaches 0.31 (A) and 0.36 (B) at ff_cold, above the plan's 0.2, while pm_loop_a and
       pm_loop_b stay at 87 and 73 degrees or more. ``make review`` at tt with the electrode at
       0.8 and 1.2 pF (C_dum 20% high and low) gave gain margins of 18.8 and 8.4 dB in range A
       and 33.8 and 8.2 dB in range B, against 6 dB. Range B meets its rows only with a driver
       pole near 28 MHz (see C1).
   * - R4
     - Constant-gm current grows hot and the resistive drops grow with it.
     - serious
     - Drops set at 125 C, headroom checked at ss_cold and ss_hot.
     - headroom bench at every corner, held by the project's headroom row: the smallest margin is 60 mV at tt,
       38 mV at ss_cold and 101 mV at ff_cold, but only 2.7 mV at ss_hot (follower sink cascode)
       and 7.9 mV at ff_hot (core cascode). Every device is saturated, with little to spare at the
       hot corners.
   * - R5
     - Gate-source voltages above the plan's, so the tail and X lose their room.
     - serious
     - No tail, lengths and levels from kit operating points.
     - Covered by the same headroom run. Every bias level that sets a V_DS is referred to vicm,
       an NMOS V_GS, so it tracks the kit's threshold over corners.
   * - R6
     - The range step comes out at 11.5 to 11.76 dB.
     - minor
     - C2B sized in simulation for a 12.0 dB step.
     - C2B is 22 pF. The step is 12.00 dB at tt and 11.75 to 12.08 dB over the
       corners.
   * - R7
     - The gain spread is plus or minus 1.5 dB, which leaves 0.5 dB for mismatch and extraction.
     - minor
     - Z_A centred within 0.2 dB at tt.
     - z_a is 65.99 dBohm at tt and 65.12 to 66.59 over the corners. Twelve mismatch samples
       at tt give 65.89 to 66.33 (z_a) and 77.89 to 78.37 dBohm (z_b).
   * - R8
     - Sink noise is 0.7/R_S per sink.
     - minor
     - Sinks budgeted at 0.7/R_S.
     - noise_a at every corner: 3.19 pA/rtHz at tt, 3.78 at ff_hot (the worst), against 6. The cascode sinks have
       100 ohm of degeneration.
   * - R9
     - Phase flatness at ss_hot is about 10.7 degrees.
     - minor
     - Restored by the R2 and R3 fixes.
     - phase_a at every corner: 6.3 degrees at ss_cold (the worst), 6.2 at ss_hot, against 12.
   * - R10
     - MIM area too small for a common centroid array.
     - minor
     - 0.5 pF units with a dummy ring, core near 250 x 300 um.
     - Drawn (``signoff run signoff/tia_core.toml``): 14 x 13 units of 0.333 pF with the dummy ring,
       core 107,055 um2 (about 309 x 344 um), larger than the estimate because the 4 pF coupling
       and 1 pF bias capacitors sit beside the array.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - id
     - case
     - what was run and what it gave
   * - C1
     - Range B cannot sustain a 4 kohm resonator, and no bench runs the oscillator in range B.
     - Held. The project's rows startup_b and oscillation_b run the
       oscillator bench in range B with a 4 kohm resonator at every corner. Three driver poles
       were tried on the schematic: near 60 MHz (150 fF, a full ``signoff run`` of an earlier
       commit), near 40 MHz (300 fF, ``signoff sim`` on a scratch copy) and near 28 MHz (600 fF,
       this commit). With the range B driver pole near 60 MHz the loop oscillated at tt, ff_cold and ff_hot, not at ss_cold or
       ss_hot, and the residual loop then cost bw_b (67 to 90 MHz at ss_hot) and pm_loop_b (25 to
       36 degrees at the ff corners). With the pole near 28 MHz both locked rows are met, but the
       4 kohm resonator oscillates only at ff_cold and ff_hot (8,600 to 8,800 ppm low), and a
       pole near 40 MHz missed bw_b and did not oscillate at tt. No single pole meets all three.
       Still open, and listed in the pending list.
   * - C2
     - A bias that never starts passes the start-up row, because the settled current is
       compared with its own final value.
     - Fixed. bias_startup holds a second bias instance fed from a DC supply and
       measures the ramped instance against its conducting-state current at the same corner.
       A ramped instance that never enters the 2% band makes the measure fail. The project's rows
       bias_conducting (end-of-run error at most 5%, 0.14% worst) and bias_reference (at least
       16 uA, 32.9 uA at ss_cold) hold the reference to the conducting state. With the start-up
       circuit removed the bias still started at every corner, because of leakage in the kit
       models, so the dead state itself could not be simulated.

Review of the first cut
-----------------------

The first cut was read and its benches run at single corners. Each case below has the fix that
went into the plan's second revision and what the present circuit gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix
     - what was run and what it gave
   * - V1
     - Range B does not sustain the 4 kohm resonator at tt, ss_cold or ss_hot. The zero-phase loop
       gain is 0.45 at tt.
     - serious
     - Band-pass range B driver, phase of TIA and driver within 30 degrees at 40 MHz, zero-phase
       loop gain at least 1.6 at every corner.
     - Not met. The oscillator_b bench now prints the zero-phase loop gain and the phase of TIA
       and driver at 40 MHz from a Tian probe at the drive pin. With the first-cut driver on the
       extracted core range B oscillates only at ff_cold and ff_hot. Eleven driver attempts are
       in the design notes. The best two: c1 oscillated at every corner but left 0.35 dB of
       residual margin at ff_cold, and c2 met every stability row but took 452 cycles at tt and
       did not oscillate at the ss corners. Listed as open with that analysis.
   * - V2
     - bw_b has no margin for mismatch or extraction (121.5 MHz at ss_hot).
     - serious
     - C1 of 0.667 pF (two MIM units) with C2 and C2B scaled.
     - ``signoff sim`` of ac_b at ss_hot: 147.3 MHz on the schematic and 141.5 MHz extracted, and
       138.4 to 146.7 MHz over the 12 samples of bw_b_mismatch (extracted), against 120.
   * - V3
     - Devices leave saturation under mismatch at ss_hot, and five sit within 20 mV.
     - serious
     - 40 mV at every corner, saturated in 12 samples at ss_hot and ff_hot, both halves listed.
     - headroom bench (schematic): every TIA and CMFB device keeps 44.7 mV or more at the five
       corners and 51.4 mV at ff, 125 C, 1.08 V, and stays saturated in the 12 samples (39.2 mV
       at ss_hot, 17.9 mV at ff_hot on the core cascode). The whole-circuit figure is set by the first-cut driver (17.7 mV at ff_hot, 1.6 mV at
       ff, 125 C, 1.08 V, -14.8 mV in one ff_hot sample), which is listed as open.
   * - V4
     - The capacitive-loop margin came from a probe on one half, which measures neither mode.
     - moderate
     - Both follower inputs broken at once, driven in antiphase and in phase.
     - stability_a and stability_b print pm_loop_dm_deg and pm_loop_cm_deg, and pm_loop_deg is
       the smaller. The first cut gave 74.7 to 112.9 degrees (differential, A), 100.2 to 121.4
       (differential, B) and 79.6 to 109.2 (common mode). The present circuit gives 79.3 to 128.3 degrees (differential, A), 103.0 to 130.0
       (differential, B) and 94.3 to 117.0 and 97.5 to 111.5 (common mode, A and B). The formula is tested in pytest on
       tests/cases/tian_two_sided.sp, whose differential and common-mode loop gains are known.
   * - V5
     - The TIA rows carried the residual feedthrough loop, because the bench's 1 pF went to the
       live drive pin.
     - moderate
     - Drive pin held at AC ground by 10 nF in the TIA benches, residual loop judged by its own
       rows.
     - The ac benches also print the response with the drive pin live (bw_in_loop_mhz). With the
       present driver it falls below the loop-open rows at the slow corners, and in range B at tt
       too; those rows cover only the loop-open TIA. gm_feedthrough_a and gm_feedthrough_b hold
       the residual loop at 6 dB: 15.3 dB (A) and 7.4 dB (B) at ss_cold, the worst corners
       (stability_a and stability_b in .ci/run, schematic core).
   * - V6
     - The range B deck titles read ac_a and stability_a.
     - minor
     - Each deck's title names its own bench.
     - Done. benches/core_schematic.py refuses a deck whose title does not name it.

Review of the second revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix
     - what was run and what it gave
   * - P1
     - At ff, 125 C, 1.08 V the constant-gm core and driver currents leave the input devices out
       of saturation (core input device -25 mV).
     - serious
     - Core and driver drops track VDD. The crossing is kept as the rows headroom_low_supply and
       z_a_low_supply.
     - The vicm replica is fed from vdd through an rppd, so the core current is
       (vdd - vicm)/R_V. headroom at ff_hot with vdd 1.08 V: every TIA device 51.4 mV or more
       (schematic). z_a there is 64.60 dBohm (extracted). The first-cut driver still misses 40 mV there (1.6 mV), listed as open.
   * - P2
     - The band-pass centre moves with the rppd-MIM corners, so the slow corners lag 31 to 45
       degrees and the zero-phase loop gain at ss_cold is 1.03 to 1.18.
     - serious
     - Driver gain from a resistor ratio, centre above 40 MHz, study redone per corner.
     - Not met, see V1. doc/driver_study.py redoes the study per corner from the measured
       TIA responses, and its output is in doc/driver_study.txt.
   * - P3
     - The range B bandwidth scales as 1/(C1 + C_A), not 1/C1.
     - serious
     - C1 near 0.6 to 0.7 pF, one MIM unit dividing C1, C2, C2B and C_dum.
     - The unit is 14.855 um square (0.3334 pF with its perimeter). C1 is 2 units, C2 12, C2B 47
       and C_dum 3. bw_b as in V2.
   * - P4
     - X swings about 107 mV peak at tt, so the core and sink devices may leave saturation every
       cycle and the TIA, not the driver, sets the amplitude.
     - moderate
     - The oscillator benches print the smallest margin over a settled cycle.
     - swing_a and swing_b run the oscillator's settle run on the core's schematic and print
       swing_margin_mv and the drive they saw (swing_drive_mv). Range A: 39.8 mV at tt, 22.6 at ss_cold, -15.0 at ss_hot, 7.1 at ff_cold and -135.1 at
       ff_hot, with 19 to 50 mV of drive. Range B: 54.0 mV at ff_cold and -60.4 at ff_hot. The
       TIA therefore limits first at the hot corners (see Q1).

Review of the changes to the second revision
--------------------------------------------

The circuit as built departs from the second revision in the core bias, the MIM array, the
sinks, the CMFB, the driver and the benches. A reviewer who had no part in it was given the
specification, the plan and a summary of those changes, and rebuilt one side of the core in
scratch decks from the kit's models to break it. Its cases are below, with what the project's
own benches give.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix proposed
     - what was run and what it gave
   * - Q1
     - In range A the TIA limits before the driver. With C1 at 0.667 pF, X swings about 4 mV per mV
       of drive, and at ff_hot the follower has only about 60 mV of DC margin, because its gate
       sits 0.1 vdd + 0.2 vicm above outp. Over a settled cycle the follower reaches -128 mV at
       34 mV of drive, and the sink cascode at ss_hot -31 mV.
     - serious
     - Centre X in its window at every corner with a replica of the follower stack referred to
       vocm, and hold the drive between 10 and about 20 mV.
     - Confirmed. swing_a (schematic) with the first-cut driver: -15.0 mV at ss_hot (28.0 mV of drive) and -135.1 mV at ff_hot (49.7 mV of drive). Not fixed. The X window
       at 1.08 V holds about 110 mV peak-to-peak, so the fix needs both a centred X and a drive
       amplitude held within a factor of two over corners, which the limiting pair on a
       constant-gm tail does not give. Listed as open.
   * - Q2
     - The sink has 24 mV of DC margin at ss_hot and 16 mV at ss, bcs passives, 1.08 V, 125 C.
     - moderate
     - Raise the sink cascode gate at the slow corners.
     - Not reproduced on the circuit: the headroom bench gives the sink 45.4 mV and its cascode
       44.7 mV at ss_hot (schematic). The crossing is in the crossings table below.
   * - Q3
     - The Z spread is wider now that A0 = g_m R_L is not held. The crossings do not cancel, and
       about 63.8 dBohm is expected at ss, bcs passives, 1.08 V, 125 C.
     - moderate
     - Feed the replica from the constant-gm current again and keep the drop tracking VDD by
       other means. Keep the 1.08 V, 125 C crossings as rows.
     - Confirmed in part (``make crossings`` runs, extracted): z_a is 64.12 dBohm and z_b
       75.58 dBohm at ss, bcs, 1.08 V, 125 C, and z_b 75.97 dBohm at ss, bcs, 1.08 V, -40 C,
       against 76. The spread over corners and crossings, 75.58 to 79.57 dBohm in range B, is
       wider than the 4 dB window, so no re-centring mends it. Not fixed. Listed as open.
   * - Q4
     - The range B candidate's extra 160 ohm doubles the drive and overdrives the TIA output
       (follower -66 mV at ff_hot with 38 mV of drive).
     - serious
     - Drop the series load, take the range B gain in the pre-amplifier, keep the range B drive at
       or below range A's.
     - Not built: the candidate with the extra load (c1) was not committed, because it also
       failed the residual-loop rows. The first-cut range B drive gives -60.4 mV at ff_hot.
   * - Q5
     - The range A bypass PMOS of the driver input may not switch on at ss, -40 C, 1.08 V if its
       channel sits at 0.6 V or lower.
     - minor
     - Place it at 0.75 V or higher, or use a transmission gate.
     - Not built: the bypass is part of candidates c1 and c2 only, which were not committed.
   * - Q6
     - The trapezoidal frequency correction assumed a fixed 0.5 ns step, and overcorrects where
       ngspice cuts the step.
     - minor
     - Correct from the run's own steps.
     - Fixed. measure.trapezoidal_frequency solves for the frequency whose phase advances over
       the window's own steps add up to the cycles counted. pytest covers a fixed and a mixed step
       and an ngspice LC tank, which reads -1311 ppm raw and within 30 ppm after correction.
   * - Q7
     - The swing margins come from a schematic run, whose amplitude may differ from the extracted
       oscillator's.
     - minor
     - Take them from the extracted run, or require the two drives to agree within 5%.
     - swing_a and swing_b now print the drive they saw (swing_drive_mv) beside the extracted
       oscillator's drive_mv. At tt swing_a saw 33.6 mV of drive and the extracted oscillator 33.7 mV. The extracted core renumbers its devices, so V_DSsat cannot be
       read there.
   * - Q8
     - The 300-cycle settle run does not fully settle at a loop gain of 1.6, so startup_cycles
       reads 4 to 11 cycles short.
     - minor
     - Start the settle run at 30% or more of the final amplitude, or run it until it settles.
     - The settle run starts from a 10 uA motional step, 29% (range A, ff_hot) to 60% of the
       final current. start-up is now counted against the larger of the settle and kick runs'
       final amplitudes, and either run that still moves by more than 2% over its last 20 cycles
       fails the bench.

Review of the second cut
------------------------

The second cut (drawn and extracted core, first-cut driver) was read and run as a new user would.
Its cases and what the present circuit gives:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix in the plan
     - what was run and what it gave
   * - W1
     - Range B does not sustain its 4 kohm resonator at tt, ss_cold or ss_hot (zero-phase loop
       gain 0.55, 0.20 and 0.12).
     - serious
     - Cancellation offset, range B band-pass placed for the slow corners, ratio-set driver gain.
     - The offset is built and drawn, and the fourth driver attempt is built (design notes, range
       B with the cancellation offset). Range B starts at every corner on the extracted core (121
       to 372 cycles), and startup_b, oscillation_b, oscillation_b_tt and loop_gain_a are met.
       loop_gain_b stays listed at 1.46 (ss_hot) with its analysis.
   * - W2
     - The drive spreads from 19.0 to 49.9 mV, so the TIA, not the driver, limits at ff_hot.
     - serious
     - Supply-fraction limiter tail, drive near 15 mV at tt within 15%.
     - Built: 12.79 to 16.47 mV in range A and 11.64 to 16.58 mV in range B over the corners
       (oscillator benches, extracted). drive_window_a, swing_a and swing_b are met.
       drive_window_b stays listed at 11.64 mV (ss_hot).
   * - W3
     - Driver headroom 1.6 mV at ff, 125 C, 1.08 V and -14.8 mV in mismatch.
     - serious
     - New driver with 40 mV everywhere.
     - Every driver device keeps 43.9 mV or more at the five corners and 51.3 mV at ff, 125 C,
       1.08 V, and 22.9 mV (ss_hot) and 28.6 mV (ff_hot) in the worst of 12 mismatch samples
       (headroom bench). headroom_margin, headroom_low_supply and headroom_mismatch are met.
   * - W4
     - z_a 64.12 and z_b 75.58 dBohm at ss, bcs, 1.08 V, 125 C.
     - moderate
     - Raise T0 by about 1.5 times.
     - Not attempted. crossing_z_b stays listed.
   * - W5
     - README lost its results table and ``make oscillator`` ran its mismatch samples.
     - minor
     - Generated table, nominal case only.
     - ``make oscillator`` now runs ``--samples 0``. The generated README table is not built.
   * - W6
     - No row read the swing benches.
     - minor
     - Swing rows.
     - swing_a and swing_b are rows of signoff/esscat.toml and run in CI.
   * - W7
     - The sense pin swings 0.58 of the drive at 40 MHz in range A.
     - moderate
     - More T0, and the frequency pull over corners in the datasheet.
     - The oscillator bench prints sense_to_drive (0.56 at tt, extracted). T0 was not raised,
       and the model records were not run again at every corner.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix in the plan
     - what was run and what it gave
   * - T1
     - A 25 mV drive overruns the swing room at ss_hot and ff_hot.
     - serious
     - Drive near 15 mV at tt within 15%, follower replica, swing budget per corner.
     - The study's swing budget at 15 mV leaves -11.2 mV at ff_hot, and the first swing runs on
       the new driver gave -17.0 mV (A) and -20.9 mV (B) there. The follower gate divider's upper
       resistor became rppd (design notes), not a follower replica, and swing_a and swing_b are
       now met (5.5 mV and 19.4 mV at ff_hot).
   * - T2
     - Headroom reads fail once the other blocks are drawn.
     - serious
     - Benches put in the schematic of every block they read.
     - Not reached: cmfb, driver and bias are not drawn yet.
   * - T3
     - The over-cancelled residual crosses zero phase at high frequency with gain left.
     - caveat
     - The driver keeps falling above 100 MHz; stability at the crossings.
     - Confirmed by attempt 3 at ss_cold: gm_feedthrough_db 5.0 dB and pm_loop_b 26.3 degrees.
       The built driver keeps 9.9 dB and 48.0 degrees there, and the same case bounds its range
       B gain (design notes). ``make crossings`` runs the stability benches at ff with wcs
       passives.
   * - T4
     - With a ratio-set gain the ff corners may be the weakest.
     - caveat
     - The 1.6 rule at every corner.
     - Not seen: ss_hot is the weakest corner in both ranges and ff_cold the strongest.
   * - T5
     - With exact cancellation at bcs, an electrode above 1 pF under-cancels at ff.
     - caveat
     - Electrode range in the datasheet from stepped runs.
     - ``make review`` below: 6 dB or more from 0.8 to 1.1 pF at tt and ff_cold in both ranges.

Residual loop with the offset, electrode stepped
------------------------------------------------

``make review`` steps the bench electrode from 0.8 to 1.2 pF at tt and ff_cold, with C_dum and its
offset in place and the built driver. gm_feedthrough_db and pm_loop_deg, stability_a and
stability_b on the core schematic (range A was not run at 0.95 and 1.05 pF when the table was made):

=========  =====  ============  ============  ============  ============  ============  ============
corner     range  0.8 pF        0.9 pF        0.95 pF       1.05 pF       1.1 pF        1.2 pF
=========  =====  ============  ============  ============  ============  ============  ============
tt         A      7.5 dB, 47    11.1 dB, 63                               39.8 dB, 93   11.8 dB, 103
tt         B      2.9 dB, 89    6.8 dB, 35    9.6 dB, 47    20.3 dB, 83   27.3 dB, 102  4.7 dB, 68
ff_cold    A      8.4 dB, 54    14.7 dB, 74                               7.0 dB, 92    1.1 dB, 69
ff_cold    B      0.8 dB, 4     7.5 dB, 33    14.5 dB, 57   4.0 dB, 60    unstable      unstable
=========  =====  ============  ============  ============  ============  ============  ============

Range A keeps 6 dB and 45 degrees from 0.8 to 1.1 pF at both corners. Range B keeps them only from
0.95 to 1.0 pF: above 1 pF the fast corners under-cancel, and below it the over-cancelled residual
crosses zero phase above 100 MHz with the range B gain that the slow corners need for start-up.
With the first-cut driver range B kept 6 dB from 0.8 to 1.1 pF, but did not oscillate at tt or the
slow corners. The other corners were not stepped. This is listed (electrode_tolerance_b).

Review of the driver as built
-----------------------------

The offset, the degenerated driver and the rppd-over-rhigh follower divider were given to a reviewer
who had no part in them, with the specification and the plan, and who worked them through by hand
and in scratch decks of the kit's models. The driver then gained its range B shunts (design notes,
attempt 4). Each case has what the present circuit gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix proposed
     - what was run and what it gave
   * - D1
     - Range B does not start at ss_cold or ss_hot (zero-phase loop gain 0.87 and 0.80), and a
       gain raise that is flat over frequency and corner lowers every residual margin by the same
       amount, so 12.1 dB of margin allows only 6.1 dB of gain.
     - serious
     - Remove the spread between ss and the corner that sets the residual margin, then raise the
       gain.
     - Range B gain raised by switched shunts across the stage degeneration. It now starts at
       every corner (242 and 372 cycles at ss_cold and ss_hot, extracted), but the table in the
       design notes shows the bound: 1.63 at ss_hot costs pm_loop_b 43.6 degrees at ss_cold.
       loop_gain_b stays listed at 1.46.
   * - D2
     - The range B driver leads only +1.3 degrees (ss_cold) and +7.4 degrees (ss_hot), so TIA and
       driver lag 13 to 27 degrees there, beyond the 10-degree rule.
     - serious
     - Raise the range B RC corners for +13 to +18 degrees of lead at both ss corners.
     - A high-pass at every stage gate: the driver leads +18 degrees (ss_cold) and +26 degrees
       (ss_hot) at 40 MHz (driver bench, schematic). The loop still lags 25.0 and 17.9 degrees
       there (oscillator_b, extracted), because the over-cancelled residual turns the motional loop
       as well. The fast corners now lead 37 to 43 degrees.
   * - D3
     - The in-band gain is not set by rppd ratios: rhigh degeneration, 1/g_m about 45% of the
       stage denominator, and an output pair whose g_m/I falls as 1/T. The driver gain spans 6.8 dB
       in range A.
     - moderate
     - rppd degeneration with R_S/2 of at least 3/g_m, fewer stages.
     - Not changed. A 1.08 V stage cannot drop the gain times (I R_S/2 + I/g_m) that a ratio needs,
       and the stage g_m is made to follow 1/R_B instead. The temperature spread that the plan's
       rule was written against is gone (cold to hot 1.21 and 1.20, attempt 3: 2.50). The process
       spread stays: range A 2.30 (ss_hot) to 7.57 (ff_cold), where the exact cancellation at bcs
       leaves 25 dB or more of residual margin. Recorded as a departure from the plan.
   * - D4
     - Range B at tt has a loop gain of only 1.71, so ff comes out 21 to 23% above tt and breaks
       the plus or minus 15% window.
     - serious
     - A loop gain of at least 2.67 at tt.
     - Range B at tt is now 2.79, and ff_cold and ff_hot give +12% and +6% (16.58 and 15.71 mV
       against 14.81 mV, extracted). ss_hot gives -21% and stays listed (drive_window_b).
   * - D5
     - The follower divider follows the resistor corner, so at ss transistors with bcs passives,
       1.08 V, 125 C X falls by 34 mV and the sinks lose their margin.
     - moderate
     - A follower replica referred to vocm, or both divider legs of one resistor type with a
       replica.
     - Confirmed by ``make crossings``: the follower sink cascode keeps 17.1 mV there, and the
       follower 34.8 mV at ff with wcs passives, 1.32 V, 125 C. Listed (crossing_headroom).
   * - D6
     - The new 620 kohm rppd changes the drawn core.
     - caveat
     - Redraw and extract again.
     - Done: tia_core SIGNOFF PASS (DRC, LVS, core_z_a, layout fault), area 107,996 um2, and every
       extracted row run again (check run at the five corners).

The reviewer found sound: the offset (C_dum and offset 1.0013 to 1.0019 pF at bcs and 1.222 pF at
wcs over temperature, so no corner or crossing under-cancels), the divider ratios, the driver's DC
headroom, the output-tail current and power. It did not check the TIA core, the common-mode loop,
the residual margin at the ff and wcs crossing, mismatch, extraction or bias start-up.

Crossings with the fourth cut
-----------------------------

``make crossings`` ran ac_a, ac_b, noise_a, stability_a, stability_b, headroom and bias_startup at
the ten crossings with the fourth cut (core extracted for ac and noise, schematic for stability and
headroom), and oscillator_b at ss transistors with bcs passives, 1.08 V, 125 C. Every figure was met
except:

- stability_b: pm_loop_b 22.4 degrees and gm_feedthrough_b 3.2 dB at ss, -40 C, 1.32 V; 22.4 degrees
  and 4.4 dB with ff transistors and wcs passives at -40 C, 1.32 V, and 43.1 degrees there at
  1.08 V; 36.4 degrees and 5.5 dB with ff transistors and wcs passives at 125 C, 1.32 V. The third
  cut gave 10.9, 11.4 and 29.5 degrees at the same crossings. Range A keeps every stability row;
- headroom: the follower cascode at 16.7 mV and the CMFB tail at 17.6 mV at ss transistors with bcs
  passives, 1.08 V, 125 C (D5; the bias cell's current there is 7% above the third cut's), the
  driver's output-pair level mirror at 30.0 mV at the same at -40 C, and the follower at 36.7 and
  38.3 mV with ff transistors and wcs passives at 125 C. The driver's stage tails, which the
  reviewer's G5 put at risk, keep 63 mV there;
- oscillator_b at ss transistors with bcs passives, 1.08 V, 125 C: it now settles and starts in
  391 cycles (the third cut did not settle), but its zero-phase loop gain is 1.44, leading
  40 degrees, and its drive 11.74 mV;
- z_b 75.55 and 75.91 dBohm at ss transistors with bcs passives, 1.08 V, 125 C and -40 C (W4).

All of them are listed in signoff/pending. Noise was at most 4.73 pA/rtHz and bw_b at least
136 MHz.

Crossings with the third cut's driver
-------------------------------------

``make crossings`` ran ac_a, ac_b, noise_a, stability_a, stability_b, headroom and bias_startup at
the ten crossings (core extracted for ac and noise, schematic for stability and headroom), and
oscillator_b at ss transistors with bcs passives, 1.08 V, 125 C. Every figure was met except:

- stability_b with wcs passives at 1.32 V: pm_loop_b 10.9 degrees and gm_feedthrough_b 2.6 dB at
  ss, -40 C; 11.4 degrees and 2.6 dB at ff transistors, -40 C; 29.5 degrees and 5.5 dB at ff
  transistors, 125 C; and 42.4 degrees at ff transistors, -40 C, 1.08 V. The range B driver's gain
  rises by about 55% from 1.08 V to 1.32 V at the slow cold corner (driver bench), on top of the
  22% over-cancellation. Range A keeps 56.9 degrees and 9.8 dB or more at every crossing;
- headroom: the follower sink cascode at 17.1 mV and the driver's level mirror at 22.5 mV at ss
  transistors with bcs passives, 1.08 V, 125 C (D5), 30.2 mV at the same at -40 C, and the follower
  at 34.8 mV at ff transistors with wcs passives, 1.32 V, 125 C;
- oscillator_b at ss transistors with bcs passives, 1.08 V, 125 C: zero-phase loop gain 1.04,
  leading 41 degrees, and the settle run does not settle in 300 cycles;
- z_b 75.54 and 75.91 dBohm at ss transistors with bcs passives, 1.08 V, 125 C and -40 C (W4).

All of them are listed in signoff/pending. Noise was at most 4.71 pA/rtHz.

Residual loop with C_dum 20% high and low
-----------------------------------------

Before the cancellation offset, ``make review`` set the bench electrode so that C_dum was exactly
20% high and low against it, on top of the corner's own MIM value. stability_a and stability_b,
schematic core, first-cut driver, no offset:

========  ==============  =================  =================
corner    C_dum           gm_feedthrough A   gm_feedthrough B
========  ==============  =================  =================
tt        20% high        20.7 dB            33.9 dB
tt        20% low         7.3 dB             6.3 dB
ff_cold   20% high        17.8 dB            30.5 dB
ff_cold   20% low         4.8 dB             2.9 dB
========  ==============  =================  =================

Every loop stays stable and pm_loop and pm_cm keep 45 degrees or more, but at ff_cold with C_dum
20% low the residual loop has only 4.8 dB (A) and 2.9 dB (B) of margin, short of the plan's 6 dB.

Crossings with the first-cut driver
-----------------------------------

``make crossings`` ran ac_a, ac_b, noise_a, stability_a, stability_b, headroom and bias_startup
at the ten crossings of benches/crossings.toml (core extracted for ac and noise, schematic for
stability and headroom). The oscillator benches were not run there. Every figure was met except:

- z_b 75.58 dBohm at ss, bcs passives, 1.08 V, 125 C and 75.97 dBohm at ss, bcs, 1.08 V, -40 C
  (z_a 64.12 and 64.40 dBohm), against 76 (Q3, listed as open);
- the first-cut driver's headroom, down to 1.6 mV at ff, 125 C, 1.08 V (bcs and wcs passives)
  and 9.2 mV at ss, bcs, 1.08 V, 125 C, and the CMFB tail at 31.3 mV there (listed as open).

Stability kept 60 degrees or more and the residual loop 11.9 dB or more at every crossing. Noise
was at most 4.70 pA/rtHz (ss, bcs, 1.08 V, 125 C) and bw_b at least 147 MHz.

Review of the third cut
-----------------------

The third cut was read as netlists, benches and documents and run as a new user would. Its cases,
the fix in the plan's fourth revision, and what the present circuit gives. The present circuit is
the fourth cut: a four-stage driver with a degenerated limiting pair and a load-replica stage level,
a cascoded bias cell and a 0.081 pF cancellation offset (design notes, "Driver gain held over
supply"). Figures are from ``signoff run signoff/esscat.toml`` on this cut unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix in the plan
     - what was run and what it gave
   * - E1
     - At ss, -40 C, 1.32 V range B keeps 10.9 degrees of pm_loop_b and 2.6 dB of residual margin;
       the driver's 40 MHz gain rises by 41 to 55% from 1.08 to 1.32 V.
     - serious
     - A degenerated output pair, ratio-set stage gains, the driver's gain within 15% of tt at
       every corner and both supply ends.
     - The driver gain now holds the window at both supply ends (driver_gain_a 3.02 to 3.85 about
       3.37 at tt, driver_gain_b 1.49 to 1.92 about 1.74). The bias cell's current, which rose by
       12 to 18% with the supply, now moves by 1.5 to 2.5%. The crossing is not closed:
       pm_loop_b_high_supply 22.4 degrees and gm_feedthrough_b_high_supply 3.2 dB at ss_cold,
       because the core's A0 follows (vdd - vicm) and the TIA's gain above 40 MHz with it. Listed.
   * - E2
     - Zero-phase loop gain 2.30 to 7.57 (A) and 1.46 to 3.21 (B); loop phase -24 to +15 (A) and
       -25 to +43 degrees (B); range A's in-loop bandwidth 52 MHz at ss_cold.
     - serious
     - Flat gain, the loop phase within 20 degrees, the driver's phase spread at most 15 degrees.
     - Loop gain 2.40 to 5.20 (A) and 1.74 to 2.66 (B), so loop_gain_b is met. loop_phase_a is met
       (-17.9 to +16.8 degrees). loop_phase_b is -21.3 to +46.9 degrees and listed, because range
       B's in-band high-passes lead most at the fast corners, where the loop needs it least. The
       driver's phase spreads over 18 degrees in range A (driver_a, five corners, both supplies).
   * - E3
     - Range B keeps its residual margin only for an electrode of 0.95 to 1.0 pF.
     - serious
     - Electrode rows at 0.9 and 1.1 pF in range A; range B's untrimmed range recorded.
     - pm_loop_a_electrode and gm_feedthrough_a_electrode are met at every corner (70.1 degrees,
       8.8 dB). Range B's window is in the datasheet from ``make review`` and stays listed
       (electrode_tolerance_b); the trim is the next step of the plan.
   * - E4
     - At ss transistors with bcs passives, 1.08 V, 125 C the follower sink cascode keeps 17.1 mV
       and range B does not settle.
     - moderate
     - The follower gate level from one resistor type or a replica referred to vocm.
     - One resistor type was tried (rhigh above and below): 36 to 37 mV there, and the swing
       margin at ff_hot fell to -17.6 mV, so the rppd-over-rhigh divider stays. Listed
       (crossing_headroom), with the ``make crossings`` run below.
   * - E5
     - T0 was not raised: z_b 75.54 dBohm at that crossing; the sense pin swings 0.51 to 0.60 of the
       drive.
     - moderate
     - More T0 as its own step.
     - Not attempted in this cut; listed (crossing_z_b).
   * - E6
     - ``make test`` installs into a system-managed python3 and stops (PEP 668).
     - minor
     - A virtual environment under build/.
     - The Makefile makes build/venv and puts it first on PATH for every Python step and signoff
       command bench; ``make pytest`` passed in a fresh clone with /usr/bin/python3 (managed by the
       system) first on PATH.
   * - E7
     - The driver's rhigh resistors were shorter than the kit's PCell draws.
     - caveat
     - Drawn at a legal length.
     - Every driver resistor is now at least 0.96 um long; the short ones moved to 0.7u x 1.13u
       and 0.9u x 1.16u at the same resistance within 0.3% before the redesign.
   * - E8
     - ``make oscillator`` on a fresh clone stops at a missing GDS; a missing kit shows only inside
       an extraction log.
     - serious
     - Every simulating target depends on the layout and model; a first check names a missing kit.
     - ``make oscillator`` first on a fresh clone with an empty HOME drew the core, compiled the model
       and ran (4 min 49 s); ``PDK_ROOT=/nonexistent make oscillator`` stops at once and names the
       kit directory.

Review of the fourth revision
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix in the plan
     - what was run and what it gave
   * - F1
     - A limiting pair with a ratio gain cannot limit hard inside 1.08 V if it keeps the quarter
       rule.
     - serious
     - x near 0.5 at ss_hot, the stage before it swinging 0.5 V peak.
     - 1.75 kohm of rppd a side, x about 0.4 at ss_hot; the pair's gain is 0.032 to 0.039 and
       moves by 2 to 3% with the supply (driver stage bench). Four stages give it the input it needs,
       and the headroom rows are met (43.7 mV at ss_hot, 48.4 mV at ff_hot and 1.08 V).
   * - F2
     - Electrode rows at 0.9 and 1.1 pF cannot both hold in range B.
     - serious
     - Rows in range A only; range B recorded; the trim gives range B its range.
     - As planned: range A rows met, range B in ``make review`` and the datasheet.
   * - F3
     - The drive window fails at a weakest-corner loop gain of 1.6.
     - serious
     - Loop gain of 2.5 or more at the weakest corner.
     - Weakest loop gains 2.40 (A, ss_cold) and 1.74 (B, ss_hot and ff_hot), short of the plan's
       2.5. The first full run gave 12.41 mV at ss_cold in range A, below drive_window_a, so the
       output tail was raised by 5% (800 ohm): the drive is now 12.83 to 16.02 mV (A) and 12.93 to
       16.09 mV (B), inside both windows. Range B at ff_hot, 1.08 V (11.81 mV) stays listed.
   * - F4
     - Tracking RC corners still slide against 40 MHz by 20%.
     - moderate
     - Phase budgeted pole by pole, corners five times away, at most three within ten times.
     - Range A: one corner at 10.6 MHz (3.8 times away) and the output pole; the others near
       0.5 MHz or above 300 MHz. Range B breaks the rule by design (design notes), and its loop
       phase is listed.
   * - F5
     - The supply-crossing rows missed ff at 1.08 V.
     - caveat
     - Rows at ss with 1.32 V and at ff with 1.08 V.
     - All twelve rows are in signoff/esscat.toml; every range A row and every low-supply row is
       met, the two high-supply range B rows are listed.

Review of the fourth cut
------------------------

The changes above were given to a reviewer with the specification and the plan, before the last
round of tuning, who worked them through by hand and in toy decks of the kit's models and reported
nine cases. Each has what the circuit as built gives.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - id
     - failing case
     - severity
     - fix proposed
     - what was run and what it gave
   * - G1
     - Range B's loop phase spans -20 to +47 degrees: its in-band high-passes lead more at the fast
       corners, the wrong way for the slow corners' lag.
     - serious
     - The cancellation trim, or list the row.
     - Listed (loop_phase_b, -21.3 to +46.9 degrees). The frequency pull at tt is within its row
       (oscillation_b_tt, 2,092 ppm at Q 100).
   * - G2
     - At ss_cold, 1.32 V range B keeps 3.3 dB; a flat driver alone gives 5.1 to 5.8 dB.
     - serious
     - The trim, or a steeper range B roll-off above 100 MHz.
     - Confirmed: 3.2 dB and 22.4 degrees with the supply-flat driver. A switched 150 fF low-pass
       in range B was tried and cost more pm_loop_b at 1.08 V than it gave (design notes). Listed.
   * - G3
     - The mixed rppd and rhigh degeneration follows the resistor corner where transistors do not:
       up to +50% and -25% at the crossings (toy).
     - serious
     - 0.5 um inputs with all-rppd degeneration.
     - Measured with ``signoff sim benches/crossings.toml driver_a``: 2.65 (ff, wcs) to 3.88 (ss,
       bcs) at 1.08 V against 3.35 at tt, so +16% and -21%. 0.5 um inputs give about 2.5 a stage
       (design notes). Recorded; the crossings are outside CI.
   * - G4
     - Range B's drive at ss_hot comes out 15% below tt at a loop gain of 1.7.
     - moderate
     - Loop gain of 2.5 at the weakest corner.
     - Range B's drive at ss_hot is 12.93 mV against 14.87 mV at tt (-13%), at a loop gain of 1.74,
       after the output tail was raised by 5% (800 ohm); drive_window_b is met (oscillator_b,
       extracted core). ff_hot at 1.08 V gives 11.81 mV and is listed.
   * - G5
     - Stage 4's tail margin goes negative at ss, bcs, 125 C if the input V_DS reaches 0.35 V.
     - moderate
     - More input V_DS for stage 4 or fewer stages.
     - The replica drop was cut to 1.3 kohm times 40 uA: the stage tails keep 63 mV and the inputs
       88 mV at that crossing (headroom bench).
   * - G6
     - A tail for x = 0.4 gives 18.5 mV of drive at tt (toy).
     - moderate
     - A tail of 0.08 vdd.
     - Not seen: the drive is 14.50 mV (A) and 14.87 mV (B) at tt and at most 16.09 mV over the
       corners (oscillator benches, extracted core), and the swing margins are 8.3 mV (A) and
       30.6 mV (B) at ff_hot; the toy took a larger tail than the built one.
   * - G7
     - The 0.081 pF offset fails range A's 1.1 pF electrode row at ff_cold (toy, 4.4 dB).
     - moderate
     - Keep 0.1 pF or more.
     - Not seen: 8.8 dB at ff_cold with 1.1 pF (gm_feedthrough_a_electrode), because the flat
       driver's gain at ff_cold is lower than the toy's.
   * - G8
     - A cascoded bias cell can settle at a second, low current, or lose its cascode lift at low
       current.
     - moderate
     - Show start-up from a slow ramp.
     - The cell alone starts from a 1 us ramp at the five corners at 1.08 and 1.32 V, and from a
       100 us ramp at ss and ff, -40 C (scratch transients), and bias_startup is met (1.58 us at
       ss_cold). Without xs3 it stays off at -40 C.
   * - G9
     - Range A's driver phase spans 21 degrees against 15, ss_cold lags 18.9 degrees against 10,
       and the 10.6 MHz high-pass is 3.8 times from 40 MHz.
     - minor
     - Move the corner to 8 MHz or below.
     - Recorded as departures: the loop phase row (20 degrees) is met, which is what the rules
       serve; the driver spans 18 degrees over corners and supplies.

The reviewer found sound: the switch resistances in range B, the input devices' DC margins, the
limiter's depth, the NMOS cascode stack at 1.08 V, the ff corners' residual margin with the smaller
offset, and the output pair's gain formula. It did not check extraction, the CMFB, noise, the TIA
rows, mismatch or the oscillator transients.

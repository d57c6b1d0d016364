Design review
=============

The plan was reviewed against the specification before any circuit was drawn up, by hand
calculation and without simulation. The first table keeps its findings with the fix that went
into the plan and what was run on the first-cut transistor circuit. The second table holds the
cases of a second reading of the plan. Figures are from the schematic, from the ``signoff run``
of the commit that carries this file unless a ``make review`` run is named.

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
     - Not run: the core is not drawn yet (pending).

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

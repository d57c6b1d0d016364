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
     - Built as planned. The oscillator bench prints sense_to_drive: RESULT_R1
   * - R2
     - Follower g_m and the X pole fall at ss_hot, and bw_a drops to 320 to 390 MHz.
     - serious
     - Followers near weak inversion, g_m of 9 mS or more at ss_hot.
     - ac_a prints gm_follower_ms and fx_mhz at every corner: RESULT_R2
   * - R3
     - C_dum is MIM and the bench electrode is fixed, so a residual of plus or minus 0.1 pF
       closes a second loop through the driver.
     - serious
     - Band-pass driver, lower pole in range B, residual loop gain 0.2 or less above 80 MHz at
       plus or minus 10% and 6 dB of gain margin at plus or minus 20%.
     - stability benches print gm_feedthrough_db and t_feedthrough_80m. RESULT_R3
   * - R4
     - Constant-gm current grows hot and the resistive drops grow with it.
     - serious
     - Drops set at 125 C, headroom checked at ss_cold and ss_hot.
     - headroom bench at every corner, held by the project's headroom row: RESULT_R4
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
     - C2B is 22 pF. RESULT_R6
   * - R7
     - The gain spread is plus or minus 1.5 dB, which leaves 0.5 dB for mismatch and extraction.
     - minor
     - Z_A centred within 0.2 dB at tt.
     - RESULT_R7
   * - R8
     - Sink noise is 0.7/R_S per sink.
     - minor
     - Sinks budgeted at 0.7/R_S.
     - noise_a at every corner: RESULT_R8
   * - R9
     - Phase flatness at ss_hot is about 10.7 degrees.
     - minor
     - Restored by the R2 and R3 fixes.
     - phase_a at every corner: RESULT_R9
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
     - RESULT_C1
   * - C2
     - A bias that never starts passes the start-up row, because the settled current is
       compared with its own final value.
     - RESULT_C2

Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was worked as a concrete case, the plan was fixed, and the fix is covered by a row, a test or a recorded run. The last column gives what the first transistor cut showed. Figures marked sign-off come from the whole ``signoff run`` of the first cut on the schematic, the others from the named runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First cut
   * - R1
     - Sense bench, 10 samples at any corner: one sense device against 22 units with 10% area sigma per npn13G2 instance reads with a sigma near 8%.
     - high
     - Every unit, sense unit and the reference has its own ballast base resistor (about 7 VT at typical) and its own RF cap_cmim. Mismatch is budgeted from 10% per instance.
     - Row sense_error (10 samples at four corners); a 100-sample sense run at tt; a mismatch run of two unit currents.
     - Not enough. The sense row reads up to 8.1% (fast_cold, 10 samples a corner, sign-off). The 100-sample run at tt gave sigmas of 3.1% (stage 1) and 3.3% (stage 2) and a worst case of 11.6%, against the budget of about 1%. The mismatch run of two stage-2 units over 20 samples gave a ratio sigma of 4.5%, so the draws are per instance. The kit's area draw also moves beta at 1 mA per Nx (near ikf), and a base ballast does not degenerate that part. One unit alone reads 2.4% of sigma at a fixed base current and 3.3 to 3.8% with the ballast. Listed as open in signoff/pending.
   * - R2
     - slow_hot: tf up by 1.11 and by (398/300)^0.7, cje by 1.17, so about 3 dB a stage is lost and 18 dB at typical falls to 12 dB.
     - high
     - Designed for about 21 dB of S21 at typical, matching networks chosen against all four corners at once.
     - Rows s21, function, k and B1 of each stage at four corners.
     - S21 of 21.0 dB at typical and 13.7 dB at slow_hot, drive gain 13.5 dB at slow_hot, least k of stage 1 and stage 2 of 64.7 and 1.41 (sign-off). Units were kept at 1 mA per Nx, half the density of peak fT at 125 C, because the peak-fT density put the swing peak at ikf (see the design failures).
   * - R3
     - slow_hot at -5 dBm output with a tap ratio of 0.5: the law's VT error and one-instance detector pair put the reading 1.7 dB low.
     - high
     - Tap ratio near 0.5, detector and replica of eight interleaved instances each, VT taken at the die temperature from V(REF) in the tester's law, one offset fitted at 0 dBm at typical.
     - Row detector_error (10 samples at four corners).
     - Met on the schematic: 0.37 dB at tt, 0.92 dB at slow_hot, 0.79 dB at slow_cold and 0.59 dB at fast_cold, each the worst of 10 samples (sign-off). The fitted tap ratio and slope are effective values (0.41 and 1.2).
   * - R4
     - A hold node cannot both settle in 100 ps and ripple under 1 mV, and settled levels cost hours of CPU.
     - high
     - Hold time constant of about 44 ps with about 8 mV of ripple, averaged by the ATEST path; REF read once at zero drive; levels of 80 cycles.
     - A detector step run outside CI; the wall time of the whole CI run.
     - Step run at tt (``make review``): at -6.7 dBm out the reading rises to 33.9 mV within 0.2 ns of the step and then drifts by 1.7 mV over the level. At 8.5 dBm out, near OP1dB, it reaches 338.9 mV in 0.26 ns, peaks at 348.4 mV and then droops by 1% with the driver's own output. The detector bench takes 44 to 57 s of CPU a run and the whole sign-off run 6.1 minutes on 8 cores.
   * - R5
     - A 100 uA reference cannot mirror into whole units, so stage 2 idles near 3 mA.
     - high
     - IREF of 1 mA into one reference unit at unit density with the unit's own ballast, ratios in whole units.
     - Idle currents printed by the compress bench at every corner (from a transient).
     - Stage currents of 8.96 and 23.96 mA at typical, and from 8.93 to 8.99 mA and 23.84 to 24.22 mA over the four corners (sign-off, compress bench).
   * - R6
     - slow_cold at 2.375 V with a load line fixed at typical: OP1dB 5.6 to 6.6 dBm.
     - medium
     - Load line of about 45 ohm, stage 2 at 24 mA, X at about 0.9 V, choke and match losses budgeted.
     - Row op1db at slow_cold.
     - 9.2 dBm at slow_cold. The worst corner is slow_hot at 6.3 dBm (sign-off), with 0.3 dB of margin.
   * - R7
     - Stage 1 back-off at stage 2's OP1dB is 1.4 dB at typical and about 0 dB at slow_hot.
     - medium
     - Stage 1 at 9 mA with a load line of about 120 ohm.
     - The model bench, which prints each stage's back-off.
     - Not run: the model bench is not built yet and is open in signoff/pending. The stage-by-stage swing of one slow_hot sweep showed stage 2 compressing first.
   * - R8
     - A series L with R in parallel with a small L has Q falling as 1/f above 77 GHz, so k and B1 look better at 150 GHz than they are.
     - medium
     - A ladder coil with Q of 15 within 1 from 60 to 150 GHz and less loss below.
     - tests/test_coil.py, which runs ngspice on the coil and prints Q at 1, 10, 77 and 150 GHz.
     - Q of 5.0, 18.1, 15.1 and 15.0 at 1, 10, 77 and 150 GHz.

Review of the first transistor cut
----------------------------------

The first cut was reviewed by reading its cells, benches and waveforms, by recomputing its printed figures from the raw simulation output, and by runs that CI does not make (long compression levels, a finer S-parameter sweep, more mismatch draws and three crossing corners). The last column gives what the second cut showed, on the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Second cut
   * - V1
     - Sense bench with two sense units: the area draw moves beta too, and the base ballast does not degenerate beta, so the row read 8.1% at fast_cold.
     - high
     - Unit sigma measured against density at fast_cold first (doc/failures.md). The ballast cannot grow, because beta runs from about 200 at slow_hot to about 2200 at fast_cold. Each unit is now several Nx=1 instances sharing one ballast and capacitor (three in stage 1, two in stage 2), with two and four sense units, and the sense gates are sized for under 0.1 V at slow_hot.
     - Row sense_error (10 draws at four corners); ``make review`` (100 draws at tt and at fast_cold).
     - SENSE_RESULT
   * - V2
     - Compression at slow_hot with levels of 700 cycles: the output falls back as the ballasts pull the bias down, so the 40-cycle row overstates OP1dB.
     - high
     - Three attempts, recorded in doc/failures.md. The mean collector current returns to its quiescent value under steady drive, while a 40-cycle level reads the rectification's first rise. No attempt made the mean current rise in steady state, and the gap stays listed.
     - Row op1db (40 cycles, in CI); ``make steady`` (700 cycles at four corners, outside CI), with the drift of the last 100 cycles checked.
     - STEADY_RESULT
   * - V3
     - fast_cold: k dipped to 1.155 over 133 MHz near 75.15 GHz between 1 GHz points, and B1 was 0.005 to 0.015 at 1 GHz.
     - medium
     - The stability benches sweep at 50 MHz from 60 to 95 GHz and at 250 MHz elsewhere, the post script refuses a coarser sweep, and 2 kohm at RFOUT gives the output port some loss below the band. The common-base base wire, now modelled, made stage 2 regenerative, which the cascode-base bias's capacitance moved behind 5.8 ohm cured.
     - Rows k and B1 of each stage and of the driver, on the extracted core.
     - STAB_RESULT
   * - V4
     - ``.ci/run`` with only the system folders on PATH and an empty HOME: pip refuses to install into Debian's own Python.
     - medium
     - ``.ci/run`` makes a virtual environment under build/, installs numpy, pytest and klayout into it and puts it first on PATH, so the tests, the post scripts and the layout script all run on it.
     - One CI run on a clean clone with that PATH.
     - CI_RESULT
   * - V5
     - Each cascode-base bias carried 52 pF of MIM, about 200 units of 250 fF.
     - medium
     - 10 pF on CAS removed, the compensation cut to three 6.5 pF units behind 5.8 ohm and one 0.5 pF unit, 20 pF in four units against 52 pF in 208.
     - Row bias_loop_pm; pa_core's area and the times of DRC, LVS and extraction.
     - V5_RESULT
   * - V6
     - model/ holds the benches' measurement code, and detector_bench and detector_law import each other.
     - low
     - Belongs to the model's step, which moves the measurement code into its own package.
     - The model's step.
     - Not changed here.
   * - V7
     - The detector law's tap ratio and slope were fitted on the typical run, against the same error that the row judges.
     - medium
     - LAW_FIX
     - Row detector_error with that law.
     - LAW_RESULT
   * - V8
     - slow_hot: the top level still rose 0.45 dB per dB, so psat was the sweep's largest output.
     - low
     - The top level is now +4 dBm, and the compress bench prints psat_slope_db_per_db, the slope between its two top levels. A slope above 0.1 means that psat is the top level's output.
     - Stretch row psat and its slope.
     - PSAT_RESULT

Second review of the plan
-------------------------

A second reading of the plan and the specification raised five cases, none simulated by the reviewer. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result
   * - C1
     - The wire from each common-base base to its bypass is inside the core, and a capacitance-only extraction cannot show its inductance, which turns negative resistance at the emitter.
     - high
     - Each common-base base (CB1, CB2), its bypass and bias (CAS1, CAS2) and each stage's emitter strap (E1, E2) are core ports, joined in the driver through the drawn wire's estimate. The bypass units sit beside each base in the layout.
     - Rows k and B1 of each stage and the driver; sp_driver at tt with the wire swept.
     - Held. At tt the driver oscillated (k of -2431) with 5 pH and at fast_cold with 2.5 pH and 1.7 pH before the bias capacitance moved off CAS. Fixed.
   * - C2
     - Stage 2's row is about 150 um long, so each half of its base bus is about 75 pH and the end units see another amplitude and phase, which a capacitance-only extraction hides.
     - high
     - ROW_FIX
     - ROW_COVER
     - ROW_RESULT
   * - C3
     - The mirror's reference unit with its collector on IREF runs above BVCEO.
     - medium
     - None needed: the reference's collector sits below a cascode (xqc in bias_mirror) from the first cut, with its base on the cascode-bias string.
     - A transient operating point of the reference at the four corners, outside CI. The reference carries no carrier, so it is not in vce_peak_v.
     - Already handled. The reference's Vce is 0.85 V at tt and 0.71 to 0.95 V over the four corners, and the IREF pin sits at 1.75 to 1.94 V.
   * - C4
     - Forty-cycle levels end before the ballasted bases settle, so OP1dB is overstated.
     - high
     - As V2. The compress bench runs levels of any length and prints the output drift over the last 100 cycles of a long level, and ``make steady`` fails when a long level still moves by 0.02 dB or more.
     - ``make steady``; row op1db.
     - Held. Still open and listed in signoff/pending.
   * - C5
     - Signed error figures let a low sense reading or a stage that never starts pass a one-sided limit.
     - medium
     - The sense bench prints the larger magnitude of its two stages' errors, and the start-up bench the largest magnitude of its three currents' errors. The model's error is not built yet and takes the same rule.
     - Rows sense_error and startup.
     - Already handled in the first cut's benches; the fault tests/faults/sense_pulldown_on_d1.patch reads -29.5% at tt and is caught by sense_error.

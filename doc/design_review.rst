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
     - Met. At the driver's OP1dB, stage 1's output lies 9.9, 3.7, 6.1 and 13.4 dB below its own 1 dB point at tt, slow_hot, slow_cold and fast_cold, and stage 2 sets the driver's OP1dB at every corner (model bench of the sign-off run, extracted core).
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
     - Missed at fast_cold on both cores. On the present circuits the schematic core reads 6.59% at fast_cold (sample 4 of the row's 10 draws, ``make schematic``) and 4.07% at tt, and 100 draws give sigmas of 2.09% and 2.02% at fast_cold (1.42% and 1.27% at tt), with 4 of the 100 over 5% at fast_cold, so the 1.5% aim is missed. The extraction, which merges each unit's instances into one device, reads 5.84% at fast_cold in the sign-off run. The row is listed in signoff/pending with its best figure.
   * - V2
     - Compression at slow_hot with levels of 700 cycles: the output falls back as the ballasts pull the bias down, so the 40-cycle row overstates OP1dB.
     - high
     - Three attempts, recorded in doc/failures.md. The mean collector current returns to its quiescent value under steady drive, while a 40-cycle level reads the rectification's first rise. No attempt made the mean current rise in steady state, and the gap stays listed.
     - Row op1db (40 cycles, in CI); ``make steady`` (700 cycles at four corners, outside CI), with the drift of the last 100 cycles checked.
     - Not fixed. Levels of 700 cycles on the extracted core put the steady OP1dB 1.5 to 3.4 dB under the 40-cycle row, at 3.9 dBm at slow_hot, below the specification's 6 dBm. Listed in signoff/pending.
   * - V3
     - fast_cold: k dipped to 1.155 over 133 MHz near 75.15 GHz between 1 GHz points, and B1 was 0.005 to 0.015 at 1 GHz.
     - medium
     - The stability benches sweep at 50 MHz from 60 to 95 GHz and at 250 MHz elsewhere, the post script refuses a coarser sweep, and 2 kohm at RFOUT gives the output port some loss below the band. The common-base base wire, now modelled, made stage 2 regenerative, which the cascode-base bias's capacitance moved behind 5.8 ohm cured.
     - Rows k and B1 of each stage and of the driver, on the extracted core.
     - On the extracted core (CI's sign-off run): the least k is 7.29 for the driver, 1.50 for stage 1 and 1.40 for stage 2 (all at fast_cold), and the least B1 is 0.118. Stage 1 needed two more bypass units at its join (xbj1a, xbj1b in the driver) to reach k of 1.5 at fast_cold, where it read 0.89 with the first estimate of its base wire.
   * - V4
     - ``.ci/run`` with only the system folders on PATH and an empty HOME: pip refuses to install into Debian's own Python.
     - medium
     - ``.ci/run`` makes a virtual environment under build/, installs numpy, pytest and klayout into it and puts it first on PATH, so the tests, the post scripts and the layout script all run on it.
     - One CI run on a clean clone with that PATH.
     - One CI run on a clean clone with PATH holding only the system folders and an empty HOME: 140 tests passed, signoff/cisdrive77.toml ended in SIGNOFF OPEN with every failure listed, signoff/pa_core.toml in SIGNOFF PASS; ``make test`` took 881 s.
   * - V5
     - Each cascode-base bias carried 52 pF of MIM, about 200 units of 250 fF.
     - medium
     - 10 pF on CAS removed, the compensation cut to three 6.5 pF units behind 5.8 ohm and one 0.5 pF unit, 20 pF in four units against 52 pF in 208.
     - Row bias_loop_pm; pa_core's area and the times of DRC, LVS and extraction.
     - Each bias now holds 20.1 pF in four units. pa_core is 569.6 by 155.2 um (0.088 mm2, against 0.245 mm2 in the first drawing). DRC takes 15 s, LVS 2 s and extraction 2 s in ``signoff run signoff/pa_core.toml``. The least loop phase margin is 48.6 degrees (the mirror at fast_cold).
   * - V6
     - model/ holds the benches' measurement code, and detector_bench and detector_law import each other.
     - low
     - The measurement code (k and B1, compression, the wrdata reader, the loop gain, worst-corner picking, the detector bench and law) moved into its own package, measure/, and model/ holds the driver's model alone. The law's generation moved into measure/law_generate.py, and the follower's equation, which the law and the model share, into model/follower.py, so no two modules import each other and model/ imports nothing from measure/.
     - The Python tests, which import every module.
     - Fixed. The tests moved with their code into tests/measure/ and tests/model/.
   * - V7
     - The detector law's tap ratio and slope were fitted on the typical run, against the same error that the row judges.
     - medium
     - The law keeps its form and solves R - offset + VT ln(1 + R/V(REF)) = VT ln I0(A/VT) for the tap amplitude A, which carries the follower's rising current into its resistive sink. The tap ratio is the divider's, 0.512 from one AC run at tt, times the match's ratio of C4 to RFOUT, 1.236; VT comes from V(REF) at the die temperature. The offset at 0 dBm at tt is the only fitted constant, and ``make law`` writes it with the rest to measure/detector_law.json.
     - Row detector_error with that law.
     - Met on the extracted core: at most 0.80, 0.80, 0.99 and 0.96 dB at tt, slow_hot, slow_cold and fast_cold over 10 draws each (CI's sign-off run). At the crossing fast_hot_low it reads 1.63 dB, which is listed.
   * - V8
     - slow_hot: the top level still rose 0.45 dB per dB, so psat was the sweep's largest output.
     - low
     - The top level is now +4 dBm, and the compress bench prints psat_slope_db_per_db, the slope between its two top levels. A slope above 0.1 means that psat is the top level's output.
     - Stretch row psat and its slope.
     - Slope of 0.025 dB per dB at tt and 0.19 at slow_hot on the schematic, so at slow_hot psat (11.95 dBm on the extracted core in CI's run) is still the top level's output.

Second review of the plan
-------------------------

A second reading of the plan and the specification raised five cases, none simulated when they were raised. Each was run on the shortest bench that shows it.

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
     - Not built. The stage-2 row is 320 um long as drawn, with the mirror at its centre, and the core keeps one RF node for its base bus. Compact clusters with a branching feed, and each cluster's RF nodes as core ports, stay open.
     - Listed in signoff/pending.
     - Still open and listed. No run includes the inductance between units.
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
     - The sense bench prints the larger magnitude of its two stages' errors, and the start-up bench the largest magnitude of its three currents' errors. The model bench prints the magnitude of the model's OP1dB error.
     - Rows sense_error and startup.
     - Already handled in the first cut's benches; the fault tests/faults/sense_pulldown_on_d1.patch reads -29.5% at tt and is caught by sense_error.

Review of the chosen bias
-------------------------

After the core was drawn at its final unit counts, the chosen bias was read and run against steady-state OP1dB at the slow corners, the sense sigma at fast_cold, typical power, and every loop's phase margin and start-up, by a review that had no part in its design. The findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Result
   * - B1
     - Steady OP1dB at slow_hot is 3.90 dBm (limit 6 dBm) and 3.07 dB under the 40-cycle figure; the mean stage-2 current stays at 23.5 mA under steady drive against 25.3 mA in 40 cycles.
     - high
     - None that holds: a bias whose mean current rises with drive is not built (see V2).
     - Open, listed in signoff/pending.
   * - B2
     - ``make steady`` produced no table, because signoff stopped each long run at its 30-minute limit, and its script asked the 40-cycle runs for a drift figure that only long runs print.
     - medium
     - The compress bench now allows 120 minutes, and the script asks only the long runs for their drift, with its test data corrected.
     - Fixed. ``make steady`` ran all eight long levels at the four corners within the 120 minutes and printed its table: steady OP1dB of 6.89, 3.96, 6.16 and 9.99 dBm at tt, slow_hot, slow_cold and fast_cold. Three long levels still drift by 0.020 to 0.029 dB over their last 100 cycles, so the target ended with its failure status.
   * - B3
     - The cascode-base loop read 43.4 degrees at slow_cold on the extracted core, because the drawn wiring puts 12.7 fF on its 26 kohm node P.
     - high
     - P's load halved to 13 kohm (rhigh 4 um), in the schematic and the layout.
     - At least 57.4 degrees for both cascode-base loops at the four corners on the extracted core. CAS falls by 19 to 48 mV with it; the L divider was not retuned.
   * - B4
     - The mirror loop keeps 47.5 degrees at fast_cold, under the 55-degree target.
     - medium
     - A second 16 pF on IREF gave 64.7 degrees in a private copy of the cells; not applied.
     - Row met (at least 45 degrees).
   * - B5
     - The sense row fails on the extracted core (sigmas of 2.88% and 3.46% at fast_cold over 40 draws, worst 9.48%), because the extraction merges each unit's instances.
     - high
     - Separate ballasts for each instance, which would keep them apart in the extraction; not built.
     - Listed in signoff/pending.
   * - B6
     - In TEN_S2 test mode at slow_cold, the 5 kohm dump feed of stage 2 draws 0.33 mA and the cascode-base bias's shunt falls to 9 uA, and in 3 of 10 draws to nothing.
     - low
     - None yet; the effect on the sense reading is under 0.05%.
     - Row met (2.92% at slow_cold on the extracted core).
   * - B7
     - The dump-base feed drops about 100 mV at slow_hot, against 20 mV in the cell comments, so the sense collectors sit 128 to 144 mV under X.
     - low
     - None yet; to be chosen together with B6.
     - Open.
   * - B8
     - Stage 1's current spreads from 8.62 to 10.05 mA over the corners, because its instances run at two thirds of the reference's density.
     - low
     - None; the sense ratio is not affected.
     - Open.
   * - B9
     - Stage 2's ballast drops 143 mV (5.5 VT) at tt, under the 6 VT budget.
     - low
     - None yet.
     - Open.
   * - B10
     - Start-up, the sense gates (at most 98 mV of drop), the test-mode pull-downs and the helpers' headroom (Vce at least 1.17 V) were run at four corners and are clean.
     - none
     - None needed.
     - Checked.


Review of the drawn core
------------------------

The drawn core was reviewed by a CI run on a clean clone, by reading the cells, the extracted netlist and the pending list, and by runs that CI does not make (held-out sense draws and long compression levels). The findings, with what the next cut showed:

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result
   * - D1
     - Levels of 700 cycles at slow_hot: steady OP1dB 4.79 dBm on the schematic core and 3.96 dBm on the drawn core, against 7.72 dBm from the first 40 cycles; with every ballast cut to a hundredth, 9.46 dBm.
     - high
     - A common-mode feed for the ballasts was tried in five forms (design failures, "A common-mode feed for stage 2's ballasts"); none was kept. The compress bench now settles each level before it measures, so the row reads the steady figure.
     - Row op1db from settled levels; make steady.
     - The settled bench reads 4.84 dBm at slow_hot on the schematic core of the previous cut, against 4.79 dBm from 700 cycles. The best common-mode feed built in transistors gained 0.3 dB; a behavioural one with a gain of 20 on both stages gained about 2.5 dB. op1db and the steady figure stay in signoff/pending.
   * - D2
     - 30 held-out draws at fast_cold on the drawn core: 8.99% worst.
     - high
     - Single Nx=1 instances with a ballast each and more sense instances (9 of 27 in stage 1, 16 of 48 in stage 2), built with the clusters of D6; not kept in this cut (see D6).
     - Row sense_error; 100 draws at tt and fast_cold (make review).
     - On the clustered core's schematic, 30 draws at fast_cold gave sigmas of 1.84% (stage 1) and 1.50% (stage 2) and a worst error of 3.62%, and 10 draws met the row (3.61%). The committed row core still misses, and the row stays listed.
   * - D3
     - The extraction merges a unit's instances into one device with one area draw.
     - medium
     - Every instance with its own ballast and base node, so the extraction keeps it apart; built with D6 and not kept.
     - LVS of the drawn core; sense draws on both netlists.
     - The clustered core's LVS matched 308 devices instance for instance. The committed core still merges each unit's instances.
   * - D4
     - make screen misses five of eleven die defects.
     - medium
     - None in this cut; the defect patches were remade for the new cells.
     - make screen.
     - Not rerun; listed in signoff/pending.
   * - D5
     - detector_error 1.63 dB at fast_hot_low.
     - medium
     - None in this cut.
     - make crossings.
     - Not rerun; listed in signoff/pending.
   * - D6
     - Stage 2's 320 um row fed at its centre: each half of the bus about 75 pH, and every unit in parallel on the extraction.
     - medium
     - Four clusters of 12 instances in a 2 by 2 block, each with its own common-base device and bypass at the block's inner corners, its base, X, collector and common-base base as core ports, joined in the driver through star arms of 20, 10 and 5 pH.
     - Every S-parameter and compression row with the star in the netlist; the drawn distances against the arms.
     - Built and drawn: DRC clean, LVS matched, drawn distances from the block's centre of 19.6 um (bases), 7.5 um (collectors) and 3.5 um (common-base bases), within the arms, and with networks retuned for its extraction every S-parameter row met at four corners (S21 13.37 dB at slow_hot). Not kept in this cut, because its extracted netlist took about three times the row core's CPU time a carrier cycle (1.5 to 1.9 against 0.53 to 0.62 s with the machine equally loaded), which by estimate would have taken the sign-off run past CI's two hours, and its settled OP1dB at slow_hot was 3.53 dBm on the schematic. The design is kept apart for the next cut, and stage2_bus stays listed.

Review of the stage-bias plan
-----------------------------

A reviewer who had no part in the plan read it with the cells and worked cases by hand. The findings, with what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 16 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result
   * - S1
     - The mirror's loop holds the reference's current, so a reference on the compensated buses cancels the lift.
     - high
     - The reference on an uncompensated copy of the bus (attempts 3 and 5).
     - A settled level at slow_hot; row bias_loop_pm.
     - In attempt 5 VB0 moved 7 mV while VB2 rose 64 mV at -5 dBm of drive; the mirror's margin fell to 29 degrees at fast_cold with the copy's base resistor, one reason it was withdrawn. The committed mirror stays.
   * - S2
     - A phase margin cannot show a positive-feedback loop stable; with the bus capacitance inside the sensed current the loop passes one.
     - high
     - Judged by peak loop gain and a kick. The bus capacitance could not be kept outside the sensed current, because it is the ballasts' own.
     - The loop bench prints each loop's peak gain; a loop that never reaches one is judged by its peak alone.
     - Attempt 1 oscillated as the finding predicts; attempt 2's roll-off made the common mode settle in about 10 ns. No positive-feedback loop was kept.
   * - S3
     - Settled levels cost CPU time, and a short gate misses a slow tail.
     - high
     - Each level settles until its stage currents show 3.3 of their own time constants, the bench's own drift gate and time-constant check, make steady with windows 2.08 ns apart, and 40-cycle levels in the model bench, whose settled levels took the sign-off run past two hours. The levels run as decks side by side and the long transients use KLU, because a fixed 330 cycles a level, one level after another, took the sign-off run past CI's two hours.
     - Row op1db; make steady; CI's wall time.
     - The levels settled for 340 to 360 cycles at slow_hot, 540 to 580 at tt, 600 to 740 at slow_cold and 940 to 960 at fast_cold on the extracted core. At slow_hot the settled OP1dB was 3.98 dBm and make steady's second window 3.95 dBm. CI's wall time is in the README.
   * - S4
     - Typical power at OP1dB rises over 110 mW once the mean current rises with drive.
     - high
     - No bias that raises the mean current was kept, so the rest currents were not lowered.
     - Row dc_power from the settled bench.
     - See the sign-off run.
   * - S5
     - Odd modes between identical stage-2 clusters see no damping.
     - high
     - Rings of resistors between neighbouring clusters: 100 ohm between bases, 100 ohm between collectors and 10 ohm between common-base bases.
     - An S-parameter bench with ports between cluster bases and collectors, and a kick into one cluster's base; kept with the clustered core of D6.
     - k of the odd two-ports at least 31.8 at four corners on the clustered core's extraction after the retune (37.8 on its schematic before); without the rings k reads -1.38 at 96.3 GHz and the kick's odd part falls only 14.6 dB in 300 ps. The committed row core has no clusters and so no such modes.
   * - S6
     - A compensation of 0.7 gains only about 1.6 dB.
     - low
     - Measured instead: a behavioural common mode of 0.15 R_u/N gained about 1 dB (stage 2) to 1.5 dB (both stages) at slow_hot.
     - Attempt 4 in the design failures.
     - The estimate of 6.7 to 8 dBm for 0.8 to 0.85 was not reached; the stage compresses within about 1.3 VT of base swing while its mean current is held.

No bias was kept for layout, so the review of a chosen bias before layout was not run.

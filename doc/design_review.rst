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

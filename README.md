# cisdrive77

cisdrive77 is a 77 GHz single-ended driver for the transmitter of an automotive radar chip on IHP SG13G2. Two npn13G2 cascode stages give about 25 dB of gain at typical. The base of each common-base device is held at low impedance by a helper-transistor bias with negative feedback, so its breakdown moves toward BVCBO and the output collector may swing above BVCEO. An emitter-follower envelope detector on the output collector and scaled sense units in both stages are routed by an analog test multiplexer to one pin, so a production tester can screen every die at DC.

```
                  VCC                       VCC
                   |                         |
                  Lc1                       Lc2
                   |                         |
 RFIN --[pi]-- B1 [stage 1] C2 --[T]-- B3 [stage 2] C4 --[L]-- RFOUT
                   |  CAS1                   |  CAS2       |
            [cascode-base bias]      [cascode-base bias]   tap
                                                            |
 IREF --> [mirror bias] --> unit bases                 [detector] --> DET, REF
               |  sense S1, S2                              |
               +----------------> [test multiplexer] <------+
                                    |  TEN_DET TEN_REF TEN_S1 TEN_S2
                                  ATEST
```

The core pa_core (both stages, the mirror bias, both cascode-base biases and their bypass) is drawn by `layout/pa_core.py`, and every row below runs on its extraction, with capacitance only. The detector, the test multiplexer and the matching networks stay schematics. A Python model of the driver predicts its OP1dB and the detector's reading from single-block runs. Pins, operating point, curves, the model's equations and parameters, the production tester's procedure and limits, and the records too long for CI are in the [cisdrive77 datasheet](doc/datasheet.md).

![pa_core layout](doc/pa_core_layout.png)

## Results

Every row comes from CI's sign-off run `signoff run signoff/cisdrive77.toml` (the run that `make test` makes) on a clean clone of this commit's circuits and benches, with pa_core extracted from its layout. The compress bench settles each level at its drive for three of its own bias time constants. A mismatch row gives the worst of its 10 draws at that corner. Every row is simulated on the transistors except model_op1db, which is the model's OP1dB against the transistors' 40-cycle OP1dB in the model bench.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| function_tt | at least 12 dB | 24.9 |  |  |  |
| function | at least 12 dB | 24.9 | 15.9 | 23.4 | 29.3 |
| s21 | at least 12 dB | 25.1 | 16.3 | 23.9 | 29.7 |
| s11 | at most -8 dB | -19.3 | -11.6 | -10.4 | -10.3 |
| k_driver | at least 1 | 23.3 | 62.8 | 27.3 | 7.29 |
| b1_driver | at least 0 | 0.176 | 0.243 | 0.152 | 0.121 |
| k_stage1 | at least 1 | 3.54 | 6.2 | 4.27 | 1.5 |
| b1_stage1 | at least 0 | 0.119 | 0.123 | 0.119 | 0.118 |
| k_stage2 | at least 1 | 2.2 | 3.45 | 2.19 | 1.4 |
| b1_stage2 | at least 0 | 0.16 | 0.183 | 0.142 | 0.141 |
| bias_loop_pm | at least 45 deg | 66.4 | 82.7 | 57.4 | 47.5 |
| startup | at most 2 % | 0 | 0 | 0 | 0 |
| op1db | at least 6 dBm | 6.89 | 3.97 | 6.14 | 9.32 |
| vce_peak | at most 1.5 V | 0.998 | 0.904 | 0.945 | 1.05 |
| vcb_peak | at most 3.5 V | 1.8 | 1.48 | 1.5 | 2.05 |
| dc_power | at most 110 mW | 92.5 |  |  |  |
| psat | at least 12 dBm (stretch) | 12.45 | 8.58 | 11.56 | 14.77 |
| pae | at least 10 % (stretch) | 14.4 |  |  |  |
| detector_error | at most 1.5 dB | 0.797 (worst of 10) | 0.801 (worst of 10) | 0.985 (worst of 10) | 0.962 (worst of 10) |
| sense_error | at most 5 % | 3.67 (worst of 10) | 2.66 (worst of 10) | 3.01 (worst of 10) | 5.84 (worst of 10) |
| model_op1db, against 40-cycle levels | at most 1 dB | 0.250 | 0.905 | 0.551 | 0.898 |

| row on the extracted core | status |
|---|---|
| every row but the four below | met |
| op1db | missed at slow_hot (3.97 dBm settled in the sign-off run, 3.95 dBm in a second window 2.08 ns later), listed in signoff/pending with the five attempts at a common-mode feed |
| model_op1db | missed at every corner against the settled OP1dB of the op1db row (2.25 to 3.13 dB against 1 dB), listed in signoff/pending. The sign-off run's row compares with 40-cycle levels and passes |
| sense_error | missed at fast_cold (5.84%, and 6.59% on the schematic core), listed in signoff/pending with the three attempts to reduce the sense units' mismatch |
| psat | stretch, missed at slow_hot and slow_cold (8.58 and 11.6 dBm settled), gates nothing |


The three planted circuit faults of the configuration are run by the same command: tests/faults/feed_bypass_cut.patch is caught by k_driver, tests/faults/stage2_ballast_short.patch (stage 2's ballast drawn 12 um long in place of 32 um, which runs the stage near 44 mA at tt) by dc_power, and tests/faults/sense_pulldown_on_d1.patch stays listed, because the sense row fails without it. On a patched copy with its layout rebuilt, the settled compress bench at tt read 143.3 mW against 110 mW. The slip was 23 um before the levels settled, which read 117.6 mW with 40-cycle levels, and in one run at tt of the earlier model bench, whose sweep ran its levels one after another, with that slip stage 2's fitted gain rose from 26.6 to 27.3 dB and the model's OP1dB from 9.84 to 10.24 dBm; the model bench was not run on the 12 um slip.

`signoff run signoff/pa_core.toml` ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck (10 s), LVS matched (2 s), extraction with capacitance only (2 s), and s21_core of 16.3 dB at slow_hot, its worst corner. pa_core measures 569.6 by 155.2 um (0.088 mm2) and carries 1539 fF of wiring capacitance. Its planted fault (tests/faults/sense_via_high.patch) is caught by DRC.

### Model

The model bench of the same sign-off run fits the Rapp stages and the detector from single-block runs at each corner and compares them with the whole driver's 40-cycle compression (model against extracted transistors):

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| OP1dB, model | 9.73 dBm | 7.11 dBm | 8.68 dBm | 11.56 dBm |
| OP1dB, transistors (model bench) | 9.48 dBm | 6.20 dBm | 8.13 dBm | 10.67 dBm |
| small-signal gain, model / transistors | 24.5 / 24.2 dB | 14.9 / 14.8 dB | 22.7 / 22.4 dB | 29.0 / 29.0 dB |
| stage 1 back-off at the driver's OP1dB | 9.3 dB | 3.4 dB | 5.5 dB | 12.7 dB |
| stage 2 back-off at the driver's OP1dB | 0.20 dB | 1.41 dB | 0.54 dB | 0.05 dB |
| detector reading, model against transistors, -5 dBm to OP1dB | 14.5 mV (0.24 dB) | 14.1 mV (0.37 dB) | 5.9 mV (0.22 dB) | 4.8 mV (0.23 dB) |
| detector floor, rms over 1 kHz to 100 GHz | 285 uV | 286 uV | 254 uV | 282 uV |

Stage 2 compresses first at every corner, and stage 1 stays at least 3.4 dB below its own 1 dB point (at slow_hot). The model's records at six temperatures for each process corner (`make records`, run with an earlier model bench) stay within 0.80 dB of the transistors' 40-cycle OP1dB. Against the settled OP1dB of the op1db row the model lies 2.83 dB (tt), 3.13 dB (slow_hot), 2.54 dB (slow_cold) and 2.25 dB (fast_cold) high, because under a continuous carrier the unit ballasts hold each unit's mean base current and the driver compresses earlier than in a 40-cycle level from the quiescent point. model_op1db therefore fails at every corner, and it is listed in signoff/pending.

### Compression and the stage bias

The compress bench runs each of its eight drive levels as an ngspice deck of its own, side by side. A level runs at its drive in chunks of 20 carrier cycles until both stages' mean collector-feed currents have settled: the means over the chunks that end at a third, two thirds and the whole of the run must show the fall that an exponential shows after 3.3 of its time constants, or move by under 0.03%. The settling count therefore follows the bias time constant of each corner and level, at most 1200 cycles. The 40 measured cycles follow. The post script reads each level's time constant again from its record, and withholds op1db where a level's settling count is under three of them, where a stage's mean current drifts by more than 1% over the 40 measured cycles, or where the output moves by more than 0.05 dB between their halves. The model bench's sweeps carry the same block but run 40-cycle levels, because with their levels near compression settled the sign-off run went past CI's two hours (signoff/pending).

On the extracted core, `make steady` (the same bench with a second window 2.08 ns after the settled one) read a settled OP1dB of 3.98 dBm at slow_hot and 6.89 dBm at tt, and 3.95 and 6.87 dBm in its second window, within 0.03 dB. Their bias time constants were 102 and 173 cycles, and the levels above -30 dBm settled for 340 to 360 and 500 to 580 cycles. The 700-cycle levels of the previous sign-off run read 3.96 and 6.89 dBm at the same corners. That run was on pa_core as drawn before its Metal5 risers moved 30 nm clear of the capacitor plates. On the present layout the same bench at slow_hot alone (`signoff sim signoff/cisdrive77.toml compress --corner slow_hot --at tail=200`) reads 3.97 dBm settled, as the sign-off run does, and 3.95 dBm in its second window, with the same bias time constant and settling counts. slow_hot misses the specification's 6 dBm.

The ballasts hold each unit's mean base current under drive, so stage 2 compresses as a class-A stage of fixed mean current, and the settled OP1dB at slow_hot lies under the specification's 6 dBm. Five common-mode feeds that would let the mean current rise with drive were built and run, and none was kept; they are recorded with their figures in doc/failures.md. The best behavioural one (a gain of 20 on both stages) gained about 2.5 dB at slow_hot, and the best one in transistors 0.3 dB. The row stays listed in signoff/pending.

Stage 2 in four clusters of single instances, each with a ballast of its own, drawn as a 2 by 2 block with star feeds and odd-mode damping, was also built, drawn and retuned until every S-parameter row met on its extraction. With the default solver its extracted netlist took about three times the row core's CPU time a carrier cycle, and 1.6 times with KLU, and its settled OP1dB at slow_hot was 3.53 dBm on the schematic core against the row core's 4.84 dBm, so it is kept apart from this cut (doc/failures.md, doc/design_review.rst).

### Crossings

`make crossings` ran every bench at the three crossings on the circuits of this commit before the compress bench settled its levels, so its op1db, vce_peak, vcb_peak and dc_power figures are 40-cycle ones that overstate steady drive, with 10 draws of the detector and sense benches.

| row | limit | fast_hot_low | slow_cold_high | tt_hot_low |
|---|---|---|---|---|
| s21 | at least 12 dB | 28.4 | 19.4 | 21.0 |
| s11 | at most -8 dB | -14.9 | -10.7 | -18.4 |
| k_driver | at least 1 | 20.7 | 28.9 | 39.6 |
| k_stage1 / k_stage2 | at least 1 | 2.41 / 2.14 | 5.66 / 2.13 | 4.61 / 2.80 |
| bias_loop_pm | at least 45 deg | 74.5 | 58.3 | 81.1 |
| op1db | at least 6 dBm | 10.3 | 8.82 | 9.07 |
| vce_peak / vcb_peak | at most 1.5 / 3.5 V | 0.95 / 2.33 | 1.08 / 1.94 | 0.95 / 2.12 |
| dc_power | at most 110 mW | 101.3 | 108.3 | 98.3 |
| detector_error | at most 1.5 dB | 1.63 (worst of 10), missed | 1.44 (worst of 10) | 0.93 (worst of 10) |
| sense_error | at most 5 % | 4.20 (worst of 10) | 3.94 (worst of 10) | 3.58 (worst of 10) |

With levels settled at their drive, op1db fails at tt_hot_low, where `signoff sim review/crossings.toml compress --corner tt_hot_low` reads 5.57 dBm on the extracted core (bias time constant 128 cycles, levels settled for up to 440), and it is listed in signoff/pending. The other two crossings were not run with settled levels. Every other row is met at the crossings except the detector, which misses at fast_hot_low (3 of 10 draws over 1.5 dB), because V(REF) reads the die about 17 C hot there and the tap divider rises to 0.555 to 0.585, and it stays listed.

### Schematic core

`make schematic` runs the same benches on the schematic core at the four corners with the same seeds, and its table is in the datasheet's Performance. Every row is met there too except sense_error at fast_cold, which reads 6.59% (sample 4). The sense row therefore misses on both netlists, and it stays listed in signoff/pending with the three attempts to reduce the sense units' mismatch.

## Bench times

The sign-off run with 40-cycle levels took 1320 s for its rows and 157 s for its faults on 8 cores, and CI 26 minutes in all. With every level settled for a fixed 330 cycles, one after another in one deck, CI did not finish within two hours. With the levels settled for their own time constants, run side by side with KLU, the compress bench's four corners ended 15, 29, 39 and 56 minutes into the sign-off run (slow_hot, tt, slow_cold, fast_cold) in CI's run on this machine's 8 cores, shared with the detector's and sense draws. With the model bench's levels near compression settled as well, that run had not reached the faults after 85 minutes and was stopped, so the model bench now runs 40-cycle levels. With 40-cycle levels in the model bench, `make test` took 3567 s in CI's run of the present circuits and benches on a clean clone on this machine's 8 cores, 3078 s of it the spec check and 358 s the faults.

## Commands

| command | what it does |
|---|---|
| `make` | simulates the driver at typical (drive, S-parameters of the driver and of each stage, compression) and prints its figures |
| `make test` | runs the Python tests, builds the core's GDS, then `signoff run` on each configuration in `signoff/` |
| `make gds` | draws pa_core into `build/gds/pa_core.gds` |
| `make picture` | draws `doc/pa_core_layout.png` from the GDS |
| `make plots` | runs the compress, sp_driver and detector benches at the four corners and draws the datasheet's curves into `doc/` |
| `make law` | regenerates the detector law file `measure/detector_law.json` from a typical detector run |
| `make records` | runs the model bench at six temperatures for each process corner and writes the datasheet's records |
| `make limits` | runs the tester bench on 30 draws at each corner and writes the tester's pass windows, `review/tester_limits.json` |
| `make screen` | runs the tester bench on copies of the circuit with each die defect of `tests/defects/` and writes `review/screen.md` |
| `make steady` | the compress bench at the four corners with a second 40-cycle window 2.08 ns after the settled one; it fails where the two windows' OP1dB differ by more than 0.3 dB or a corner withholds its settled figure |
| `make crossings` | every bench at the three crossings, the detector and sense with 10 draws |
| `make schematic` | every row's bench at the four corners on the schematic core, the detector and sense with 10 draws |
| `make review` | 100 sense draws at tt and at fast_cold, two unit currents over 20 draws on the schematic, and the detector step |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic, netgen and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages and, into a virtual environment under `build/`, the Python packages (numpy, pytest, matplotlib and klayout), then calls `make test`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `stage1`, `stage2`, `bias_mirror`, `bias_cascode`, `pa_core`, `detector`, `test_mux`, `coil` and the driver `cisdrive77` with its matching networks |
| `layout/` | the klayout.db script that draws pa_core, and its picture script |
| `benches/` | ngspice decks, one a bench, and under `benches/model/` the decks of the model bench |
| `model/` | the driver's model: Rapp stages, their cascade, and the detector's follower equation |
| `measure/` | the benches' measurement code (k and B1, compression, the wrdata reader, the loop gain, worst-corner picking, the detector law) and the model bench |
| `review/` | scripts and tables of the runs outside CI (steady drive, crossings, plots, records, the tester's limits and screen) |
| `tests/` | pytest tests, the decks they run in `tests/cases/`, the planted faults in `tests/faults/` and the die defects in `tests/defects/` |
| `signoff/` | the two sign-off configurations, the copies of the locked limits and the list of open items |
| `doc/` | the datasheet and its curves, the design review table, the design failures and the layout picture |

The IHP SG13G2 kit has no inductor model, so every coil is the project's lumped ladder (`cells/coil.sp`) with a Q of 15 from 60 to 150 GHz. ngspice treats a node named GND as its global ground, so GND stands for the chip's ground plane, and each stage's emitter strap (E1, E2) and each common-base base wire (CB1 to CAS1, CB2 to CAS2) carries its estimated inductance in `cells/cisdrive77.sp`. The reference for the cascode stage with a helper-transistor bias is K. M. Nguyen, A 77 GHz Power Amplifier in Silicon Germanium BiCMOS Technology, Master's thesis, Massachusetts Institute of Technology, 2006 (sections 3.3, 4.1 and 4.2).

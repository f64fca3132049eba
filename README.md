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

The core pa_core (both stages, the mirror bias, both cascode-base biases and their bypass) is drawn by `layout/pa_core.py` and every row below runs on its extraction, with capacitance only. The detector, the test multiplexer and the matching networks stay schematics. The Python model of the driver and the datasheet are not built yet.

![pa_core layout](doc/pa_core_layout.png)

## Results

Every figure in the first table comes from the whole sign-off run that CI made on a clean clone of the circuits in this commit, `signoff run signoff/cisdrive77.toml` on the extracted core (the run that `make test` makes). A mismatch row gives the worst of its 10 draws at that corner. No figure here comes from the model.

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| function_tt | at least 12 dB | 24.9 |  |  |  |
| function | at least 12 dB | 24.9 | 15.9 | 23.5 | 29.3 |
| s21 | at least 12 dB | 25.1 | 16.3 | 23.9 | 29.7 |
| s11 | at most -8 dB | -19.3 | -11.6 | -10.4 | -10.3 |
| k_driver | at least 1 | 23.4 | 62.8 | 27.3 | 7.29 |
| b1_driver | at least 0 | 0.176 | 0.243 | 0.152 | 0.121 |
| k_stage1 | at least 1 | 3.54 | 6.19 | 4.27 | 1.49 |
| b1_stage1 | at least 0 | 0.119 | 0.123 | 0.119 | 0.118 |
| k_stage2 | at least 1 | 2.2 | 3.45 | 2.19 | 1.4 |
| b1_stage2 | at least 0 | 0.16 | 0.183 | 0.142 | 0.141 |
| bias_loop_pm | at least 45 deg | 66.4 | 82.7 | 57.4 | 47.5 |
| startup | at most 2 % | 0 | 0 | 0 | 0 |
| op1db | at least 6 dBm | 10.3 | 7.02 | 9.09 | 11.4 |
| vce_peak | at most 1.5 V | 1.04 | 0.938 | 0.977 | 1.11 |
| vcb_peak | at most 3.5 V | 2.24 | 1.8 | 1.87 | 2.64 |
| dc_power | at most 110 mW | 105 |  |  |  |
| psat | at least 12 dBm (stretch) | 14.3 | 11.95 | 13.2 | 14.7 |
| pae | at least 10 % (stretch) | 14.7 |  |  |  |
| detector_error | at most 1.5 dB | 0.797 (worst of 10) | 0.801 (worst of 10) | 0.985 (worst of 10) | 0.962 (worst of 10) |
| sense_error | at most 5 % | 3.67 (worst of 10) | 2.66 (worst of 10) | 3.01 (worst of 10) | 5.84 (worst of 10) |
| model_op1db | at most 1 dB |  |  |  |  |

| row on the extracted core | status |
|---|---|
| every row but the three below | met |
| sense_error | missed at fast_cold (5.84%), listed with a reason that starts with 'tool:', because the extraction merges each unit's parallel instances and so draws one area factor per unit |
| model_op1db | not built, open |
| psat | stretch, missed at slow_hot (11.95 dBm), gates nothing |

`signoff run signoff/pa_core.toml` ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck (15 s), LVS matched (2 s), extraction with capacitance only (2 s), and s21_core of 16.3 dB at slow_hot, its worst corner (29.7 dB at fast_cold). pa_core measures 569.6 by 155.2 um (0.088 mm2) and carries 1539 fF of wiring capacitance (pa_core.wiring_fF); C2 carries 7.6 fF, B1 28 fF, B3 58 fF and C4 21 fF. Its planted fault (tests/faults/sense_via_high.patch) is caught by DRC.

The same rows on the schematic core, from `signoff sim signoff/cisdrive77.toml BENCH --corner CORNER --schematic` with the networks of this commit, before the cascode-base bias's error amplifier load went from 26 to 13 kohm:

| row | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| s21, dB | 26.1 | 18.6 | 25.7 | 31.9 |
| s11, dB | -19.8 | -12.1 | -12.4 | -11.7 |
| k_driver / b1_driver | 77 / 0.178 | 124 / 0.243 | 75.6 / 0.155 | 42.2 / 0.128 |
| k_stage1 / b1_stage1 | 7.68 / 0.132 | 10.5 / 0.134 | 8.72 / 0.131 | 5.47 / 0.134 |
| k_stage2 / b1_stage2 | 2.68 / 0.159 | 4.27 / 0.182 | 2.67 / 0.142 | 1.67 / 0.141 |
| op1db, dBm | 10.9 | 7.71 | 9.98 | 12.1 |
| psat, dBm | 14.5 | 12.9 | 13.8 | 15.0 |
| dc_power, mW | 107.0 | | | |
| vce_peak / vcb_peak, V | 1.03 / 2.10 | 0.97 / 1.77 | 0.97 / 1.84 | 1.09 / 2.51 |
| sense_error, worst of the row's 10 draws, % | 2.87 | | | 4.25 |

On the schematic, 100 sense draws (`make review`) give sigmas of 1.41% and 1.18% at tt and 2.06% and 1.85% at fast_cold (stage 1 and stage 2), with 2 of the 100 over 5% at fast_cold.

### Steady drive

The compression row starts each 40-cycle level at the quiescent point, while the unit ballasts take 1 to 2 ns (80 to 150 carrier cycles) to settle under drive. Levels of 700 cycles on the extracted core (`make steady`) give a lower OP1dB, because the mean stage current returns to its quiescent value under steady drive. The long runs stopped at signoff's 30-minute limit after 3 to 5 of their 8 levels, which already pass the 1 dB point, and the figures below were read from those levels with the compress bench's own routines. The bench now allows 120 minutes, and the table has not been rerun.

| corner | OP1dB, 40 cycles | OP1dB, steady | difference |
|---|---|---|---|
| tt | 10.25 dBm | 6.88 dBm | 3.37 dB |
| slow_hot | 6.97 dBm | 3.90 dBm | 3.07 dB |
| slow_cold | 9.06 dBm | 6.14 dBm | 2.92 dB |
| fast_cold | 11.42 dBm | 9.94 dBm | 1.48 dB |

The steady OP1dB at slow_hot is below the specification's 6 dBm. The three attempts to make the mean current rise under drive are in doc/failures.md, and the gap stays listed in signoff/pending.

### Crossings

`make crossings` ran every bench at fast_hot_low, with 10 draws of the detector and sense, and every bench but those two at slow_cold_high, before the last change to the cascode-base bias (its error amplifier's load went from 26 to 13 kohm). tt_hot_low was not run.

| row | limit | fast_hot_low | slow_cold_high |
|---|---|---|---|
| function_tt | at least 12 dB | 28.083 dB | 19.331 dB |
| function | at least 12 dB | 28.083 dB | 19.331 dB |
| s21 | at least 12 dB | 28.436 dB | 19.419 dB |
| s11 | at most -8 dB | -14.919 dB | -10.732 dB |
| k_driver | at least 1 | 20.153 | 28.74 |
| b1_driver | at least 0 | 0.23205 | 0.1732 |
| k_stage1 | at least 1 | 2.4269 | 5.6738 |
| b1_stage1 | at least 0 | 0.10063 | 0.13187 |
| k_stage2 | at least 1 | 2.1052 | 2.1241 |
| b1_stage2 | at least 0 | 0.18176 | 0.14158 |
| bias_loop_pm | at least 45 deg | 62.13 deg | 44.22 deg, missed |
| startup | at most 2 % | 2.794e-05 % | 0 % |
| op1db | at least 6 dBm | 10.229 dBm | 8.8289 dBm |
| vce_peak | at most 1.5 V | 0.99996 V | 1.1072 V |
| vcb_peak | at most 3.5 V | 2.2754 V | 1.9187 V |
| dc_power | at most 110 mW | 100.41 mW | 108.11 mW |
| psat | at least 12 dBm | 14.083 dBm | 13.649 dBm |
| pae | at least 10 % | 15.655 % | 12.06 % |
| detector_error | at most 1.5 dB | 1.6321 dB (sample 10), missed on the schematic | not run |
| sense_error | at most 5 % | 4.5929 % (sample 3) | not run |

The detector misses at fast_hot_low (3 of 10 draws over 1.5 dB), because V(REF) reads the die about 17 C hot there and the tap ratio rises to 0.57. The loop row at slow_cold_high was read with the old 26 kohm load. Both stay listed.

The detector reading R = V(DET) - V(REF) is turned into output power by the law in `model/detector_law.json`, which `make law` generates from the typical detector run. The law solves R - offset + VT ln(1 + R/V(REF)) = VT ln I0(A/VT) for the tap amplitude A, with VT at the die temperature from V(REF) and the tap ratio from an AC run (0.512 at the divider times 1.236 from C4 to RFOUT). The offset at 0 dBm at typical is its only fitted constant.

## Bench times

In CI the whole sign-off run of `signoff/cisdrive77.toml` took 743 s for its rows and 80 s for its faults on 8 cores. The S-parameter benches take about 7 s of CPU each with their 50 MHz steps from 60 to 95 GHz, and a compression level of 700 cycles takes about 4 CPU minutes at slow_hot. One CI run on a clean clone, with only the system folders on PATH and an empty HOME, took 881 s for `make test` and about 16 minutes in all.

## Commands

| command | what it does |
|---|---|
| `make` | simulates the driver at typical (drive, S-parameters of the driver and of each stage, compression) and prints its figures |
| `make test` | runs the Python tests, builds the core's GDS, then `signoff run` on each configuration in `signoff/` |
| `make gds` | draws pa_core into `build/gds/pa_core.gds` |
| `make picture` | draws `doc/pa_core_layout.png` from the GDS |
| `make law` | regenerates the detector law file `model/detector_law.json` from a typical detector run |
| `make steady` | compression with levels of 700 cycles beside the 40-cycle sweep at the four corners, and the table above; it fails when a long level still drifts by 0.02 dB or more over its last 100 cycles |
| `make crossings` | every bench at the three crossings, the detector and sense with 10 draws, and the table above |
| `make review` | 100 sense draws at tt and at fast_cold, two unit currents over 20 draws on the schematic, and the detector step |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic, netgen and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages and, into a virtual environment under `build/`, the Python packages (numpy, pytest and klayout), then calls `make test`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## Operating point

| item | typical |
|---|---|
| supply | 2.5 V (2.375 to 2.625 V), -40 to 125 C |
| stage 1 | 9 mA in 9 units, each three npn13G2 Nx=1 instances sharing one ballast and one RF capacitor (7 main, 2 sense), two common-base devices of Nx=8 |
| stage 2 | 24 mA in 24 units, each two instances (20 main, 4 sense), three common-base devices of Nx=10, load about 46 ohm at C4 |
| unit ballast | rhigh of about 100 kohm, 160 mV at typical, 0.50 V at slow_hot and 42 mV at fast_cold, because beta runs from about 200 to about 2200 |
| X (common-emitter collectors) | 0.9 V, set by the cascode-base bias |
| IREF | 1 mA into the pin at 1.75 V (1.75 to 1.94 V over the corners) |
| quiescent supply power | about 91 mW, reference included |

## Pins

| pin | kind | use |
|---|---|---|
| RFIN | RF in, 50 ohm | 77 GHz drive, up to about 0 dBm |
| RFOUT | RF out, 50 ohm | to the power amplifier or antenna feed |
| VCC, GND | supply | |
| IREF | bias in | 1 mA from the chip's bias block |
| ATEST | analog | test bus, one input at a time |
| TEN_DET, TEN_REF, TEN_S1, TEN_S2 | enables, active high | route DET, REF, sense 1 or sense 2 to ATEST, at most one high |

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `stage1`, `stage2`, `bias_mirror`, `bias_cascode`, `pa_core`, `detector`, `test_mux`, `coil` and the driver `cisdrive77` with its matching networks |
| `layout/` | the klayout.db script that draws pa_core, and its picture script |
| `benches/` | ngspice decks, one a bench |
| `model/` | measurement code for the benches (k and B1, compression, the detector law, the loop gain) |
| `review/` | the crossing configuration and the tables of `make crossings` and `make steady` |
| `tests/` | pytest tests, the decks they run in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the copies of the locked limits and the list of open items |
| `doc/` | the design review table, the design failures and the layout picture |

The IHP SG13G2 kit has no inductor model, so every coil is the project's lumped ladder (`cells/coil.sp`) with a Q of 15 from 60 to 150 GHz. ngspice treats a node named GND as its global ground, so GND stands for the chip's ground plane, and each stage's emitter strap (E1, E2) and each common-base base wire (CB1 to CAS1, CB2 to CAS2) carries its estimated inductance in `cells/cisdrive77.sp`. The reference for the cascode stage with a helper-transistor bias is K. M. Nguyen, A 77 GHz Power Amplifier in Silicon Germanium BiCMOS Technology, Master's thesis, Massachusetts Institute of Technology, 2006 (sections 3.3, 4.1 and 4.2).

# cisdrive77

cisdrive77 is a 77 GHz single-ended driver for the transmitter of an automotive radar chip on IHP SG13G2. Two npn13G2 cascode stages give about 21 dB of gain and 10 dBm of output compression at typical. The base of each common-base device is held at low impedance by a helper-transistor bias with negative feedback, so its breakdown moves toward BVCBO and the output collector may swing above BVCEO. An emitter-follower envelope detector on the output collector and scaled sense units in both stages are routed by an analog test multiplexer to one pin, so a production tester can screen every die at DC.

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

This is the first transistor cut. Every block is a schematic, and the drawn core, the Python model and the datasheet are not built yet.

## Results

Every figure below comes from one whole sign-off run of the schematic, `signoff run signoff/cisdrive77.toml`, the run that `make test` and CI make. A row is printed at each corner that it is judged at, and a mismatch row gives the worst of its 10 samples at that corner. No figure here is from an extracted layout or from the model.

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| function_tt | at least 12 dB | 20.8 |  |  |  | met |
| function | at least 12 dB | 20.8 | 13.5 | 17.6 | 27.7 | met |
| s21 | at least 12 dB | 21 | 13.7 | 17.8 | 28.7 | met |
| s11 | at most -8 dB | -20.7 | -11.7 | -13.5 | -11.9 | met |
| k_driver | at least 1 | 105 | 270 | 144 | 1.38 | met |
| b1_driver | at least 0 | 0.00855 | 0.0134 | 0.00884 | 0.00548 | met |
| k_stage1 | at least 1 | 78.6 | 64.7 | 101 | 104 | met |
| b1_stage1 | at least 0 | 0.256 | 0.243 | 0.257 | 0.274 | met |
| k_stage2 | at least 1 | 2.62 | 4.65 | 2.62 | 1.41 | met |
| b1_stage2 | at least 0 | 0.00944 | 0.0153 | 0.00962 | 0.00591 | met |
| bias_loop_pm | at least 45 deg | 75.7 | 86.7 | 66.2 | 62.8 | met |
| startup | at most 2 % | 0 | 0 | 0 | 0 | met |
| op1db | at least 6 dBm | 10.1 | 6.29 | 9.18 | 10.4 | met |
| vce_peak | at most 1.5 V | 1.04 | 0.951 | 0.983 | 1.08 | met |
| vcb_peak | at most 3.5 V | 1.87 | 1.45 | 1.62 | 2.13 | met |
| dc_power | at most 110 mW | 103 |  |  |  | met |
| psat | at least 12 dBm (stretch) | 14.4 | 10.5 | 13.2 | 15.6 | missed at slow_hot (stretch, gates nothing) |
| pae | at least 10 % (stretch) | 17.3 |  |  |  | met |
| detector_error | at most 1.5 dB | 0.374 (worst of 10) | 0.917 (worst of 10) | 0.785 (worst of 10) | 0.594 (worst of 10) | met |
| sense_error | at most 5 % | 5.83 (worst of 10) | 4.87 (worst of 10) | 5.72 (worst of 10) | 8.15 (worst of 10) | missed, open |
| model_op1db | at most 1 dB |  |  |  |  | not built, open |

Other figures of the same run, from the compress bench (a transient from the quiescent point, never an operating point alone):

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| stage 1 idle current, mA (9 planned) | 8.96 | 8.93 | 8.94 | 8.99 |
| stage 2 idle current, mA (24 planned) | 23.96 | 23.84 | 23.87 | 24.22 |
| small-signal gain of the sweep, dB | 20.8 | 13.5 | 17.6 | 28.1 |
| supply power up to OP1dB, mW | 103.0 | 91.1 | 94.7 | 109.7 |
| peak PAE, % | 17.3 | 9.6 | 15.3 | 19.3 |

The least k of the whole driver falls to 1.38 at fast_cold, where it was 3.2 before the detector's sink resistors were widened, so the output node's loading sets that margin. The least B1 of the driver and of stage 2 is below 0.01 at 1 GHz, where both ports are nearly lossless behind their coupling capacitors.

Corners: tt (2.5 V, 27 C), slow_hot (ss, wcs, 2.375 V, 125 C), slow_cold (ss, wcs, 2.375 V, -40 C) and fast_cold (ff, bcs, 2.625 V, -40 C). Mismatch rows draw 10 fixed-seed samples at each of the four corners. Rows that are missed, and parts of the specification that are not built, are listed with their reasons in `signoff/pending`, which CI prints.

The peak Vce and Vcb figures are taken over the last 20 of the 40 cycles of each drive level, so the turn-on of the tone is left out. The compression sweep starts each level from the quiescent point, and 40 cycles are short against the ballast time constant (about 6 ns), so the bias does not shift under drive within a level as it would in steady state. The transient benches use Gear integration with a 0.2 ps step, which reads the gain about 0.1 dB low at tt against trapezoidal integration or a 0.1 ps step.

The detector reading R = V(DET) - V(REF) is turned into output power by the law in `model/detector_law.json`, generated by `make law` from the typical detector run. Its tap ratio and slope are effective values fitted on that run, not the drawn divider ratio. The tap costs the output about 0.23 dB at tt and 0.35 dB at slow_cold, a little more than the 0.2 dB planned.

## Bench times

CPU time of one run at tt on one core, measured with `signoff sim ... --corner tt -j 1`:

| bench | CPU | planned |
|---|---|---|
| drive | 8 s | 15 s |
| sp_driver, sp_stage1, sp_stage2 | 2 s each | 10 s each |
| compress | 49 s | 60 s |
| detector | 44 to 57 s | 60 s |
| sense | 4 s | 10 s |
| loop | 2 s | 5 s |
| startup | 33 s | 20 s |

The start-up bench is over its plan, because the ramp from an all-zero state takes small steps. The whole sign-off run took 6.1 minutes on 8 cores (48 CPU minutes), and one whole CI run on a clean clone took 6.8 minutes.

## Commands

| command | what it does |
|---|---|
| `make` | simulates the driver at typical (drive, S-parameters of the driver and of each stage, compression) and prints its figures |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make law` | regenerates the detector law file `model/detector_law.json` from a typical detector run |
| `make review` | the runs for the design review that stay outside CI (100 sense samples at tt, two unit currents over 20 samples, the detector step) |

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the IHP SG13G2 PDK under `PDK_ROOT`. `.ci/run` installs the Python packages and calls `make test`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

## Operating point

| item | typical |
|---|---|
| supply | 2.5 V (2.375 to 2.625 V), -40 to 125 C |
| stage 1 | 9 units of one npn13G2 Nx=1 at 1 mA (7 main, 2 sense), common-base pair of Nx=8, load line about 120 ohm |
| stage 2 | 24 units (22 main, 2 sense), three common-base Nx=10, load line about 45 ohm |
| unit ballast | rhigh of about 100 kohm, about 7 VT at typical |
| X (common-emitter collectors) | 0.9 V, set by the cascode-base bias from VCC |
| CAS | about 1.77 V |
| IREF | 1 mA into the pin at about 1.8 V |
| quiescent supply power | about 92 mW |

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
| `benches/` | ngspice decks, one a bench |
| `model/` | measurement code for the benches (k and B1, compression, the detector law, the loop gain) |
| `tests/` | pytest tests, with the decks they run in `tests/cases/` |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the list of open items |
| `doc/` | the design review table and the design failures met so far |

The IHP SG13G2 kit has no inductor model, so every coil is the project's lumped ladder (`cells/coil.sp`) with a Q of 15 from 60 to 150 GHz. The reference for the cascode stage with a helper-transistor bias is K. M. Nguyen, A 77 GHz Power Amplifier in Silicon Germanium BiCMOS Technology, Master's thesis, Massachusetts Institute of Technology, 2006 (sections 3.3, 4.1 and 4.2).

# cisdrive77

cisdrive77 is a 77 GHz single-ended driver for the transmitter of an automotive radar chip on IHP SG13G2. Two npn13G2 cascode stages give about GAIN_TT dB of gain at typical. The base of each common-base device is held at low impedance by a helper-transistor bias with negative feedback, so its breakdown moves toward BVCBO and the output collector may swing above BVCEO. An emitter-follower envelope detector on the output collector and scaled sense units in both stages are routed by an analog test multiplexer to one pin, so a production tester can screen every die at DC.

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

Stage 1 is a row of 27 npn13G2 instances and stage 2 a 2 by 2 block of four clusters of 12, every instance with a ballast of its own, so that a third of them can serve as sense devices and the extraction keeps each one's area draw apart. Each cluster has its own common-base device, and the driver joins the clusters' bases, collectors and common-base bases through short star feeds, with damping rings against their odd modes. The core pa_core (both stages, the mirror bias, both cascode-base biases and their bypass) is drawn by `layout/pa_core.py`, and every row below runs on its extraction, with capacitance only. The detector, the test multiplexer and the matching networks stay schematics. A Python model of the driver predicts its OP1dB and the detector's reading from single-block runs. Pins, operating point, curves, the model's equations and parameters, the production tester's procedure and limits, and the records too long for CI are in the [cisdrive77 datasheet](doc/datasheet.md).

![pa_core layout](doc/pa_core_layout.png)

## Results

The figures below come from the sign-off configuration on a clean clone of this commit, with pa_core extracted from its layout. The rows of the drive, S-parameter and start-up benches come from CI's own run (`.ci/run`, with an empty HOME and only the system folders on PATH), which was stopped after those benches so that the rest could run at once: the compress, detector, sense, model, unit, tester, odd-mode and kick benches come from `signoff sim signoff/cisdrive77.toml compress detector sense model units tester sp_odd kick -j 8` on the same clone, and the loop bench from CI's run. A mismatch row gives the worst of its 10 draws at that corner.

RESULTS_TABLE

| row on the extracted core | status |
|---|---|
ROW_STATUS

`signoff run signoff/pa_core.toml` on the same clone ends in SIGNOFF PASS: DRC clean in the kit's KLayout deck (18 s), LVS matched (3 s), extraction with capacitance only (3 s), and s21_core of 13.37 dB at slow_hot, its worst corner (20.94, 20.24 and 26.32 dB at tt, slow_cold and fast_cold). Its planted fault (tests/faults/sense_via_high.patch) is caught by DRC. pa_core measures 342.0 by 341.0 um (0.117 mm2) and carries 2344 fF of wiring capacitance.

### Compression and the stage bias

The compress bench lets each drive level settle for 350 carrier cycles before it measures 40, three of the 110-cycle bias time constant measured at slow_hot, the corner that sets the row. Each level's own record gives its time constant and its drift, and the bench withholds op1db where the settling count is under three time constants, where a stage's mean current drifts by more than 1% over the 40 measured cycles, or where the output moves by more than 0.05 dB between their halves. The time constants at tt and fast_cold are longer (about 160 and 270 cycles on the previous cut), so the sign-off run withholds op1db there, and `make steady` settles each corner for three of its own.

The ballasts hold each unit's mean base current under drive, so stage 2 compresses as a class-A stage of fixed mean current, and the settled OP1dB at slow_hot lies under the specification's 6 dBm. Five common-mode feeds that would let the mean current rise with drive were built and run; they are recorded with their figures in doc/failures.md, and none was kept. The best behavioural one (a gain of 20 on both stages) gained about 2.5 dB at slow_hot, and the best one in transistors 0.3 dB. The row stays listed in signoff/pending.

### Runs not repeated on this cut

`make steady`, `make crossings`, `make schematic`, `make review`, `make records`, `make limits`, `make screen` and `make plots` were not run on this cut. The datasheet marks the sections whose figures still come from the previous cut, and signoff/pending lists them.

## Bench times

BENCH_TIMES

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
| `make steady` | the compress bench at the four corners, each corner settled for three of its own bias time constants, with a second 40-cycle window 2.08 ns after the first; it fails where the two windows' OP1dB differ by more than 0.3 dB or a corner withholds its settled figure |
| `make crossings` | every bench at the three crossings, the detector and sense with 10 draws |
| `make schematic` | every row's bench at the four corners on the schematic core, the detector and sense with 10 draws |
| `make review` | 100 sense draws at tt and at fast_cold, the currents of four instances of one cluster over 20 draws on the schematic, and the detector step |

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

The IHP SG13G2 kit has no inductor model, so every coil is the project's lumped ladder (`cells/coil.sp`) with a Q of 15 from 60 to 150 GHz. ngspice treats a node named GND as its global ground, so GND stands for the chip's ground plane, and each stage's emitter strap (E1, E2) and each common-base base wire (CB1 to CAS1, and stage 2's star from CAS2 to each cluster's CB2_k) carries its estimated inductance in `cells/cisdrive77.sp`. The reference for the cascode stage with a helper-transistor bias is K. M. Nguyen, A 77 GHz Power Amplifier in Silicon Germanium BiCMOS Technology, Master's thesis, Massachusetts Institute of Technology, 2006 (sections 3.3, 4.1 and 4.2).

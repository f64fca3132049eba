# cisdrive77 datasheet

cisdrive77 is a 77 GHz single-ended driver for the transmitter of an automotive radar chip on IHP SG13G2. Two npn13G2 cascode stages give 25 dB of gain and about 7 dBm of output at 1 dB of compression at typical, into 50 ohm. The base of each common-base device is held at low impedance by a helper-transistor bias with negative feedback, so the output collector may swing above BVCEO. An emitter-follower envelope detector on the output collector and scaled sense units in both stages are routed by an analog test multiplexer to one pin, so a production tester can screen every die with DC equipment alone.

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

The core pa_core holds both stages, the mirror bias with its sense units and both cascode-base biases with their bypass. It is drawn (0.088 mm2) and every figure marked extracted comes from its layout as Magic extracts it, with capacitance only. The matching networks, the detector and the test multiplexer are schematics.

![pa_core layout](pa_core_layout.png)

## Pins

| pin | kind | level | use |
|---|---|---|---|
| RFIN | RF in | 50 ohm, up to about 0 dBm | 77 GHz drive |
| RFOUT | RF out | 50 ohm | to the power amplifier or antenna feed |
| VCC | supply | 2.375 to 2.625 V | every block |
| GND | ground | 0 V | chip ground plane |
| IREF | bias in | 1 mA into the pin, at 1.75 to 1.94 V at the four corners of Operating point, lower at 125 C with typical or fast transistors | reference from the chip's bias block |
| ATEST | analog | 0 to VCC | test and monitor bus, one input at a time |
| TEN_DET, TEN_REF, TEN_S1, TEN_S2 | enables | 0 or VCC, active high | route DET, REF, sense 1 or sense 2 to ATEST, at most one high |

## Operating point

| item | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| supply | 2.5 V, 27 C | 2.375 V, 125 C | 2.375 V, -40 C | 2.625 V, -40 C |
| stage 1 current | 9.03 mA | 8.62 mA | 8.79 mA | 10.05 mA |
| stage 2 current | 24.08 mA | 23.90 mA | 24.05 mA | 24.34 mA |
| supply power, zero drive to OP1dB, largest | 104.6 mW | 93.7 mW | 95.5 mW | 116.9 mW |

The stage currents are read at the collector feeds at the lowest level (-30 dBm), and the power includes the reference, from the compress bench of the sign-off run (extracted core). The specification holds DC power at typical (at most 110 mW), and the fast_cold figure is given for the supply's design. The typical figure meets the specification but lies above the 98 mW that the architecture budgets at OP1dB; these figures come from the 40-cycle levels of the previous sign-off run. Stage 1 has 9 units of three npn13G2 Nx=1 instances (7 main, 2 sense) and two common-base devices of Nx=8. Stage 2 has 24 units of two instances (20 main, 4 sense) and three common-base devices of Nx=10. The common-emitter collectors sit at 0.9 V, held by the cascode-base biases.

The supply currents at zero drive with every enable low come from the tester bench on the extracted core (`make limits`, nominal dies). The rest is what the two stages do not draw: the mirror's reference and helpers, both cascode-base biases and the detector.

| item | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| VCC current | 36.00 mA | 35.42 mA | 35.23 mA | 37.47 mA |
| of which outside the stages | 3.00 mA | 2.83 mA | 2.56 mA | 3.44 mA |
| IREF pin voltage at 1 mA | 1.754 V | 1.884 V | 1.944 V | 1.753 V |
| quiescent power, IREF included | 91.8 mW | 86.0 mW | 85.6 mW | 100.1 mW |

## Performance

Every row of the specification, with its limit, at each corner on the extracted core, on the schematic core and, for OP1dB, from the model. A mismatch row gives the worst of its 10 draws at that corner. dc_power, function_tt and pae are set at typical alone.

### Extracted core

Every row comes from CI's sign-off run `signoff run signoff/cisdrive77.toml` (the run that `make test` makes) on a clean clone of this commit's circuits and benches, with pa_core extracted from its layout. The compress bench settles each level at its drive for three of its own bias time constants. A mismatch row gives the worst of its 10 draws at that corner. Every row is simulated on the transistors except model_op1db, which is the model's OP1dB against the transistors' 40-cycle OP1dB in the model bench. Against the settled OP1dB of the op1db row it fails at every corner (see Model).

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

### Schematic core

From `make schematic`, the same benches with `--schematic` and the same seeds. It ran before the compress bench settled its levels, so its compression rows (op1db to pae) are 40-cycle figures. The detector bench at fast_cold and the model bench at fast_cold were run again after their top and bottom levels were widened, because the schematic core's 31.8 dB of gain at fast_cold left four detector draws short of 1 dB of compression and the model bench's lowest level above -5 dBm of output (`signoff sim signoff/cisdrive77.toml detector --corner fast_cold --schematic --samples 10` and the same for `model`).

| row | limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| function | at least 12 dB | 25.7 | 18.3 | 25.4 | 30.9 |
| s21 | at least 12 dB | 26.0 | 18.5 | 25.7 | 31.8 |
| s11 | at most -8 dB | -19.8 | -12.1 | -12.4 | -11.7 |
| k_driver / b1_driver | at least 1 / 0 | 77.3 / 0.178 | 127 / 0.243 | 75.8 / 0.155 | 42.2 / 0.126 |
| k_stage1 / b1_stage1 | at least 1 / 0 | 7.66 / 0.132 | 10.5 / 0.134 | 8.70 / 0.131 | 5.46 / 0.134 |
| k_stage2 / b1_stage2 | at least 1 / 0 | 2.70 / 0.159 | 4.33 / 0.182 | 2.67 / 0.142 | 1.68 / 0.141 |
| bias_loop_pm | at least 45 deg | 77.0 | 86.7 | 78.9 | 48.6 |
| startup | at most 2 % | 0 | 0 | 0 | 0 |
| op1db | at least 6 dBm | 10.97 | 7.74 | 10.06 | 12.27 |
| vce_peak / vcb_peak | at most 1.5 / 3.5 V | 1.03 / 2.51 | 0.92 / 1.81 | 0.95 / 1.86 | 1.06 / 2.53 |
| dc_power | at most 110 mW | 107.4 | | | |
| psat (stretch) | at least 12 dBm | 14.7 | 13.1 | 13.9 | 15.1 |
| pae (stretch) | at least 10 % | 16.8 | | | |
| detector_error | at most 1.5 dB | 0.74 | 0.73 | 0.98 | 0.89 |
| sense_error | at most 5 % | 4.07 | 3.09 | 3.53 | 6.59, missed |
| model_op1db, against 40-cycle levels | at most 1 dB | 0.04 | 0.24 | 0.23 | 0.49 |

On the schematic the sense row misses at fast_cold (sample 4, stage 1), which the extracted core misses too (5.84%, sample 1). It is listed in the project's open items with the three attempts to reduce the sense units' mismatch. The least bias-loop margin, 48.6 deg at fast_cold (the mirror helper), meets the row but not the 55 deg aimed at.

### Model

The model's OP1dB against the transistors' at each corner is in Model, and its records over temperature are in Records.

### Steady drive

The table below comes from the 40-cycle row of the previous sign-off run and its levels of 700 cycles. The compress bench now lets each level settle at its drive before it measures 40 cycles, so the op1db row reads the settled figure; see the README's Compression and the stage bias for its figures.

The op1db row starts each 40-cycle level at the quiescent point, while the unit ballasts take 1 to 2 ns (80 to 150 carrier cycles) to settle under drive. Levels of 700 cycles on the extracted core (`make steady`, all eight levels at the four corners) give a lower OP1dB, because each unit's ballast returns the mean stage current to its quiescent value under steady drive.

| corner | OP1dB, 40 cycles | OP1dB, steady | difference | Psat, steady | DC power, 40 cycles | DC power, steady | drift over the last 100 cycles |
|---|---|---|---|---|---|---|---|
| tt | 10.28 dBm | 6.89 dBm | 3.39 dB | 12.46 dBm | 105.0 mW | 92.4 mW | 0.020 dB |
| slow_hot | 7.02 dBm | 3.96 dBm | 3.07 dB | 8.71 dBm | 94.2 mW | 86.2 mW | 0.001 dB |
| slow_cold | 9.09 dBm | 6.16 dBm | 2.93 dB | 11.69 dBm | 95.7 mW | 87.1 mW | 0.024 dB |
| fast_cold | 11.45 dBm | 9.99 dBm | 1.46 dB | 14.79 dBm | 117.2 mW | 106.6 mW | 0.029 dB |

The steady OP1dB at slow_hot (3.96 dBm) is below the specification's 6 dBm. The op1db row now reads settled levels and fails at slow_hot, as listed. Three long levels still drift by 0.020 to 0.029 dB over their last 100 cycles, at or just over the 0.02 dB that `make steady` takes as settled, so the target ended with its failure status, and those figures may fall by a few hundredths of a dB more.

### Crossings

From `make crossings` on the extracted core, every bench once and the detector and sense benches with 10 draws. It ran before the compress bench settled its levels, so the op1db, vce_peak, vcb_peak, dc_power, psat and pae cells are 40-cycle figures that overstate steady drive.

| row | limit | fast_hot_low | slow_cold_high | tt_hot_low |
|---|---|---|---|---|
| function | at least 12 dB | 28.0 | 19.3 | 20.9 |
| s21 | at least 12 dB | 28.4 | 19.4 | 21.0 |
| s11 | at most -8 dB | -14.9 | -10.7 | -18.4 |
| k_driver / b1_driver | at least 1 / 0 | 20.7 / 0.232 | 28.9 / 0.173 | 39.6 / 0.236 |
| k_stage1 / b1_stage1 | at least 1 / 0 | 2.41 / 0.101 | 5.66 / 0.132 | 4.61 / 0.121 |
| k_stage2 / b1_stage2 | at least 1 / 0 | 2.14 / 0.182 | 2.13 / 0.142 | 2.80 / 0.183 |
| bias_loop_pm | at least 45 deg | 74.5 | 58.3 | 81.1 |
| startup | at most 2 % | 0 | 0 | 0 |
| op1db | at least 6 dBm | 10.34 | 8.82 | 9.07 |
| vce_peak / vcb_peak | at most 1.5 / 3.5 V | 0.95 / 2.33 | 1.08 / 1.94 | 0.95 / 2.12 |
| dc_power | at most 110 mW | 101.3 | 108.3 | 98.3 |
| psat / pae (stretch) | at least 12 dBm / 10 % | 14.3 / 16.3 | 13.8 / 12.3 | 13.6 / 13.2 |
| detector_error | at most 1.5 dB | 1.63, missed | 1.44 | 0.93 |
| sense_error | at most 5 % | 4.20 | 3.94 | 3.58 |

With levels settled at their drive, op1db fails at tt_hot_low, where `signoff sim review/crossings.toml compress --corner tt_hot_low` reads 5.57 dBm on the extracted core. The other two crossings were not run with settled levels. The detector misses at fast_hot_low, where 3 of the 10 draws exceed 1.5 dB. V(REF) reads the die about 17 C hot there, and the tap divider rises to 0.555 to 0.585 against the law's 0.512. It is listed in the project's open items.

## Curves

![compression](compression.png)

Output power and transducer gain at 77 GHz against the available power at RFIN, with each corner's OP1dB marked, from the compress bench at the four corners on the extracted core (`make plots`), run before the bench settled its levels, so each level lasted 40 carrier cycles from the quiescent point and the curves overstate compression under steady drive (see Steady drive). `make plots` was not run again with the settled bench.

![S-parameters](sparameters.png)

S21, S11 and S22 of the whole driver from 50 to 100 GHz, and the Rollett stability factor k from 1 to 150 GHz, from the sp_driver bench at the four corners on the extracted core (`make plots`).

![detector](detector.png)

Detector reading R = V(DET) - V(REF) against output power, with the tester's law at each corner's own V(REF), and the law's error within the specification's 1.5 dB band from -5 dBm to OP1dB, from the detector bench at the four corners on the extracted core (`make plots`, nominal, no mismatch).

## Detector

The detector reading R = V(DET) - V(REF) is read at ATEST in two steps, REF once at zero drive and DET under drive. The tester's law turns R into output power. It solves R - offset + VT ln(1 + R/V(REF)) = VT ln I0(A/VT) for the tap amplitude A, with VT at the die temperature estimated from V(REF), and the tap ratio 0.633 (0.512 at the divider from one AC run, times 1.236 from C4 to RFOUT). The offset at 0 dBm at typical is its only fitted constant. The law's constants are generated into `measure/detector_law.json` by `make law`. The zero-drive reading DET - REF spreads from die to die with a sigma of 1.2 to 2.1 mV over the corners (30 tester draws a corner on the schematic core), above the 1.3 mV that the followers were sized for, and the detector row still holds with it.

| constant | value |
|---|---|
| tap divider | 0.5117 |
| C4 to RFOUT | 1.2364 |
| offset | -14.9 mV |
| V(REF) at 27 C | 0.7931 V |
| dV(REF)/dT | -0.806 mV/K |

## Model

The Python model in `model/` predicts the driver's OP1dB and the detector's reading at one corner from single-block runs at that corner. The command bench `model` (`measure/model_bench.py`) makes those runs on the extracted core through the kit's corner header, fits the model, runs the whole driver's compression on the same netlist, and prints the model against the transistors. The model matches the 40-cycle sweep within 0.90 dB but lies 2.25 to 3.13 dB above the settled OP1dB of the op1db row, so model_op1db fails at every corner.

### Equations

Each stage is a Rapp curve, with small-signal voltage gain G, saturated output amplitude Vsat and knee sharpness p:

    Vout = G Vin / (1 + (G Vin / Vsat)^(2p))^(1/(2p))

Its output at 1 dB of compression is Vsat (10^(p/10) - 1)^(1/(2p)) 10^(-1/20). The two stages cascade at the interstage split, the node T3 between the T match's last coil and stage 2's coupling capacitors:

    a_in = sqrt(2 * 50 ohm * Pavs),   V_split = R1(a_in),   V_out = R2(V_split),   Pout = V_out^2 / (2 * 50 ohm)

Stage 1 is fitted to a run from 50 ohm at RFIN to the split, where it is loaded by stage 2's small-signal input impedance at 77 GHz. Stage 2 is fitted to a run driven at the split through stage 1's output impedance at 77 GHz, its input taken as the split voltage that the source gives across stage 2's small-signal input, E |Z_in2 / (Z_out1 + Z_in2)|. Both impedances come from one AC run with a 1 A probe at each side of the split in turn (the other side open). The split is a low-impedance node (2 to 20 ohm), so 50 ohm ports there would give each stage a wrong load line.

The detector is the follower's equation with two fitted constants, the share k of the collector's amplitude that reaches the follower's bases and an offset:

    R = offset + S,   S + VT ln(1 + S / V(REF)) = VT ln I0(k A_c / VT),   A_c = m A_out

m is the collector's amplitude per volt at RFOUT, from the lowest level of stage 2's run, and VT is taken at the corner's temperature. k and the offset are fitted to the detector alone, its tap driven at ten amplitudes from 0.1 to 2 V, over the levels from -6 dBm output to 1 dB past the model's OP1dB. The floor is the rms noise of R from .noise at zero drive, integrated from 1 kHz to 100 GHz, which covers the hold capacitor's whole band, because ngspice's devices make no noise in transient. A DC meter reads far less.

### Model against the transistors

From the model bench of the sign-off run `signoff run signoff/cisdrive77.toml` on the extracted core. The transistors' OP1dB is the same bench's own 40-cycle sweep of the whole driver, twelve levels from -40 to +4 dBm, each a deck of its own that starts at the quiescent point, run side by side. The model's is read from its continuous curve.

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| OP1dB, model | 9.73 dBm | 7.11 dBm | 8.68 dBm | 11.56 dBm |
| OP1dB, transistors | 9.48 dBm | 6.20 dBm | 8.13 dBm | 10.67 dBm |
| op1db_error_db against the 40-cycle sweep (row model_op1db, at most 1 dB) | 0.25 dB | 0.90 dB | 0.55 dB | 0.90 dB |
| small-signal gain, model | 24.5 dB | 14.9 dB | 22.7 dB | 29.0 dB |
| small-signal gain, transistors | 24.2 dB | 14.8 dB | 22.4 dB | 29.0 dB |
| stage 1 output below its own 1 dB point, at the driver's OP1dB | 9.3 dB | 3.4 dB | 5.5 dB | 12.7 dB |
| stage 2 output below its own 1 dB point, at the driver's OP1dB | 0.20 dB | 1.41 dB | 0.54 dB | 0.05 dB |
| stage 1 compression at the driver's OP1dB | 0.07 dB | 0.37 dB | 0.18 dB | 0.03 dB |
| stage 2 compression at the driver's OP1dB | 0.93 dB | 0.63 dB | 0.82 dB | 0.97 dB |
| stage 1's output and stage 2's input impedance at the split, magnitude | 6.7 / 2.6 ohm | 2.9 / 3.0 ohm | 3.1 / 2.8 ohm | 20.1 / 2.1 ohm |
| worst Rapp fit residual, stage 1 / stage 2 | 0.11 / 0.14 dB | 0.05 / 0.03 dB | 0.12 / 0.11 dB | 0.12 / 0.11 dB |
| detector reading, model against transistors, -5 dBm to OP1dB | 14.5 mV | 14.1 mV | 5.9 mV | 4.8 mV |
| the same through the tester's law | 0.24 dB | 0.37 dB | 0.22 dB | 0.23 dB |
| detector floor, rms | 285 uV | 286 uV | 254 uV | 282 uV |
| the floor as a power error at -5 dBm | 0.04 dB | 0.05 dB | 0.03 dB | 0.03 dB |

Stage 2 sets the driver's OP1dB at every corner. Stage 1 is backed off by at least 3.4 dB (slow_hot), as the stage sizing intended. The stages' compression adds to exactly 1 dB at the driver's OP1dB, because both are Rapp curves in cascade. The model's small-signal gain sits up to 0.4 dB above the transistors' (tt and slow_cold). The single-stage runs terminate the split with each side's impedance at the carrier alone, so the harmonics there see another load than in the driver, but that cause was not separated from others by a run.

The fitted parameters at each corner are in Records.

## Production test

The DC screen rejects a die whose bias, sense units, detector or test multiplexer is broken, with DC equipment alone and no RF source. It reads the supply current, the IREF pin voltage, the two sense currents and the detector's two outputs through ATEST, one at a time. It measures neither gain nor output power nor the detector's response to RF. Every figure here comes from the tester bench (`benches/tester.sp`, the bench `tester` of the sign-off configuration) in ngspice with the kit's models, which applies exactly the procedure below with the same sources and loads. None comes from a tester or a die.

### Equipment

| pin | tester resource | setting |
|---|---|---|
| VCC | supply with current measurement | 2.5 V (the pass limits cover 2.375 to 2.625 V through the corners) |
| GND | ground | |
| IREF | current source with voltage measurement | 1 mA into the pin; the bench puts 1 Mohm across the source |
| RFIN | 50 ohm to ground | no RF source |
| RFOUT | 50 ohm to ground | |
| ATEST | force and measure unit behind a relay, and a voltmeter | forced to 1.0 V through about 5 ohm, measuring current, for the sense readings; open (the voltmeter alone, modelled as 0.3 pF and 1 Mohm) for REF and DET |
| TEN_S1, TEN_S2, TEN_REF, TEN_DET | four logic drivers, each through 1 kohm | 0 V or VCC, edges of 100 ps in the bench |

### Procedure

Every enable stays low except the one that a step raises, and each enable goes low before the next one rises.

1. Connect RFIN and RFOUT to 50 ohm, drive all four enables low and leave ATEST open. Apply VCC and 1 mA into IREF. (The bench starts from the operating point with both applied; the power-up ramp is not part of it.)
2. Wait for the die to settle, then read the supply current (`idd_ma`) and the IREF pin voltage (`iref_pin_v`).
3. Close the ATEST relay with the force at 1.0 V. Raise TEN_S1. Wait, then read the current into ATEST: sense 1 (`isense1_ua`). Lower TEN_S1.
4. With ATEST still held at 1.0 V, raise TEN_S2. Wait, then read the current into ATEST: sense 2 (`isense2_ua`). Lower TEN_S2.
5. Open the ATEST relay. Raise TEN_REF. Wait, then read V(ATEST): REF (`ref_v`). Lower TEN_REF.
6. With ATEST open, raise TEN_DET. Wait, then read V(ATEST): DET at zero drive (`det_v`). Lower TEN_DET.
7. Compute the detector's zero-drive reading `det_zero_mv` = DET - REF, and the supply current that the two stages do not draw, `idd_rest_ma` = idd - (9/2 isense1 + 24/4 isense2), from the ratios of all units to sense units (9 to 2 in stage 1, 24 to 4 in stage 2).
8. Judge each of the eight readings against its pass window (Pass limits). A die with any reading outside its window fails.

Never done:

- two enables high at once, in any step or between steps;
- ATEST forced while TEN_REF or TEN_DET is high: REF and DET are read open, because a follower cannot hold its output against the force;
- ATEST left open while TEN_S1 or TEN_S2 is high, which gives no reading: nothing then feeds the sense units' collectors;
- any reading from an operating point alone: each reading is the mean over a window after its settling time.

#### Settling times

The bench holds each state for 60 ns before its reading and takes the mean over the next 20 ns, with 2 ns between one enable's fall and the next one's rise. The time was chosen from runs of the nominal die on the schematic core at the four corners, once with 60 ns and once with 600 ns of settling. The longer run moved no reading by more than 0.045 uA in a sense current (sense 2 at slow_cold, 11 ppm), 0.13 uV in REF or DET, 1 nV at IREF or 0.1 nA in the supply current. Within 60 ns of an enable's edge, the slowest reading (sense 2 at slow_cold) is within 0.1 uA of its final value, and at 20 ns it is still 4 uA away. A run of the nominal die at tt with the enable pins written out shows that, once the relay has closed, no two enable pins are above 16 mV at the same time. Closing the relay (ATEST from 0 to 1.0 V in 100 ps) lifts each enable pin to between 0.17 and 0.36 V, and back under 50 mV within 0.4 ns, through the gates' capacitance behind the drivers' 1 kohm, with every enable low.

These times are the die's electrical settling in simulation, with each transistor's own thermal network. The die's thermal settling in its package and the tester's own settling are in no simulation here. A test program's waits must also cover them. This datasheet gives no figure for them.

### Readings of a nominal die

At tt (2.5 V, 27 C), nominal die, with `signoff sim signoff/cisdrive77.toml tester --corner tt`:

| reading | extracted core | schematic core |
|---|---|---|
| idd_ma | 36.005 mA | 36.007 mA |
| iref_pin_v | 1.7536 V | 1.7535 V |
| isense1_ua | 2006.7 uA | 2007.1 uA |
| isense2_ua | 3995.5 uA | 3995.6 uA |
| ref_v | 0.79313 V | 0.79313 V |
| det_v | 0.79313 V | 0.79313 V |
| det_zero_mv | 0 mV | 0 mV |
| idd_rest_ma | 3.002 mA | 3.001 mA |

### Pass limits

The pass windows come from `make limits`, which writes the generated file `review/tester_limits.json`. The tester bench ran:

- 30 mismatch draws with the fixed seeds 1 to 30 at each of tt, slow_hot, slow_cold and fast_cold, on the schematic core (120 dies);
- the nominal die at the same four corners on the schematic core (4 dies) and on the extracted core (4 dies).

All 128 are good dies. The mismatch draws run on the schematic core, because the extraction merges each unit's parallel npn13G2 instances into one device and so draws one area factor per unit where the drawn transistors have one per instance. The extracted core would under-represent the sense units' mismatch. The extracted and schematic nominal dies differ by at most about 5 uA in the supply current, 1.1 uA in a sense current, 0.44 mV at IREF and nothing in the printed digits of REF and DET. The extraction keeps capacitance only, so it leaves the DC point almost unchanged.

Guard band: guard = 5% of the spread (min to max over the 128 dies) + the largest standard deviation of one corner's 30 draws + the tester's accuracy. The pass window is (min - guard, max + guard). Why each term:

- 30 draws a corner reach about 2 sigma on each side. One more sigma of the widest corner brings the window near 3 sigma, so a good die at a corner's edge fails a reading with a chance of the order of 0.1%, if the reading is near normal.
- 5% of the spread covers dies between the corners, which the draws do not sample.
- The tester's accuracy is assumed, not measured: 0.05 mA on the supply current, 1 mV on a voltage, 2 uA and 4 uA on the sense currents (0.1% of the reading), 0.2 mV on DET - REF (one voltmeter on one range for both), and 0.1 mA on idd_rest_ma (the sum of its parts' accuracies). The figures of the tester that is used replace these.

| reading | unit | good dies, min | good dies, max | largest sigma of one corner | tester accuracy (assumed) | guard | pass window |
|---|---|---|---|---|---|---|---|
| idd_ma | mA | 33.918 | 39.996 | 1.083 | 0.05 | 1.437 | 32.481 to 41.433 |
| iref_pin_v | V | 1.7474 | 1.9557 | 0.0085 | 0.001 | 0.0199 | 1.7274 to 1.9756 |
| isense1_ua | uA | 1844.7 | 2403.3 | 96.4 | 2 | 126.3 | 1718.4 to 2529.7 |
| isense2_ua | uA | 3743.3 | 4413.1 | 170.3 | 4 | 207.8 | 3535.4 to 4621.0 |
| ref_v | V | 0.6982 | 0.8579 | 0.0052 | 0.001 | 0.0142 | 0.6840 to 0.8721 |
| det_v | V | 0.6993 | 0.8584 | 0.0047 | 0.001 | 0.0137 | 0.6856 to 0.8720 |
| det_zero_mv | mV | -4.52 | 4.29 | 2.06 | 0.2 | 2.70 | -7.22 to 6.99 |
| idd_rest_ma | mA | 2.053 | 4.434 | 0.447 | 0.1 | 0.666 | 1.387 to 5.100 |

Each corner's draws, as mean (min to max) and sigma:

| reading | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| idd_ma, mA | 35.910 (34.526 to 37.370), 0.687 | 35.309 (34.230 to 36.310), 0.534 | 35.128 (33.918 to 36.347), 0.606 | 37.407 (35.269 to 39.996), 1.083 |
| iref_pin_v, V | 1.7546 (1.7474 to 1.7643), 0.0041 | 1.8866 (1.8706 to 1.9059), 0.0085 | 1.9454 (1.9371 to 1.9557), 0.0045 | 1.7540 (1.7501 to 1.7595), 0.0022 |
| isense1_ua, uA | 1997.5 (1903.0 to 2120.9), 55.9 | 1915.7 (1844.7 to 2011.4), 41.7 | 1944.4 (1867.3 to 2052.2), 47.3 | 2209.7 (2025.2 to 2403.3), 96.4 |
| isense2_ua, uA | 3996.7 (3830.6 to 4241.7), 105.5 | 3985.6 (3853.7 to 4168.2), 80.3 | 3978.5 (3833.1 to 4189.0), 91.5 | 4018.1 (3743.3 to 4413.1), 170.3 |
| ref_v, V | 0.7934 (0.7852 to 0.8003), 0.0040 | 0.7087 (0.6982 to 0.7176), 0.0052 | 0.8438 (0.8374 to 0.8492), 0.0032 | 0.8524 (0.8459 to 0.8579), 0.0032 |
| det_v, V | 0.7935 (0.7860 to 0.8009), 0.0037 | 0.7088 (0.6993 to 0.7183), 0.0047 | 0.8438 (0.8380 to 0.8497), 0.0029 | 0.8525 (0.8465 to 0.8584), 0.0029 |
| det_zero_mv, mV | 0.02 (-3.43 to 3.26), 1.56 | 0.03 (-4.52 to 4.29), 2.06 | 0.01 (-2.77 to 2.61), 1.26 | 0.02 (-2.65 to 2.53), 1.21 |
| idd_rest_ma, mA | 2.941 (2.419 to 3.532), 0.267 | 2.774 (2.386 to 3.222), 0.205 | 2.507 (2.053 to 3.026), 0.233 | 3.355 (2.527 to 4.434), 0.447 |

The windows hold at any of the four corners, so they are wide. They are meant for a die tested at room temperature. Only slow transistors are hot among the four corners, so a typical or fast die tested hot reads iref_pin_v below its window (1.612 V for a typical die and 1.519 V for a fast one at 125 C and 2.375 V, against a window that starts at 1.727 V, from `signoff sim review/crossings.toml tester --corner tt_hot_low,fast_hot_low`), and a hot test needs windows from draws at its own temperature. REF alone moves from 0.70 V at slow_hot to 0.85 V at fast_cold, because it reads the die's temperature. From die to die at one corner, the sense readings spread with a sigma of 2.0% (sense 2 at slow_hot) to 4.4% (sense 1 at fast_cold), and the supply current with a sigma of 1.5% (slow_hot) to 2.9% (fast_cold). A tester that works at one known temperature and supply could use narrower windows from draws at that condition. Those draws were not run.

### Die-defect screen

`make screen` applies each defect patch of `tests/defects/` to a copy of the circuits in `build/screen/`, runs the tester bench on the copy at tt with `--schematic`, and judges its readings against the windows of Pass limits; it writes the generated table `review/screen.md`. The runs use the schematic core, because a patch edits the cells' schematics and the extracted core would not see it. The unpatched copy runs beside them as the control and must pass. A patch that does not apply, a run that fails, a missing reading, or a miss whose patch gives no reason fails the screen.

| defect | outside the window | verdict |
|---|---|---|
| none (control) | none | accepted |
| stage 2's cascode-base bias dead, its supply feed open | idd_ma 11.29 mA, idd_rest_ma -21.70 mA | rejected |
| detector's DET follower dead, collector feed open on all eight instances | ref_v 0.435 V, det_v 0.165 V, det_zero_mv -269.4 mV | rejected |
| one of stage 2's three common-base devices, collector open | none (idd_ma 35.966 mA) | missed |
| stage 2's first main unit, collector open on both instances | none (idd_ma 35.009 mA, idd_rest_ma 2.004 mA) | missed |
| one of the DET follower's eight instances, emitter open | none (det_zero_mv -3.57 mV) | missed |
| one instance of stage 2's first sense unit, collector open | isense2_ua 3295.6 uA, idd_rest_ma 6.50 mA | rejected |
| detector's tap capacitor open | none (no reading moves) | missed |
| ballast of stage 2's first main unit shorted | idd_ma 42.40 mA, idd_rest_ma 9.45 mA | rejected |
| a MIM bypass capacitor on stage 2's common-base bases shorted | idd_ma 13.55 mA, idd_rest_ma -19.45 mA | rejected |
| the multiplexer's sense-1 NMOS gate shorted from drain to source | isense2_ua 5901.3 uA, idd_rest_ma -8.43 mA | rejected |
| the MIM capacitor that couples stage 1's first unit to the base bus shorted | none (idd_ma 35.063 mA, idd_rest_ma 2.009 mA) | missed |

Six of the eleven defects are rejected. The five misses, and why:

- An open common-base device: the stage's DC current is set by its common-emitter units, and the other two common-base devices carry all of it, so no DC reading leaves its window.
- An open common-emitter unit: one of stage 2's 24 units is about 1 mA of the supply current, less than the spread that mismatch and the corners give good dies, and the sense units that the tester reads do not see it.
- One open instance of the DET follower: the seven instances left carry the follower's current at a VBE higher by VT ln(8/7), about 3.5 mV at 27 C, which lies inside the spread that the followers' mismatch gives DET - REF on good dies.
- An open tap capacitor: it carries no DC current, so only the detector's reading under RF drive changes.
- A shorted unit coupling capacitor in stage 1: the short ties the unit's base to the base bus, which the input network holds near ground at DC, so the unit turns off, about 1 mA of the supply current, as for an open unit.

A short across the sense-1 gate is caught at sense 2 (both sense units on ATEST), not at sense 1, whose reading it leaves unchanged.

## Records

These records take too long for CI. `make records` runs the model bench at six temperatures from -40 to 125 C at each of three process corners (typical at 2.5 V, ss with wcs passives at 2.375 V, ff with bcs passives at 2.625 V), fits the model at each, and writes the tables below. slow_hot, slow_cold and fast_cold are points of these sweeps. The transistors' checks are the same bench's own 40-cycle runs and the long levels of `make steady`.

<!-- records: generated by make records (review/records.py) from the runs it names; do not edit -->

### Fitted parameters

Each corner's parameters come from the model bench's single-stage, detector and .noise runs at that corner, on the extracted core.

| corner | G1 | Vsat1 | p1 | G2 | Vsat2 | p2 | detector slope | offset | m | floor |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.886 | 0.300 V | 1.15 | 21.41 | 1.623 V | 1.36 | 0.497 | -6.4 mV | 1.237 | 285 uV |
| slow_hot | 0.568 | 0.203 V | 1.15 | 11.09 | 1.497 V | 1.21 | 0.485 | -4.4 mV | 1.213 | 286 uV |
| slow_cold | 0.903 | 0.194 V | 1.26 | 17.49 | 1.497 V | 1.37 | 0.488 | -7.5 mV | 1.211 | 254 uV |
| fast_cold | 0.791 | 0.304 V | 1.19 | 38.44 | 1.603 V | 1.93 | 0.511 | -9.8 mV | 1.262 | 282 uV |

### Output power against input power

The model's AM-AM curve from -30 dBm to saturation at each corner.

| input | tt output | tt gain | slow_hot output | slow_hot gain | slow_cold output | slow_cold gain | fast_cold output | fast_cold gain |
|---|---|---|---|---|---|---|---|---|
| -30 dBm | -4.45 dBm | 25.55 dB | -14.02 dBm | 15.98 dB | -6.04 dBm | 23.96 dB | -0.35 dBm | 29.65 dB |
| -28 dBm | -2.46 dBm | 25.54 dB | -12.02 dBm | 15.98 dB | -4.04 dBm | 23.96 dB | 1.64 dBm | 29.64 dB |
| -26 dBm | -0.47 dBm | 25.53 dB | -10.02 dBm | 15.98 dB | -2.06 dBm | 23.94 dB | 3.63 dBm | 29.63 dB |
| -24 dBm | 1.50 dBm | 25.50 dB | -8.03 dBm | 15.97 dB | -0.08 dBm | 23.92 dB | 5.60 dBm | 29.60 dB |
| -22 dBm | 3.44 dBm | 25.44 dB | -6.04 dBm | 15.96 dB | 1.87 dBm | 23.87 dB | 7.52 dBm | 29.52 dB |
| -20 dBm | 5.34 dBm | 25.34 dB | -4.05 dBm | 15.95 dB | 3.79 dBm | 23.79 dB | 9.35 dBm | 29.35 dB |
| -18 dBm | 7.16 dBm | 25.16 dB | -2.08 dBm | 15.92 dB | 5.64 dBm | 23.64 dB | 10.99 dBm | 28.99 dB |
| -16 dBm | 8.86 dBm | 24.86 dB | -0.13 dBm | 15.87 dB | 7.39 dBm | 23.39 dB | 12.29 dBm | 28.29 dB |
| -14 dBm | 10.35 dBm | 24.35 dB | 1.78 dBm | 15.78 dB | 8.96 dBm | 22.96 dB | 13.17 dBm | 27.17 dB |
| -12 dBm | 11.58 dBm | 23.58 dB | 3.63 dBm | 15.63 dB | 10.28 dBm | 22.28 dB | 13.66 dBm | 25.66 dB |
| -10 dBm | 12.51 dBm | 22.51 dB | 5.40 dBm | 15.40 dB | 11.31 dBm | 21.31 dB | 13.90 dBm | 23.90 dB |
| -8 dBm | 13.15 dBm | 21.15 dB | 7.02 dBm | 15.02 dB | 12.03 dBm | 20.03 dB | 14.01 dBm | 22.01 dB |
| -6 dBm | 13.56 dBm | 19.56 dB | 8.44 dBm | 14.44 dB | 12.51 dBm | 18.51 dB | 14.06 dBm | 20.06 dB |
| -4 dBm | 13.80 dBm | 17.80 dB | 9.63 dBm | 13.63 dB | 12.79 dBm | 16.79 dB | 14.08 dBm | 18.08 dB |
| -2 dBm | 13.94 dBm | 15.94 dB | 10.54 dBm | 12.54 dB | 12.96 dBm | 14.96 dB | 14.09 dBm | 16.09 dB |
| 0 dBm | 14.02 dBm | 14.02 dB | 11.19 dBm | 11.19 dB | 13.06 dBm | 13.06 dB | 14.09 dBm | 14.09 dB |
| 2 dBm | 14.07 dBm | 12.07 dB | 11.64 dBm | 9.64 dB | 13.11 dBm | 11.11 dB | 14.09 dBm | 12.09 dB |
| 4 dBm | 14.10 dBm | 10.10 dB | 11.92 dBm | 7.92 dB | 13.14 dBm | 9.14 dB | 14.09 dBm | 10.09 dB |
| 6 dBm | 14.11 dBm | 8.11 dB | 12.10 dBm | 6.10 dB | 13.16 dBm | 7.16 dB | 14.09 dBm | 8.09 dB |
| 8 dBm | 14.12 dBm | 6.12 dB | 12.21 dBm | 4.21 dB | 13.17 dBm | 5.17 dB | 14.09 dBm | 6.09 dB |
| 10 dBm | 14.13 dBm | 4.13 dB | 12.28 dBm | 2.28 dB | 13.18 dBm | 3.18 dB | 14.10 dBm | 4.10 dB |

Checked against the transistors' long levels (700 cycles each, from `make steady`) at every level that finished. The largest difference is 1.89 dB at tt, 3.21 dB at slow_hot, 1.65 dB at slow_cold, 0.70 dB at fast_cold. The model's single-stage runs use 40-cycle levels, as the compress bench does, so the model carries the same overstatement of steady drive as the op1db row (see Steady drive).

| corner | input | model | steady transistors | difference |
|---|---|---|---|---|
| tt | -30 dBm | -4.45 dBm | -4.85 dBm | +0.41 dB |
| tt | -18 dBm | 7.16 dBm | 6.37 dBm | +0.79 dB |
| tt | -14 dBm | 10.35 dBm | 9.16 dBm | +1.19 dB |
| tt | -11 dBm | 12.09 dBm | 10.55 dBm | +1.53 dB |
| tt | -8 dBm | 13.15 dBm | 11.37 dBm | +1.79 dB |
| tt | -5 dBm | 13.70 dBm | 11.81 dBm | +1.89 dB |
| tt | -1 dBm | 13.99 dBm | 12.15 dBm | +1.84 dB |
| tt | 4 dBm | 14.10 dBm | 12.47 dBm | +1.63 dB |
| slow_hot | -30 dBm | -14.02 dBm | -14.09 dBm | +0.08 dB |
| slow_hot | -18 dBm | -2.08 dBm | -2.27 dBm | +0.19 dB |
| slow_hot | -14 dBm | 1.78 dBm | 1.43 dBm | +0.35 dB |
| slow_hot | -11 dBm | 4.53 dBm | 3.92 dBm | +0.61 dB |
| slow_hot | -8 dBm | 7.02 dBm | 5.97 dBm | +1.05 dB |
| slow_hot | -5 dBm | 9.07 dBm | 7.36 dBm | +1.71 dB |
| slow_hot | -1 dBm | 10.90 dBm | 8.28 dBm | +2.62 dB |
| slow_hot | 4 dBm | 11.92 dBm | 8.71 dBm | +3.21 dB |
| slow_cold | -30 dBm | -6.04 dBm | -6.31 dBm | +0.27 dB |
| slow_cold | -18 dBm | 5.64 dBm | 5.06 dBm | +0.58 dB |
| slow_cold | -14 dBm | 8.96 dBm | 8.05 dBm | +0.90 dB |
| slow_cold | -11 dBm | 10.83 dBm | 9.60 dBm | +1.23 dB |
| slow_cold | -8 dBm | 12.03 dBm | 10.57 dBm | +1.46 dB |
| slow_cold | -5 dBm | 12.67 dBm | 11.04 dBm | +1.63 dB |
| slow_cold | -1 dBm | 13.02 dBm | 11.37 dBm | +1.65 dB |
| slow_cold | 4 dBm | 13.14 dBm | 11.69 dBm | +1.45 dB |
| fast_cold | -30 dBm | -0.35 dBm | -0.39 dBm | +0.04 dB |
| fast_cold | -18 dBm | 10.99 dBm | 10.55 dBm | +0.44 dB |
| fast_cold | -14 dBm | 13.17 dBm | 12.54 dBm | +0.62 dB |
| fast_cold | -11 dBm | 13.81 dBm | 13.33 dBm | +0.47 dB |
| fast_cold | -8 dBm | 14.01 dBm | 13.87 dBm | +0.14 dB |
| fast_cold | -5 dBm | 14.07 dBm | 14.25 dBm | -0.18 dB |
| fast_cold | -1 dBm | 14.09 dBm | 14.58 dBm | -0.49 dB |
| fast_cold | 4 dBm | 14.09 dBm | 14.79 dBm | -0.70 dB |

### OP1dB against temperature

The model at six temperatures for each process corner, beside the transistors' 40-cycle OP1dB that the same bench run simulated. The largest difference is 0.80 dB.

| temperature | typical, 2.5 V, model | typical, 2.5 V, transistors | ss and wcs, 2.375 V, model | ss and wcs, 2.375 V, transistors | ff and bcs, 2.625 V, model | ff and bcs, 2.625 V, transistors |
|---|---|---|---|---|---|---|
| -40 C | 10.14 dBm | 10.05 dBm | 8.92 dBm | 9.11 dBm | 11.76 dBm | 11.40 dBm |
| -7 C | 10.01 dBm | 10.05 dBm | 8.63 dBm | 8.76 dBm | 11.72 dBm | 10.92 dBm |
| 27 C | 9.84 dBm | 10.29 dBm | 8.37 dBm | 8.54 dBm | 11.67 dBm | 11.37 dBm |
| 60 C | 9.68 dBm | 9.74 dBm | 8.05 dBm | 7.89 dBm | 11.61 dBm | 11.29 dBm |
| 93 C | 9.50 dBm | 9.56 dBm | 7.65 dBm | 7.41 dBm | 11.53 dBm | 11.08 dBm |
| 125 C | 9.28 dBm | 9.35 dBm | 7.12 dBm | 7.04 dBm | 11.46 dBm | 11.32 dBm |

### Detector reading against output power

The model's reading R = V(DET) - V(REF) from -5 dBm to OP1dB, beside the transistors' reading in the same bench run (40-cycle levels), read between its levels as a straight line in amplitude. The largest difference is 5.2 mV.

| corner | output | model reading | transistors' reading | difference |
|---|---|---|---|---|
| tt | -5.0 dBm | 59.2 mV | 61.3 mV | -2.1 mV |
| tt | -2.0 dBm | 98.4 mV | 100.0 mV | -1.6 mV |
| tt | 1.0 dBm | 155.8 mV | 156.9 mV | -1.1 mV |
| tt | 4.0 dBm | 239.0 mV | 239.5 mV | -0.5 mV |
| tt | 7.0 dBm | 358.6 mV | 358.4 mV | +0.2 mV |
| slow_hot | -5.0 dBm | 49.0 mV | 50.3 mV | -1.3 mV |
| slow_hot | -2.0 dBm | 84.1 mV | 84.3 mV | -0.3 mV |
| slow_hot | 1.0 dBm | 136.6 mV | 136.9 mV | -0.3 mV |
| slow_hot | 4.0 dBm | 213.6 mV | 213.8 mV | -0.2 mV |
| slow_hot | 7.0 dBm | 325.3 mV | 325.9 mV | -0.6 mV |
| slow_cold | -5.0 dBm | 61.4 mV | 64.8 mV | -3.3 mV |
| slow_cold | -2.0 dBm | 100.3 mV | 102.6 mV | -2.3 mV |
| slow_cold | 1.0 dBm | 156.7 mV | 158.8 mV | -2.1 mV |
| slow_cold | 4.0 dBm | 238.1 mV | 239.9 mV | -1.8 mV |
| slow_cold | 7.0 dBm | 354.6 mV | 355.1 mV | -0.5 mV |
| fast_cold | -5.0 dBm | 67.6 mV | 69.9 mV | -2.3 mV |
| fast_cold | -2.0 dBm | 110.3 mV | 110.7 mV | -0.4 mV |
| fast_cold | 1.0 dBm | 172.3 mV | 170.8 mV | +1.5 mV |
| fast_cold | 4.0 dBm | 261.4 mV | 257.8 mV | +3.6 mV |
| fast_cold | 7.0 dBm | 388.9 mV | 383.7 mV | +5.2 mV |
| fast_cold | 10.0 dBm | 570.8 mV | 566.0 mV | +4.8 mV |

<!-- end of records -->

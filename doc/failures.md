# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept.

## Cascode stage potentially unstable on its own

A stage of 24 units with ideal bias showed k between -0.74 and -0.1 from 2 to 90 GHz with S11 and S22 near 0.93. The cascode isolates well (S12 about -46 dB) but both ports are almost lossless, so any reactive termination can make it oscillate. Resistive loading was added where power is cheap: 3.3 ohm across the first-stage input bus and 10 ohm across the second-stage base bus. Each stage then has k above 1.9 with its split ports, at the cost of about 12 dB of gain that was not needed.

## Supply feed resonance at 26 GHz

With the supply feed of 20 pH against 2 pF of bypass, the whole driver showed k of -27 and B1 of -7.6 at 26 GHz, although each stage on its own was stable. The feed resonated near 25 GHz and coupled the two stages through the shared supply. A damping branch of 2 ohm in series with 2 pF across the bypass removed it (least k 3.8).

## Stabilising resistor drew 89 mA

The 10 ohm resistor across the second-stage base bus was first placed after the T match, whose coils carry the first-stage supply, so it drew 89 mA from VCC and the quiescent power read 298 mW. A 600 fF block now sits in front of the resistor.

## Too much gain in the first cut

Matched for the load lines alone, the driver had 36 dB of S21 at 77 GHz, peaking at 40 dB near 70 GHz, and would compress at -20 dBm of drive. The input loading above brings S21 to 23.7 dB at typical, which leaves about 6 dB for the slow and hot corner against the 12 dB limit.

## Second-stage output unstable at fast_cold

At fast_cold the whole driver showed k of -8.8 and |S22| of 1.02 at 86 GHz while each stage alone was stable with its split ports. Both chokes were fed from one supply node, so the output current reached the first stage through the shared feed. Each choke now has its own cold-end bypass and a small feed resistor (4 ohm for the first stage, 1 ohm for the second), and the least k at fast_cold rose above 5.

## Early compression at slow_hot

With one Nx=1 unit per milliamp and two Nx=10 common-base devices, stage 2 lost 0.9 dB of gain at only 0.67 V of collector swing at slow_hot, because both the units (ikf 2.25 mA) and the common-base pair (45 mA) peaked near their high-injection knee. Units of Nx=2 were tried and were more linear, but their lower fT cut the slow_hot gain to 8 dB. The Nx=1 units were kept and the common-base devices were raised to three Nx=10 (stage 2) and two Nx=8 (stage 1), which brought OP1dB at slow_hot to 6.4 dBm.

## Matching networks tuned at typical only

Networks designed for the load lines at typical alone gave 20 dB of S21 at typical but only 7 to 8 dB at slow_hot, because the high-Q interstage transformation (about 120 ohm to 2 ohm) detuned with the slower devices. The element values were then chosen against all four corners at once (least S21, S11 in band, k of each stage and the driver, and the load lines at typical), which gave 21.0 dB at typical and 13.8 dB at slow_hot.

## Sense error above its budget

The first cut's sense row read up to 8.1% at fast_cold, with sigmas of 3.1 to 3.3% at tt over 100 draws. A run of 80 to 150 single units at fast_cold, each against its own draw of the kit's area factor, split the unit's sigma as follows.

| unit at fast_cold | 0.25 mA | 0.5 mA | 0.75 mA | 1 mA |
|---|---|---|---|---|
| base voltage held (area part alone) | 10.9% | 10.2% | 9.0% | 9.7% |
| base current held (beta part alone) | 1.1% | 2.0% | 2.7% | 3.0% |
| ballast of 160 mV at tt, kit resistor | 3.0% | 4.3% | 4.0% | 4.5% |
| ballast of 160 mV at tt, ideal resistor | 3.2% | 3.6% | 4.4% | 3.9% |

Longer ballasts help at 1 mA (5.4%, 4.1% and 3.2% for 160, 320 and 480 mV at tt), but the ballast cannot grow. Beta runs from about 200 at slow_hot to about 2200 at fast_cold, so the 100 kohm ballast drops 0.50 V at slow_hot (the mirror's IREF node then sits at 1.9 to 2.0 V on a 2.375 V supply) and only 42 mV, about 2 VT, at fast_cold, where the area part is barely degenerated. Units of Nx=2 in place of Nx=1 read 4.6% against 5.4%, because the kit draws one area factor per instance whatever its Nx.

The fix keeps the ballast and averages the draws: each stage-1 unit is three Nx=1 instances at 0.33 mA and each stage-2 unit two at 0.5 mA, sharing the unit's ballast and capacitor, with two sense units in stage 1 and four in stage 2. Forty draws at fast_cold read sigmas of 1.8% (stage 1) and 1.8 to 2.1% (stage 2). More sense units cost gain, because each dump cascode adds about 20 fF of substrate capacitance to the collector node: four sense units in stage 1 cost 4.5 dB of stage-1 gain at slow_hot, and dumps of Nx=2 or 3 cost more still.

## Ground port that ngspice ties to node 0

ngspice treats a node named GND as its global ground, even inside a subcircuit whose port carries that name. The core's ground strap of 4 pH between its GND port and the chip ground therefore modelled nothing, and the stages' emitters sat on an ideal ground. Each stage's emitter strap is now its own port (E1, E2) with its estimated inductance (1 pH and 0.5 pH) in the driver, and GND stands for the chip's ground plane.

## Common-base base wire made stage 2 regenerative

With the common-base bases joined to their bypass through the estimated wire (2.5 pH and 1.7 pH) in place of a short, the driver had k of -17.8 and |S22| of 1.08 at 75.5 GHz at fast_cold, and at tt it oscillated once the wire reached 5 pH. The 10 pF straight on CAS pulled the series resonance of the wire and the bypass down to about 35 GHz, so the base looked inductive across the band. A base stop resistor and a resistor in the wire made it worse. Only the 250 fF units beside the bases now sit on CAS, and the cascode-base bias's compensation capacitor sits behind 5.8 ohm, which brought the least k of the driver to 17 at fast_cold.

## Device probes lost on the extracted core

The sense, compress and start-up benches read currents from device probes inside the core (@q.xdut.xdrv.xcore.xstage1.xc.qnpn13g2[ic]). The flat extraction renames the devices and merges parallel ones, so every such bench failed on the drawn core. The stage currents are now read at the inductors outside the core: the collector feed (lwc2, lwc4) and the common-base base wire (lcb1, lcb2), whose sum in test mode is the main units' collector current.

## Compression that steady drive takes back

The 40-cycle compression row starts each level at the quiescent point. Long levels of 700 cycles at slow_hot showed the output falling by 0.3 to 0.4 dB near OP1dB (-8 dBm of drive) and by 1.0 dB at -2 dBm over the first 300 cycles, and the same with self-heating switched off in the stages, so the cause is electrical. Each unit's ballast holds its mean base current, and as the swing grows the mean collector current first rises with the junction's rectification and then, over the ballast's time constant of 1 to 2 ns, falls back to about its quiescent value. Three changes were tried.

| attempt | what changed | steady output at slow_hot, 700 cycles | result |
|---|---|---|---|
| 1 | ballast halved (50 kohm) | 8.25 dBm at -2 dBm of drive, against 7.93 dBm | 0.3 dB back, while the unit's sigma at fast_cold rose from 5.4 to 6.1% |
| 2 | units of several instances at lower density (the sense fix) | 5.74 dBm at -8 dBm, 0.41 dB under its 100-cycle figure | no change in the fall |
| 3 | mirror reference driven from the stage-2 base bus through 60, 120 and 180 fF, so that the mirror holds a driven unit's mean current | 4.03, 3.90 and 3.77 dBm at -8 dBm, against 4.31 dBm undriven | worse, because a driven unit's mean current already returns to its quiescent value |

A bias whose mean current rises with drive needs a common-mode path that lifts VB by the ballast's extra drop, or a detector-driven bias. An ideal current-controlled version of the first, fed from the stage-2 helper, lifted VB too slowly through the mirror's loop to settle within a long level, and a real one needs the IREF node to rise by 0.1 to 0.2 V at slow corners, where it already sits at 2.0 V. Neither was built. With the retuned networks on the extracted core, levels of 700 cycles put the steady OP1dB at 3.96 dBm at slow_hot, 6.16 dBm at slow_cold, 6.89 dBm at tt and 9.99 dBm at fast_cold, 1.5 to 3.4 dB under the 40-cycle row, and these figures stay listed in signoff/pending.

## Compression levels settled at their drive

The compress bench now lets each level settle at its drive before it measures 40 cycles. Run once on the present circuit at slow_hot on the schematic core (`signoff sim signoff/cisdrive77.toml compress --corner slow_hot --schematic --at settle=290`), with its settling count set to three times the bias time constant of 94 cycles that a first run with 460 cycles measured, it reads within 0.05 dB of levels of 700 cycles. The first run gave 4.79 dBm.

| run at slow_hot, schematic core | settling count | bias time constant | largest drift over the measured cycles | OP1dB |
|---|---|---|---|---|
| compress bench, settled levels | 290 cycles | 1.18 ns (91 cycles) | 0.18% (stage 2), 0.005 dB | 4.84 dBm |
| levels of 700 cycles (make steady) | | | | 4.79 dBm |

## A common-mode feed for stage 2's ballasts

The plan's stage bias lets each unit keep its ballast against the others while the common mode of the ballasts sees a small resistance, so that the mean current rises with drive. Five versions were run on the schematic core at slow_hot, on the cluster netlist with a first estimate of the stage-2 feed (small-signal gain 14.1 dB there), with levels of 300 to 900 cycles, each level from rest. The stiff bus of the committed mirror gave a steady OP1dB of about 4.0 dBm on that netlist.

| attempt | what was built | steady OP1dB at slow_hot | why it was not kept |
|---|---|---|---|
| 1 | stage 2's bus driven as VB0 + 0.85 R_u/N times the bus current above 24 times the reference's base current, behavioural and unfiltered | none, the bus swung between its limits every 20 to 40 cycles | the ballasts' own capacitance (about 3 fF at each end of each rhigh, 150 fF on the bus) is inside the sensed current, so the loop gain passes one above about 190 MHz |
| 2 | attempt 1 with the sensed current rolled off at 2 ns | still rising after 600 cycles (6.9 dBm at -5 dBm of drive) | positive feedback of 0.8 stretches the roll-off to about 10 ns for the common mode, far beyond any settled bench |
| 3 | attempt 1 in transistors: hv PMOS mirrors on the helpers' collectors and an npn sink of the copy's current | none, the operating point latched with VB2 at 0.75 V | the pulldown's conductance is sensed too, which put the loop gain at 1.2, and the hv PMOS diode leaves the helper 0.2 V of collector headroom at slow_hot |
| 4 | negative feedback instead: two tapped instances per cluster held at the reference's base voltage with a gain A, behavioural | 4.8 dBm (A = 5.7, stage 2), 5.5 dBm (A = 5.7, both stages), 6.5 dBm (A = 20, both stages) | a common mode of 0.15 R_u/N still drops about 2 VT at slow_hot, and the stage compresses within about 1.3 VT of base swing once its mean current is held |
| 5 | attempt 4 in transistors for stage 2: hv PMOS input pair on the taps, npn mirrors, gain near 7 | 5.1 dBm after 900 cycles, settled in about 700 | 0.3 dB for 30 devices, a common-mode time constant near 200 cycles, and a phase margin of 24 degrees for the servo and 29 degrees for the mirror at fast_cold |

None of the five changes the ballasts, so the sense sigma was not drawn again for each; the schematic core's 30 draws at fast_cold read 1.84% (stage 1) and 1.50% (stage 2) with the committed mirror. Attempt 5 held the IREF pin at 1.90 V at slow_cold, and its servo's peak loop gain was 6.6 at fast_cold. The typical power at OP1dB was not run for any of them.

The committed mirror was kept. A common-mode feed that lifts the steady OP1dB past the specification's 6 dBm at slow_hot needs a gain above about 20 with a bandwidth well above the ballast's corner of about 0.2 GHz, which neither the PMOS-input servo nor a sensed-current compensation reached here. The steady figure stays listed in signoff/pending.

## Stage-2 feed drawn as a centre-fed fork

Both forks were first estimated from clusters 70 um wide with their taps at the middle of each cluster's edge, either in a row with a binary fork (72 um to each pair's centre and 40 um to each cluster) or in a 2 by 2 block with a star of 40 um arms and a 30 to 38 um trunk to the core's edge. That puts 45 to 60 pH of even-mode inductance in series with the bases and with the collectors, against 5 and 2.5 pH in the first estimate. S21 at tt fell from 22.9 to about 13 dB and |S22| rose to -2 dB, and a search over the T match and the output match (seven elements, 70 steps) did not bring the slow_hot S21 above 7 dB. The base side is absorbed once the T's second coil is removed, but the collector's series inductance forms a series resonance with the clusters' collector capacitance near 68 GHz, and the single choke behind it cannot resonate the collectors. A 22 ohm shunt placed at the ends of a long fork, or 88 ohm at each cluster base, cost 5 to 30 dB for the same reason. Fix taken: the compact 2 by 2 block with every tap, collector strap and common-base base at the clusters' inner corners (arms of 20, 10 and 5 um), which keeps the even-mode inductance near the first estimate. This asks the layout for taps within those lengths of the block's centre. A centre-fed collector fork would need a choke at each cluster's collector.

## Odd mode of the common-base bases

With the star feeds and no damping, the S-parameter run between two cluster bases and their collectors read k of -1.38 and B1 of -0.20 at 96.3 GHz at tt. Resistors between bases and between collectors, down to 25 and 12 ohm, left |S22| above 1 at 99.25 GHz. Shortening the common-base arms to 0.5 pH removed it (k above 1100), so the cause is each common-base base seeing only its 5 pH arm in the odd mode, where the star's centre is at rest, which makes the devices regenerative near 100 GHz. Fix: a ring of 10 ohm between neighbouring common-base bases, with 100 ohm rings between bases and between collectors for the low-frequency odd modes (k of the odd two-ports at least 37.8 at every corner). Without the three rings the kick's odd part fell only 14.6 dB in 300 ps at tt, against 140 to 190 dB with them.

## Wider sense gates load the sense collectors

With twice the sense current, the sense gates of the multiplexer dropped 0.14 V (stage 1) and 0.18 V (stage 2) at slow_hot. Doubling both gates brought the drops to 0.074 and 0.097 V but cost 1.25 dB of S21 at slow_hot (14.67 to 13.42 dB) and moved the driver's least k at fast_cold from 111 to 9.5, because the gate's drain junction sits on S2, the sense instances' collector node, which carries a third of stage 2's carrier current into the dump cascodes. Fix: 210 um (stage 1) and 420 um (stage 2), which give 13.97 dB at slow_hot; the stage-2 drop stays near 0.12 V at slow_hot, above the 0.1 V aimed at.

## Odd-mode bench with one reference for two drivers

The first odd-mode deck held two copies of the driver on one IREF source and one ATEST node, so each mirror took 0.5 mA and both stages ran near half current. The damping values were scanned on that deck (|S11| up to 1.95 undamped, and a common-base arm of 0.5 pH as the test that found the cause). Fix: each copy has its own 1 mA reference and ATEST load. The rings were checked again on the corrected deck, k of the odd two-ports reads 37.8 (slow_hot) to 92.7 (fast_cold), and the undamped figures above come from it.

## Extraction moved the driver's gain peak below the band

With the core drawn as a 2 by 2 block of clusters, the driver's S21 at slow_hot read 14.0 dB on the schematic core and 10.5 dB on the extracted core. The DC operating points of the two agreed within 1 mV, so the loss is the wiring capacitance (48 fF on stage 1's 165 um collector band, 26 fF on B1, 22 fF on each X2_k, 12 fF on each CB2_k and B3_k), which moved the driver's gain peak from the carrier down to about 64 GHz, where S21 at slow_hot already fell by about 1 dB/GHz. Retuning the coils and capacitors alone reached 12.3 dB, limited by S11 at the cold corners and stage 1's B1 near 45 GHz. The networks were retuned against the extracted core at all four corners with the input shunt raised from 3.6 to 6.4 ohm and the base-feed shunt from 22 to 30 ohm, the first-stage choke lengthened to 377 pH to keep the input's low-frequency resonance damped (a shorter choke with the larger shunt read k of -2.6 at 13.25 GHz at fast_cold), and the output match held within 4% of its load. The load line at C4 is 62 ohm in parallel at 77 GHz at every corner.

## Risers between the clusters' instances

The clusters' 4.45 um RF capacitors at a 6.0 um pitch leave 0.35 um between their Metal5 plates, so no riser can leave a cluster between its instances. The sense, dump-base and bypass-ground risers leave at the clusters' ends, the bypass plates reach the outer end on a Metal5 strip over the instance row, and risers and their landings keep a pitch of 4.5 um, because a 2.4 um TopMetal2 riser beside another needs 4.4 um (41 TM2.b hits at 4.0 um).

## Clustered core too slow for the sign-off run

Stage 2 in four clusters of single instances, drawn as a 2 by 2 block with star feeds, met every S-parameter row on its extraction once the networks were retuned, but with the same settled compression levels its extracted netlist took 10 to 13 minutes for the first level of 390 cycles, about 1.5 to 1.9 s a carrier cycle, against 3.0 to 3.5 minutes for the row core's first level of 340 cycles (0.53 to 0.62 s a cycle) with the machine equally loaded, about three times as long, and the detector's draws ran alike. The settled compression, detector and model benches would then have taken the sign-off run past CI's two hours, so the clustered core is kept apart from this cut. Its settled OP1dB at slow_hot was 3.53 dBm on the schematic core, under the row core's 4.84 dBm. With KLU (below), a 40-cycle level of its extraction at tt took 1.6 times the row core's CPU time side by side, 1.3 times for the transient alone, where its operating point needs about 2600 iterations of gmin stepping against the row core's 11.


## Sign-off run past two hours with settled levels

With every compression level settled for a fixed 330 cycles, eight levels one after another in one deck, the dc_power fault's own compress run and the model bench's settled sweeps, the sign-off run did not finish within CI's two hours. Two changes bring it back. The long transients run with ngspice's KLU solver, which gave the same output to 1e-5 at half the CPU time (14.9 s against 31.4 s for a 40-cycle level of the extracted driver at tt). The compress bench became a command that runs each level as a deck of its own beside the others, and the model bench runs its sweeps the same way, so a corner waits for its slowest level and not for the sum of its levels. With the model bench's levels within 6 dB of each sweep's 1 dB point settled too, the model bench, which the sign-off run schedules after the compress bench and the detector and sense draws, had only begun its settled levels 85 minutes into the run, so its sweeps run 40-cycle levels again and that part stays listed in signoff/pending.

## KLU lost the operating point at fast_cold

With KLU, every bench that holds the whole driver stopped at fast_cold with "Transient op failed". The default solver already needed source stepping there. The operating point converged with KLU once the detector or the multiplexer was taken out, and again with both in place once the test pin was given a start of 0 V (.nodeset), because at DC ATEST sits behind the multiplexer's open gates and a 1 Mohm load. The operating point with the nodeset matches the default solver's to 1e-7 V. Only the long transients (the compress bench and the model's sweeps) use KLU, with that nodeset.

## A settling count that follows each level

A settling count fixed at three of slow_hot's time constant was too short at tt and fast_cold, whose time constants are 1.7 and 2.8 times longer, so the bench withheld op1db there. Each level now runs in chunks of 20 cycles until both stage currents have settled. A first rule read the time constant from the ratio of two successive chunks' changes and ran the -18 dBm level at tt to its cap of 1200 cycles, because late chunks whose changes are of the order of the carrier's residue gave ratios near one (time constants of 957 and 1466 cycles, where the post script read 169 and 157 from the same record). The rule now compares the means over the chunks that end at a third, two thirds and the whole of the run, which span the settling so far, and stops once the last third moves by at most exp(-1.1) of the middle third's move, which an exponential reaches after 3.3 time constants, or by under 0.03% of the current. On the extracted core the levels above -30 dBm then settled for 500 to 580 cycles at tt, 800 to 960 at fast_cold, 340 to 360 at slow_hot and 700 to 800 at slow_cold, where the top level, past saturation, ran to the cap.

## Timestep too small at the top level at slow_cold

With KLU and Gear integration at 0.2 ps, the top compression level (4 dBm) at slow_cold stopped after about 140 cycles with "Timestep too small" on a stage-2 unit, and the level's record was lost. The same level completed with the default solver, with Gear at 0.1 ps, and with trapezoidal integration at 0.2 ps. A level whose transient stops short now runs once more from the start with trapezoidal integration, which at tt read the output amplitude within 0.07% and the supply current within 0.3% of Gear's on a 40-cycle level.

## Carrier in the detector bias

Without a bypass on the detector's base-bias stack, the carrier reached the stack through the base feed resistors and pulled REF down by 60 mV, which the tester's law reads as a temperature change. A 1 pF bypass now sits on the stack.

## Detector law from a stale driver

The law file was first fitted on a copy of the driver taken before the matching networks were retuned, and read 0.47 dB of error at tt on the committed driver. The law is now generated by `make law` from the committed cells, which reads 0.04 dB at tt.

## Single-stage runs between 50 ohm ports

The model's first single-stage runs split the driver at the interstage node T3 with 50 ohm ports, as the stability benches do. T3 is a low-impedance node: stage 1 looks back at (2.8 - j6.1) ohm and stage 2 presents (1.5 + j2.1) ohm at tt. Into 50 ohm, stage 1 saw the wrong load line, and the 50 ohm port to ground also pulled the first-stage feed by 44 mA through the T's coils. Each single-stage run now sees the other stage's small-signal impedance at the carrier, taken from a 1 A AC probe at the split with the other side open, behind a DC block. The model's OP1dB then lies within 0.5 dB of the transistors' at the four corners.

## Floating node in the port network

The first port network that stood for stage 1's output impedance put a blocking capacitor in series with a resistor and a second capacitor, which left two nodes with no DC path. The operating point of the stage-2 run came out as NaN and its first level was lost. A capacitive impedance is now one capacitor and one resistor, and only an inductive one carries the block.

## Detector model as a straight line

A straight line in the collector amplitude, fitted from -6 dBm to OP1dB, missed the transistors' reading by 17 mV (1.46 dB through the law) at slow_hot, because the reading's slope rises from 0.33 to 0.47 over that range. The model now uses the follower's own equation (VT ln I0 with the sink's load) with two fitted constants, the tap's share k and an offset, which brought the largest difference to between 1.3 and 5.6 mV (0.12 to 0.28 dB through the tester's law) at the four corners of the sign-off run. Part of the first figure was the comparison itself, which read the transistors between levels 12 dB apart as a straight line in dBm, and the bench now reads between levels as a straight line in amplitude, with two more levels below -18 dBm.

## Levels that ran short on the schematic core at fast_cold

The schematic core has 31.8 dB of gain at fast_cold, 2 dB more than the extracted one. The detector bench's six levels, placed from the small-signal gain, then ended 0.93 to 0.99 dB into compression in four of ten draws, and those draws gave no figure. The model bench's lowest level of -36 dBm already gave -4.4 dBm at RFOUT, above the -5 dBm where the detector's range starts, and the bench stopped. The detector bench now has a seventh level 4 dB higher, and the model bench starts at -40 dBm, and both read at fast_cold on the schematic core (0.89 dB of detector error at worst, 0.49 dB of model error).

## Model bench at the end of the sign-off run

The sign-off run schedules the model bench after every other row's bench, and its four corners took 440 to 700 s on one thread each, so `make test` took 1890 s. The bench's decks share no results, so they now run side by side, each in a folder of its own, with the whole driver's sweep split into its low and its high levels. Run alone at fast_cold, the bench now takes 3.6 minutes and prints the same figures, where its decks one after another took 11.6 minutes in the sign-off run beside the other three corners.

## Riser at the least space beside a capacitor plate

A Metal5 riser passing between two of a row's coupling capacitors stood 0.21 um from the capacitor's Metal5 plate, the least Metal5 space. Plate (7.5 um) and riser (1.2 um) are both wider than 0.39 um and run side by side for 7.5 um, where the kit's rule M5.e asks for 0.24 um. The kit's KLayout decks, as the sign-off runs them, reported nothing there. A space check of 0.24 um over parallel runs of more than 1 um on every metal, run with KLayout's Python module, found this one place. Fix: the risers keep 0.24 um from the plates, which moves them 30 nm, and the same check finds no such place on any metal.

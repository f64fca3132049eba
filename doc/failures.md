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

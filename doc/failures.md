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

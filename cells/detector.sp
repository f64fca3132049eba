.subckt detector TAP DET REF VCC GND

* base bias
xrb VCC vbias GND rppd w=0.5u l=24u   $ 12 kohm, 60 uA through the stack
xqb1 vbias vbias vmid GND npn13G2 Nx=1   $ two VBE put both followers near 0.8 V
xqb2 vmid vmid GND GND npn13G2 Nx=1
xcbias vbias GND cap_cmim w=26u l=26u   $ 1 pF, keeps the carrier off the stack so it cannot rectify

* tap divider
xct TAP bd cap_cmim w=5.6u l=5.6u   $ 47 fF against about 45 fF of bases and xcb, ratio 0.51
xcb bd GND cap_cmim w=2u l=2u   $ 6 fF, the eight bases make the rest of the lower leg
xrd vbias bd GND rppd w=0.5u l=2u   $ 1.2 kohm, settles the pumped base in about 0.1 ns

* replica divider
xctr VCC br cap_cmim w=5.6u l=5.6u
xcbr br GND cap_cmim w=2u l=2u
xrr vbias br GND rppd w=0.5u l=2u

* followers, interleaved in layout
xd1 VCC bd DET GND npn13G2 Nx=1   $ eight Nx=1 a side, 1.3 mV offset sigma for the least tap load
xr1 VCC br REF GND npn13G2 Nx=1
xd2 VCC bd DET GND npn13G2 Nx=1
xr2 VCC br REF GND npn13G2 Nx=1
xd3 VCC bd DET GND npn13G2 Nx=1
xr3 VCC br REF GND npn13G2 Nx=1
xd4 VCC bd DET GND npn13G2 Nx=1
xr4 VCC br REF GND npn13G2 Nx=1
xd5 VCC bd DET GND npn13G2 Nx=1
xr5 VCC br REF GND npn13G2 Nx=1
xd6 VCC bd DET GND npn13G2 Nx=1
xr6 VCC br REF GND npn13G2 Nx=1
xd7 VCC bd DET GND npn13G2 Nx=1
xr7 VCC br REF GND npn13G2 Nx=1
xd8 VCC bd DET GND npn13G2 Nx=1
xr8 VCC br REF GND npn13G2 Nx=1

* hold and sink
xch DET GND cap_cmim w=21.6u l=21.6u   $ 0.7 pF, tau 44 ps and 8 mV of ripple at 0.41 mA
xre DET GND GND rppd w=2u l=14u   $ 1.9 kohm for 0.41 mA, wide so its mismatch stays under the followers'
xchr REF GND cap_cmim w=21.6u l=21.6u
xrer REF GND GND rppd w=2u l=14u

.ends detector

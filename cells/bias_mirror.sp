.subckt bias_mirror IREF VB1 VB2 VCC GND

* cascode bias, the same string as the cascode-base reference
xrn VCC N GND rhigh w=0.5u l=22u   $ 10 uA into the diode
xqn N N M GND npn13G2 Nx=1
xcn N GND cap_cmim w=12.8u l=12.8u m=4   $ 1 pF
xrma VCC M GND rhigh w=0.5u l=16.5u   $ M a little above the cascode's L, so RC tracks X
xrmb M GND GND rhigh w=0.5u l=8.3u

* reference unit
xqc IREF N RC GND npn13G2 Nx=1   $ base held off IREF, so the reference's Vce and self-heating stay out of the loop
xqr1 RC rb1 GND GND npn13G2 Nx=1   $ two stage-2 instances at 0.5 mA, each with a ballast of its own
xqr2 RC rb2 GND GND npn13G2 Nx=1
xrr1 VB1 rb1 GND rhigh w=0.5u l=64u   $ a stage-2 instance's ballast, one on each bus, so the mirror holds their mean
xrr2 VB2 rb2 GND rhigh w=0.5u l=64u
xcc IREF GND cap_cmim w=12.8u l=12.8u m=64   $ 16 pF, dominant pole of the mirror loop

* beta helpers
xh1 VCC IREF VB1 GND npn13G2 Nx=3   $ Nx of 3 and 8 against 9 and 24 units keeps both helpers at one density
xh2 VCC IREF VB2 GND npn13G2 Nx=8
xre1 VB1 GND GND rppd w=1u l=31.5u   $ 130 uA
xre2 VB2 GND GND rppd w=2u l=23.6u   $ 350 uA
xcb1 VB1 GND cap_cmim w=12.8u l=12.8u m=4   $ 1 pF
xcb2 VB2 GND cap_cmim w=12.8u l=12.8u m=8   $ 2 pF
.ends bias_mirror

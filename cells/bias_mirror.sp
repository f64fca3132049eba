.subckt bias_mirror IREF VB1 VB2 VCC GND

* cascode bias, the same string as the cascode-base reference
xrn VCC N GND rhigh w=0.5u l=22u   $ 10 uA into the diode
xqn N N M GND npn13G2 Nx=1
xcn N GND cap_cmim w=12.8u l=12.8u m=4   $ 1 pF
xrma VCC M GND rhigh w=0.5u l=16.5u   $ M a little above the cascode's L, so RC tracks X
xrmb M GND GND rhigh w=0.5u l=8.3u

* reference unit
xqc IREF N RC GND npn13G2 Nx=1   $ base held off IREF, so the reference's Vce and self-heating stay out of the loop
xqr RC RB GND GND npn13G2 Nx=1   $ a stage-2 unit at 1 mA, two instances
xqr2 RC RB GND GND npn13G2 Nx=1
xrr1 VB1 RB GND rhigh w=0.5u l=64u   $ two ballasts of twice a unit's, so RB sees the mean of VB1 and VB2
xrr2 VB2 RB GND rhigh w=0.5u l=64u
xcc IREF GND cap_cmim w=12.8u l=12.8u m=64   $ 16 pF, dominant pole of the mirror loop

* beta helpers
xh1 VCC IREF VB1 GND npn13G2 Nx=3   $ Nx of 3 and 8 against 9 and 24 units keeps both helpers at one density
xh2 VCC IREF VB2 GND npn13G2 Nx=8
xre1 VB1 GND GND rppd w=1u l=31.5u   $ 130 uA
xre2 VB2 GND GND rppd w=2u l=23.6u   $ 350 uA
xcb1 VB1 GND cap_cmim w=12.8u l=12.8u m=4   $ 1 pF
xcb2 VB2 GND cap_cmim w=12.8u l=12.8u m=8   $ 2 pF
.ends bias_mirror

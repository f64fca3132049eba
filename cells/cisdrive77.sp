.include coil.sp
.include pa_core.sp
.include detector.sp
.include test_mux.sp

.subckt match_in RFIN B1 GND
xcin1 RFIN GND cap_cmim w=10.15u l=10.15u
xlin RFIN N1 coil l=26.2p
xcin2 N1 GND cap_cmim w=2.6u l=2.6u
xrsi N1 GND GND rsil w=10u l=3.15u            $ 3.1 ohm burns the excess gain at the input, where power is cheap
lwb1 N1 B1 15p                            $ 15 um feed into the first-stage bus
.ends match_in

.subckt match_inter C2 T3 VCC GND
xrf1 VCC V1 GND rsil w=4u l=2u            $ 4 ohm keeps the first-stage feed off the shared supply
xbf1a V1 GND cap_cmim w=12.8u l=12.8u
xbf1b V1 GND cap_cmim w=12.8u l=12.8u
lwc2 C2 N2 10p
xlc1 V1 N2 coil l=129p                    $ first-stage choke
xlt1 N2 TM coil l=295p
xct TM GND cap_cmim w=8.1u l=8.1u
xlt2 TM T3 coil l=58.7p
.ends match_inter

.subckt base_feed T3 B3 GND
xck1 T3 N3 cap_cmim w=11.6u l=11.6u       $ 600 fF block keeps the supply off the stabilising resistor
xck2 T3 N3 cap_cmim w=11.6u l=11.6u
xck3 T3 N3 cap_cmim w=11.6u l=11.6u
xrst N3 GND GND rsil w=6u l=9.05u         $ 12 ohm across the base bus lowers its Q for k above 1
lwb3 N3 B3 15p
.ends base_feed

.subckt match_out C4 RFOUT VCC GND
xrf2 VCC V2 GND rsil w=10u l=1u           $ 1 ohm keeps the second-stage feed off the shared supply
xbf2a V2 GND cap_cmim w=12.8u l=12.8u
xbf2b V2 GND cap_cmim w=12.8u l=12.8u
xbf2c V2 GND cap_cmim w=12.8u l=12.8u
xbf2d V2 GND cap_cmim w=12.8u l=12.8u
lwc4 C4 N4 8p
xlc2 V2 N4 coil l=31.3p                     $ second-stage choke, resonates the collector
xcb1 N4 OM cap_cmim w=11.6u l=11.6u       $ 600 fF block as three 200 fF units
xcb2 N4 OM cap_cmim w=11.6u l=11.6u
xcb3 N4 OM cap_cmim w=11.6u l=11.6u
xlo OM RFOUT coil l=22.6p
xco RFOUT GND cap_cmim w=5.25u l=5.25u
xrod RFOUT GND GND rppd w=1u l=7.5u        $ 2 kohm of port loss below the band for B1, 0.1 dB at the carrier
.ends match_out

.subckt supply VCC VCCI GND
lwv VCC VCCI 20p
xbv1 VCCI GND cap_cmim w=12.8u l=12.8u
xbv2 VCCI GND cap_cmim w=12.8u l=12.8u
xbv3 VCCI GND cap_cmim w=12.8u l=12.8u
xbv4 VCCI GND cap_cmim w=12.8u l=12.8u
xrd VCCI DAMP GND rsil w=4u l=1.2u        $ 2 ohm damps the feed against the bypass near 25 GHz
xbd1 DAMP GND cap_cmim w=12.8u l=12.8u
xbd2 DAMP GND cap_cmim w=12.8u l=12.8u
xbd3 DAMP GND cap_cmim w=12.8u l=12.8u
xbd4 DAMP GND cap_cmim w=12.8u l=12.8u
xbd5 DAMP GND cap_cmim w=12.8u l=12.8u
xbd6 DAMP GND cap_cmim w=12.8u l=12.8u
xbd7 DAMP GND cap_cmim w=12.8u l=12.8u
xbd8 DAMP GND cap_cmim w=12.8u l=12.8u
.ends supply

.subckt driver RFIN RFOUT T3 T3B VCC GND IREF ATEST TEN_DET TEN_REF TEN_S1 TEN_S2
xin RFIN B1 GND match_in
xinter C2 T3 VCCI GND match_inter
xfeed T3B B3 GND base_feed
xout C4 RFOUT VCCI GND match_out
xsupply VCC VCCI GND supply
xcore B1 C2 B3 C4 CB1 CB2 CAS1 CAS2 E1 E2 S1 S2 D1 D2 IREF VCCI GND pa_core
lcb1 CB1 CAS1 2.5p                        $ two common-base bases, each 5 um from its bypass units
lcb2 CB2 CAS2 1.7p                        $ three bases, each 5 um from its bypass units
le1 E1 GND 1p                             $ emitter strap onto the ground plane, a via under each unit
le2 E2 GND 0.5p
xdet C4 DET REF VCCI GND detector
xmux DET REF S1 S2 D1 D2 ATEST TEN_DET TEN_REF TEN_S1 TEN_S2 VCCI GND test_mux
.ends driver

* the driver as a pin-level block; the split benches open it at T3
.subckt cisdrive77 RFIN RFOUT VCC GND IREF ATEST TEN_DET TEN_REF TEN_S1 TEN_S2
xdrv RFIN RFOUT T3 T3 VCC GND IREF ATEST TEN_DET TEN_REF TEN_S1 TEN_S2 driver
.ends cisdrive77

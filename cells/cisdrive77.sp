.include coil.sp
.include pa_core.sp
.include detector.sp
.include test_mux.sp

.subckt match_in RFIN B1 GND
xcin1 RFIN GND cap_cmim w=10.6u l=10.6u
xlin RFIN N1 coil l=24.8p
xcin2 N1 GND cap_cmim w=2.6u l=2.6u
xrsi N1 GND GND rsil w=10u l=3.8u         $ 3.6 ohm burns the excess gain where power is cheap, and its rise with temperature narrows the gain spread
lwb1 N1 B1 15p                            $ 15 um feed into the first-stage bus
.ends match_in

.subckt match_inter C2 T3 VCC GND
xrf1 VCC V1 GND rsil w=4u l=2u            $ 6 ohm keeps the first-stage feed off the shared supply
xbf1a V1 GND cap_cmim w=12.8u l=12.8u     $ 2 pF, because less lets the output choke's current into this feed through the supply (k below 1 at fast_cold)
xbf1b V1 GND cap_cmim w=12.8u l=12.8u
xbf1c V1 GND cap_cmim w=12.8u l=12.8u
xbf1d V1 GND cap_cmim w=12.8u l=12.8u
xbf1e V1 GND cap_cmim w=12.8u l=12.8u
xbf1f V1 GND cap_cmim w=12.8u l=12.8u
xbf1g V1 GND cap_cmim w=12.8u l=12.8u
xbf1h V1 GND cap_cmim w=12.8u l=12.8u
lwc2 C2 N2 10p
xlc1 V1 N2 coil l=310p                    $ first-stage choke
xlt1 N2 TM coil l=160p
xct TM GND cap_cmim w=10.7u l=10.7u
xlt2 TM T3 coil l=26.6p
.ends match_inter

.subckt base_feed T3 B3 GND
xck1 T3 N3 cap_cmim w=28.4u l=28.4u       $ 3.6 pF block keeps the supply off the stabilising resistor
xck2 T3 N3 cap_cmim w=28.4u l=28.4u
xck3 T3 N3 cap_cmim w=28.4u l=28.4u
xrst N3 GND GND rsil w=6u l=17.5u         $ 22 ohm across the base bus keeps k of stage 2 above 1.6, and less burns drive that stage 1 must supply
lwb3 N3 B3 15p
.ends base_feed

.subckt match_out C4 RFOUT VCC GND
xrf2 VCC V2 GND rsil w=10u l=1u           $ 1.6 ohm keeps the second-stage feed off the shared supply and damps it for B1 near 12 GHz
xbf2a V2 GND cap_cmim w=12.8u l=12.8u
xbf2b V2 GND cap_cmim w=12.8u l=12.8u
xbf2c V2 GND cap_cmim w=12.8u l=12.8u
xbf2d V2 GND cap_cmim w=12.8u l=12.8u
lwc4 C4 N4 8p
xlc2 V2 N4 coil l=37.5p                   $ second-stage choke, resonates the collector
xcb1 N4 OM cap_cmim w=30u l=30u           $ 4 pF block as three 1.35 pF units
xcb2 N4 OM cap_cmim w=30u l=30u
xcb3 N4 OM cap_cmim w=30u l=30u
xlo OM RFOUT coil l=63p                   $ with xco, about 40 ohm at C4 at slow_hot and 46 ohm at tt
xco RFOUT GND cap_cmim w=3.5u l=3.5u
xrod RFOUT GND GND rppd w=1u l=7.5u        $ 2 kohm of port loss below the band for B1, 0.1 dB at the carrier
.ends match_out

.subckt supply VCC VCCI GND
lwv VCC VCCI 20p
xbv1 VCCI GND cap_cmim w=12.8u l=12.8u
xbv2 VCCI GND cap_cmim w=12.8u l=12.8u
xbv3 VCCI GND cap_cmim w=12.8u l=12.8u
xbv4 VCCI GND cap_cmim w=12.8u l=12.8u
xrd VCCI DAMP GND rsil w=4u l=1.2u        $ 4 ohm damps the feed against the bypass near 25 GHz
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
lcb1 CB1 CAS1 2.2p                        $ two common-base bases, each 4.3 um from its bypass units as drawn
xbj1a CAS1 GND cap_cmim w=12.8u l=12.8u   $ two more bypass units at the join hold stage 1's k above 1.2 at fast_cold
xbj1b CAS1 GND cap_cmim w=12.8u l=12.8u
lcb2 CB2 CAS2 1.4p                        $ three bases, each 4.3 um from its bypass units as drawn
le1 E1 GND 1p                             $ emitter strap onto the ground plane, a via under each unit
le2 E2 GND 0.5p
xdet C4 DET REF VCCI GND detector
xmux DET REF S1 S2 D1 D2 ATEST TEN_DET TEN_REF TEN_S1 TEN_S2 VCCI GND test_mux
.ends driver

* the driver as a pin-level block; the split benches open it at T3
.subckt cisdrive77 RFIN RFOUT VCC GND IREF ATEST TEN_DET TEN_REF TEN_S1 TEN_S2
xdrv RFIN RFOUT T3 T3 VCC GND IREF ATEST TEN_DET TEN_REF TEN_S1 TEN_S2 driver
.ends cisdrive77

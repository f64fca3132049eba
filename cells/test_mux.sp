.subckt test_mux DET REF S1 S2 D1 D2 ATEST TEN_DET TEN_REF TEN_S1 TEN_S2 VCC GND

* enable inverters
xnid ten_det_b TEN_DET GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpid ten_det_b TEN_DET VCC VCC sg13_hv_pmos w=6u l=0.45u ng=2 as=2.2p ad=1.8p ps=9.2u pd=6.6u   $ drives the 40 um gate in under 0.1 ns
xnir ten_ref_b TEN_REF GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpir ten_ref_b TEN_REF VCC VCC sg13_hv_pmos w=6u l=0.45u ng=2 as=2.2p ad=1.8p ps=9.2u pd=6.6u
xni1 ten_s1_b TEN_S1 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpi1 ten_s1_b TEN_S1 VCC VCC sg13_hv_pmos w=6u l=0.45u ng=2 as=2.2p ad=1.8p ps=9.2u pd=6.6u
xni2 ten_s2_b TEN_S2 GND GND sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xpi2 ten_s2_b TEN_S2 VCC VCC sg13_hv_pmos w=6u l=0.45u ng=2 as=2.2p ad=1.8p ps=9.2u pd=6.6u

* detector and reference gates
xnd DET TEN_DET ATEST GND sg13_hv_nmos w=40u l=0.45u ng=8 as=12p ad=12p ps=52u pd=52u   $ about 150 ohm with xpd at 1 V, ATEST settles in 0.4 ns
xpd DET ten_det_b ATEST VCC sg13_hv_pmos w=40u l=0.45u ng=8 as=12p ad=12p ps=52u pd=52u   $ carries the upper part of the detector range
xnr REF TEN_REF ATEST GND sg13_hv_nmos w=40u l=0.45u ng=8 as=12p ad=12p ps=52u pd=52u
xpr REF ten_ref_b ATEST VCC sg13_hv_pmos w=40u l=0.45u ng=8 as=12p ad=12p ps=52u pd=52u

* sense gates
xns1 S1 TEN_S1 ATEST GND sg13_hv_nmos w=140u l=0.45u ng=28 as=42p ad=42p ps=175u pd=175u   $ under 0.1 V at 2 mA at slow and hot, which keeps S near X
xps1 S1 ten_s1_b ATEST VCC sg13_hv_pmos w=40u l=0.45u ng=8 as=12p ad=12p ps=52u pd=52u   $ weak at 1 V, kept small for the ATEST load
xns2 S2 TEN_S2 ATEST GND sg13_hv_nmos w=280u l=0.45u ng=56 as=84p ad=84p ps=350u pd=350u   $ twice stage 1's for four sense units
xps2 S2 ten_s2_b ATEST VCC sg13_hv_pmos w=40u l=0.45u ng=8 as=12p ad=12p ps=52u pd=52u

* dump-base pull-downs
xnp1 D1 TEN_S1 GND GND sg13_hv_nmos w=4u l=0.45u ng=2 as=1.8p ad=1.2p ps=7.2u pd=4.6u   $ holds D under 0.35 V against 0.2 mA from CAS
xnp2 D2 TEN_S2 GND GND sg13_hv_nmos w=4u l=0.45u ng=2 as=1.8p ad=1.2p ps=7.2u pd=4.6u

.ends test_mux

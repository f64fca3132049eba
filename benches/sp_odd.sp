cisdrive77 odd modes of the second-stage clusters, ports between two cluster bases and their collectors
.include ../cells/cisdrive77.sp

vcc vcc 0 {vdd}

* two copies of the driver in their normal terminations, because a port cannot be removed between
* sweeps. The first reads clusters 1 and 2 side by side and the second 1 and 4 across the diagonal,
* so every odd pattern of the 2 by 2 block is excited by one of the two.
iref_a 0 iref_a 1m
riref_a iref_a 0 1meg
catest_a atest_a 0 0.3p
ratest_a atest_a 0 1meg
rin_a rfin_a 0 50
rout_a rfout_a 0 50
xdut rfin_a rfout_a vcc 0 iref_a atest_a 0 0 0 0 cisdrive77

iref_b 0 iref_b 1m
riref_b iref_b 0 1meg
catest_b atest_b 0 0.3p
ratest_b atest_b 0 1meg
rin_b rfin_b 0 50
rout_b rfout_b 0 50
xdup rfin_b rfout_b vcc 0 iref_b atest_b 0 0 0 0 cisdrive77

* floating ports on the driver's cluster nets
vp1 xdut.xdrv.b3_1 xdut.xdrv.b3_2 dc 0 ac 1 portnum 1 z0 50
vp2 xdut.xdrv.c4_1 xdut.xdrv.c4_2 dc 0 portnum 2 z0 50
vp3 xdup.xdrv.b3_1 xdup.xdrv.b3_4 dc 0 portnum 3 z0 50
vp4 xdup.xdrv.c4_1 xdup.xdrv.c4_4 dc 0 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale

* 50 MHz steps from 40 to 130 GHz, where the clusters' odd resonances lie, 250 MHz elsewhere
sp lin 157 1e9 40e9
wrdata sp_odd_low.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
sp lin 1800 40.05e9 129.99e9
wrdata sp_odd_band.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
sp lin 81 130e9 150e9
wrdata sp_odd_high.txt s_1_1 s_2_1 s_1_2 s_2_2 s_3_3 s_4_3 s_3_4 s_4_4
.endc
.end

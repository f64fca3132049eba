sp case: one-way two-port with feedback capacitor
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rs in a 20
ca a 0 100f
g1 out 0 a 0 20m
ro out 0 100
cf a out 5f
.control
sp lin 150 1e9 150e9
set wr_vecnames
set wr_singlescale
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2

* the same two-port in the three sweeps of the stability benches
sp lin 237 1e9 60e9
wrdata sp_low.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 699 60.05e9 94.95e9
wrdata sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 221 95e9 150e9
wrdata sp_high.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

cisdrive77 first stage s-parameters, from RFIN to the second-stage base
.include ../cells/cisdrive77.sp

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

* driver opened at the second-stage base
xdut rfin rfout t3 t3b vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 driver

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout t3 0 dc 0 portnum 2 z0 50
rt3b t3b 0 50
rout rfout 0 50

.control
set wr_vecnames
set wr_singlescale

* 50 MHz steps from 60 to 95 GHz, where the output resonance is narrow, 250 MHz elsewhere
sp lin 237 1e9 60e9
wrdata sp_low.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 699 60.05e9 94.95e9
wrdata sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 221 95e9 150e9
wrdata sp_high.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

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
xin rfin b1 0 match_in
xinter c2 t3 vcci 0 match_inter
xfeed t3b b3 0 base_feed
xout c4 rfout vcci 0 match_out
xsupply vcc vcci 0 supply
xcore b1 c2 b3 c4 s1 s2 d1 d2 iref vcci gcore pa_core
lwg gcore 0 4p
xdet c4 det ref vcci gcore detector
xmux det ref s1 s2 d1 d2 atest ten_det ten_ref ten_s1 ten_s2 vcci gcore test_mux

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout t3 0 dc 0 portnum 2 z0 50
rt3b t3b 0 50
rout rfout 0 50

.control
sp lin 150 1e9 150e9
set wr_vecnames
set wr_singlescale
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end

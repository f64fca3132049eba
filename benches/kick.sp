cisdrive77 odd-mode kick, a short current pulse into one second-stage cluster's base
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
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

* 2 mA for 2 ps into cluster 1 alone, after the operating point has held for 20 ps
ikick 0 xdut.xdrv.b3_1 pulse(0 2m 20p 0.5p 0.5p 2p 1)

.save v(xdut.xdrv.b3_1) v(xdut.xdrv.b3_2) v(xdut.xdrv.b3_3) v(xdut.xdrv.b3_4)
+ v(xdut.xdrv.c4_1) v(xdut.xdrv.c4_2) v(xdut.xdrv.c4_3) v(xdut.xdrv.c4_4)
.tran 0.1p 420p

.control
run

* odd part of each cluster against the others, at the bases and at the collectors
let base_mean = (v(xdut.xdrv.b3_1) + v(xdut.xdrv.b3_2) + v(xdut.xdrv.b3_3) + v(xdut.xdrv.b3_4))/4
let coll_mean = (v(xdut.xdrv.c4_1) + v(xdut.xdrv.c4_2) + v(xdut.xdrv.c4_3) + v(xdut.xdrv.c4_4))/4
let base_odd = abs(v(xdut.xdrv.b3_1) - base_mean) + abs(v(xdut.xdrv.b3_4) - base_mean)
let coll_odd = abs(v(xdut.xdrv.c4_1) - coll_mean) + abs(v(xdut.xdrv.c4_4) - coll_mean)

meas tran base_early max base_odd from=25p to=120p
meas tran base_late max base_odd from=320p to=420p
meas tran coll_early max coll_odd from=25p to=120p
meas tran coll_late max coll_odd from=320p to=420p
let base_decay_db = 20*log10(base_early/base_late)
let coll_decay_db = 20*log10(coll_early/coll_late)
let decay_db = min(base_decay_db, coll_decay_db)
let base_early_mv = 1000*base_early
let coll_early_mv = 1000*coll_early
echo "base_early_mv = $&base_early_mv"
echo "coll_early_mv = $&coll_early_mv"
echo "base_decay_db = $&base_decay_db"
echo "coll_decay_db = $&coll_decay_db"
echo "decay_db = $&decay_db"
.endc
.end

cisdrive77 collector currents of four instances of one stage-2 cluster at zero drive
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

* device probes need the schematic core, because the extraction renames the devices
.save @q.xdut.xdrv.xcore.xstage2.xk1.xqa1.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xk1.xqa2.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xk1.xqa3.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xk1.xqa4.qnpn13g2[ic]
.tran 10p 2n

.control
run
meas tran ia1 avg @q.xdut.xdrv.xcore.xstage2.xk1.xqa1.qnpn13g2[ic] from=1n to=2n
meas tran ia2 avg @q.xdut.xdrv.xcore.xstage2.xk1.xqa2.qnpn13g2[ic] from=1n to=2n
meas tran ia3 avg @q.xdut.xdrv.xcore.xstage2.xk1.xqa3.qnpn13g2[ic] from=1n to=2n
meas tran ia4 avg @q.xdut.xdrv.xcore.xstage2.xk1.xqa4.qnpn13g2[ic] from=1n to=2n
let ia1_ma = 1000*ia1
let ia2_ma = 1000*ia2
let ia3_ma = 1000*ia3
let ia4_ma = 1000*ia4
let ratio_pct = 100*(ia2/ia1 - 1)
let mean = (ia1 + ia2 + ia3 + ia4)/4
let spread_pct = 100*(max(max(ia1, ia2), max(ia3, ia4)) - min(min(ia1, ia2), min(ia3, ia4)))/mean
echo "ia1_ma = $&ia1_ma"
echo "ia2_ma = $&ia2_ma"
echo "ia3_ma = $&ia3_ma"
echo "ia4_ma = $&ia4_ma"
echo "ratio_pct = $&ratio_pct"
echo "spread_pct = $&spread_pct"
.endc
.end

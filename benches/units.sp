cisdrive77 collector currents of two units of stage 2 at zero drive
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

.save @q.xdut.xdrv.xcore.xstage2.xa1a.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa1b.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa2a.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa2b.qnpn13g2[ic]
.tran 10p 2n

.control
run
* each unit is two instances; device probes need the schematic core
let unit1 = @q.xdut.xdrv.xcore.xstage2.xa1a.qnpn13g2[ic] + @q.xdut.xdrv.xcore.xstage2.xa1b.qnpn13g2[ic]
let unit2 = @q.xdut.xdrv.xcore.xstage2.xa2a.qnpn13g2[ic] + @q.xdut.xdrv.xcore.xstage2.xa2b.qnpn13g2[ic]
meas tran ia1 avg unit1 from=1n to=2n
meas tran ia2 avg unit2 from=1n to=2n
let ia1_ma = 1000*ia1
let ia2_ma = 1000*ia2
let ratio_pct = 100*(ia2/ia1 - 1)
echo "ia1_ma = $&ia1_ma"
echo "ia2_ma = $&ia2_ma"
echo "ratio_pct = $&ratio_pct"
.endc
.end

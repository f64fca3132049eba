cisdrive77 bias start-up from a supply ramp
.include ../cells/cisdrive77.sp

vcc vcc 0 pwl(0 0 100n {vdd})
iref 0 iref pwl(0 0 100n 1m)
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

vsrc src 0 dc 0
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save i(vcc) i(l.xdut.xdrv.xinter.lwc2) i(l.xdut.xdrv.xout.lwc4)

* the settled reference is the same run one microsecond later
.tran 1n 2u 0 5n uic

.control
run
let isup = -i(vcc)
let ic1 = -i(l.xdut.xdrv.xinter.lwc2)
let ic2 = -i(l.xdut.xdrv.xout.lwc4)

meas tran isup_1us find isup at=1u
meas tran ic1_1us find ic1 at=1u
meas tran ic2_1us find ic2 at=1u
meas tran isup_end avg isup from=1.8u to=2u
meas tran ic1_end avg ic1 from=1.8u to=2u
meas tran ic2_end avg ic2 from=1.8u to=2u

let error_sup = 100*abs(isup_1us/isup_end - 1)
let error_ic1 = 100*abs(ic1_1us/ic1_end - 1)
let error_ic2 = 100*abs(ic2_1us/ic2_end - 1)
let error_pct = max(max(error_sup, error_ic1), error_ic2)
let isup_ma = 1000*isup_end
let ic1_ma = 1000*ic1_end
let ic2_ma = 1000*ic2_end
echo "isup_ma = $&isup_ma"
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "error_pct = $&error_pct"
.endc
.end

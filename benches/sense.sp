cisdrive77 sense current against the main units at zero drive
.include ../cells/cisdrive77.sp

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
rsrc rfin 0 50
rload rfout 0 50

* tester holds the pin at 1.0 V
vtest tester 0 1.0
rtest tester atest 5
catest atest 0 0.3p
ratest atest 0 1meg
vpin atest pin 0
xdut rfin rfout vcc 0 iref pin ten_det ten_ref ten_s1 ten_s2 cisdrive77

* enables, stage 1 first
vten1 en1 0 {vdd}
rten1 en1 ten_s1 1k
vten2 en2 0 0
rten2 en2 ten_s2 1k
rdet ten_det 0 1k
rref ten_ref 0 1k

* the main units' collector current is the common-base devices' emitter current, read at the
* stage's collector feed and base strap outside the core, so it holds on the extracted core too
.save i(vpin) v(vcc) v(xdut.xdrv.s1) v(xdut.xdrv.s2) v(atest)
+ i(l.xdut.xdrv.xinter.lwc2) i(l.xdut.xdrv.lcb1) i(l.xdut.xdrv.xout.lwc4) i(l.xdut.xdrv.lcb2)

.control
tran 10p 2n
let main = -i(l.xdut.xdrv.xinter.lwc2) - i(l.xdut.xdrv.lcb1)
let drop = v(atest) - v(xdut.xdrv.s1)
meas tran isense avg i(vpin) from=1n to=2n
meas tran imain avg main from=1n to=2n
meas tran drop1 avg drop from=1n to=2n
let error = 100 * (isense * 7 / 2 / imain - 1)
set error1 = "$&error"
set dropv1 = "$&drop1"
let vddv = mean(v(vcc))

alter vten1 dc = 0
alter vten2 dc = $&vddv
tran 10p 2n
let main = -i(l.xdut.xdrv.xout.lwc4) - i(l.xdut.xdrv.lcb2)
let drop = v(atest) - v(xdut.xdrv.s2)
meas tran isense avg i(vpin) from=1n to=2n
meas tran imain avg main from=1n to=2n
meas tran drop2 avg drop from=1n to=2n
let error = 100 * (isense * 20 / 4 / imain - 1)
set error2 = "$&error"
set dropv2 = "$&drop2"

* worst of the two stages, by magnitude
let first = $error1
let second = $error2
let worst = (abs(first) + abs(second) + abs(abs(first) - abs(second))) / 2
echo "gate_drop_s1_v = $dropv1"
echo "gate_drop_s2_v = $dropv2"
echo "error_s1_pct = $error1"
echo "error_s2_pct = $error2"
echo "error_pct = $&worst"
.endc
.end

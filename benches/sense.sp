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

.save i(vpin) v(vcc)
+ @q.xdut.xdrv.xcore.xstage1.xa1.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage1.xa2.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage1.xa3.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage1.xa4.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage1.xa5.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage1.xa6.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage1.xa7.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa1.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa2.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa3.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa4.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa5.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa6.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa7.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa8.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa9.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa10.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa11.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa12.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa13.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa14.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa15.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa16.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa17.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa18.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa19.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa20.qnpn13g2[ic]
+ @q.xdut.xdrv.xcore.xstage2.xa21.qnpn13g2[ic] @q.xdut.xdrv.xcore.xstage2.xa22.qnpn13g2[ic]

.control
tran 10p 2n
let main = 0
let main = main + @q.xdut.xdrv.xcore.xstage1.xa1.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage1.xa2.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage1.xa3.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage1.xa4.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage1.xa5.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage1.xa6.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage1.xa7.qnpn13g2[ic]
meas tran isense avg i(vpin) from=1n to=2n
meas tran imain avg main from=1n to=2n
let error = 100 * (isense * 7 / 2 / imain - 1)
set error1 = "$&error"
let vddv = mean(v(vcc))

alter vten1 dc = 0
alter vten2 dc = $&vddv
tran 10p 2n
let main = 0
let main = main + @q.xdut.xdrv.xcore.xstage2.xa1.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa2.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa3.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa4.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa5.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa6.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa7.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa8.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa9.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa10.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa11.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa12.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa13.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa14.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa15.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa16.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa17.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa18.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa19.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa20.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa21.qnpn13g2[ic]
let main = main + @q.xdut.xdrv.xcore.xstage2.xa22.qnpn13g2[ic]
meas tran isense avg i(vpin) from=1n to=2n
meas tran imain avg main from=1n to=2n
let error = 100 * (isense * 22 / 2 / imain - 1)
set error2 = "$&error"

* worst of the two stages
let first = $error1
let second = $error2
let worst = (abs(first) + abs(second) + abs(abs(first) - abs(second))) / 2
echo "error_s1_pct = $error1"
echo "error_s2_pct = $error2"
echo "error_pct = $&worst"
.endc
.end

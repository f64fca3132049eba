cisdrive77 production tester's DC screen, one enable at a time, no RF drive
.include ../cells/cisdrive77.sp

* tester timing: each state is held for settle before its reading, which is the mean over window;
* gap keeps every enable low between two states, and the relay closes or opens within a gap.
* With settle=600n in place of 60n, no reading of the nominal die moved by more than 0.05 uA or 0.2 uV
* at the four corners (sense 2 at slow_cold is the slowest; it is still 4 uA off 20 ns after its edge)
.param settle=60n window=20n gap=2n edge=100p
.param ta0={settle} ta1={settle+window}
.param tb_on={ta1+gap} tb0={tb_on+settle} tb1={tb0+window}
.param tc_on={tb1+gap} tc0={tc_on+settle} tc1={tc0+window}
.param td_on={tc1+2*gap} td0={td_on+settle} td1={td0+window}
.param te_on={td1+gap} te0={te_on+settle} te1={te0+window}
.csparam ta0={ta0} ta1={ta1} tb0={tb0} tb1={tb1} tc0={tc0} tc1={tc1}
.csparam td0={td0} td1={td1} te0={te0} te1={te1}

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
rsrc rfin 0 50
rload rfout 0 50

* ATEST: the bench's load, and the tester's force of 1.0 V through 5 ohm behind a relay that is
* closed for the two sense readings alone; vpin reads the current into the pin
catest atest 0 0.3p
ratest atest 0 1meg
vforce force 0 1.0
vrelay relay 0 pwl(0 0 {ta1} 0 {ta1+edge} 1 {tc1+gap} 1 {tc1+gap+edge} 0)
brelay force atest i = v(relay) * (v(force) - v(atest)) / 5
vpin atest pin 0
xdut rfin rfout vcc 0 iref pin ten_det ten_ref ten_s1 ten_s2 cisdrive77

* enables through 1 kohm with 100 ps edges, in the order S1, S2, REF, DET, never two high at once
vten1 en1 0 pwl(0 0 {tb_on} 0 {tb_on+edge} {vdd} {tb1} {vdd} {tb1+edge} 0)
rten1 en1 ten_s1 1k
vten2 en2 0 pwl(0 0 {tc_on} 0 {tc_on+edge} {vdd} {tc1} {vdd} {tc1+edge} 0)
rten2 en2 ten_s2 1k
vtenr enr 0 pwl(0 0 {td_on} 0 {td_on+edge} {vdd} {td1} {vdd} {td1+edge} 0)
rtenr enr ten_ref 1k
vtend end 0 pwl(0 0 {te_on} 0 {te_on+edge} {vdd} {te1} {vdd})
rtend end ten_det 1k

.save i(vcc) i(vpin) v(iref) v(atest) v(vcc) v(ten_s1) v(ten_s2) v(ten_ref) v(ten_det)

.control
* the DC tester's steps as one transient from the operating point with every enable low
tran 100p $&te1
let idd = -i(vcc)
meas tran idd_a avg idd from=$&ta0 to=$&ta1
meas tran viref avg v(iref) from=$&ta0 to=$&ta1
meas tran is1 avg i(vpin) from=$&tb0 to=$&tb1
meas tran is2 avg i(vpin) from=$&tc0 to=$&tc1
meas tran vref avg v(atest) from=$&td0 to=$&td1
meas tran vdet avg v(atest) from=$&te0 to=$&te1
let idd_ma = 1000 * idd_a
let isense1_ua = 1e6 * is1
let isense2_ua = 1e6 * is2
let det_zero_mv = 1000 * (vdet - vref)
* the supply current that the stages do not draw, with each stage's current taken from its sense
* reading at the unit ratio (9 units to 2 sense units in stage 1, 24 to 4 in stage 2)
let idd_rest_ma = 1000 * (idd_a - is1 * 9 / 2 - is2 * 24 / 4)
echo "idd_ma = $&idd_ma"
echo "iref_pin_v = $&viref"
echo "isense1_ua = $&isense1_ua"
echo "isense2_ua = $&isense2_ua"
echo "ref_v = $&vref"
echo "det_v = $&vdet"
echo "det_zero_mv = $&det_zero_mv"
echo "idd_rest_ma = $&idd_rest_ma"
set wr_singlescale
set wr_vecnames
wrdata tester.txt idd i(vpin) v(iref) v(atest)
.endc
.end

cisdrive77 detector reading against output power at 77 GHz
.include ../cells/cisdrive77.sp

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

* REF read in the first 18 cycles, DET switched in by cycle 28 so level 1 starts clean
vref_en ref_en 0 pwl(0 {vdd} 259.740p {vdd} 359.740p 0)
rref ref_en ten_ref 1k
vdet_en det_en 0 pwl(0 0 259.740p 0 359.740p {vdd})
rdet det_en ten_det 1k

* 77 GHz tone in 4 dB steps of 70 cycles, scaled once the small-signal gain is known
vstep step 0 pwl(0 0 519.481p 0
+ 520.481p 1 1428.571p 1
+ 1429.571p {10**(4/20)} 2337.662p {10**(4/20)}
+ 2338.662p {10**(8/20)} 3246.753p {10**(8/20)}
+ 3247.753p {10**(12/20)} 4155.844p {10**(12/20)}
+ 4156.844p {10**(16/20)} 5064.935p {10**(16/20)}
+ 5065.935p {10**(20/20)} 5974.026p {10**(20/20)}
+ 5975.026p {10**(24/20)} 6883.117p {10**(24/20)})
vscale scale 0 dc 0
bsrc src 0 v = v(scale)*v(step)*sin(2*pi*77e9*time)
vac src emf dc 0 ac 1
rsrc emf rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save v(rfout) v(atest) v(xdut.xdrv.c4) v(xdut.xdrv.xdet.bd)

.control
* first level near -6.5 dBm out from the small-signal gain, so -5 dBm lies between the first two
ac lin 1 77e9 77e9
let gain = db(2*v(rfout))
let pavs = -6.5 - gain
let emf = sqrt(8*50*1e-3*10^(pavs/10))
* the law's tap ratio, follower bases against the collector and the collector against the load
let tap_divider = mag(v(xdut.xdrv.xdet.bd)/v(xdut.xdrv.c4))
let tap_match = mag(v(xdut.xdrv.c4)/v(rfout))
alter vscale dc = $&emf
echo "f0_hz = 77e9"
echo "rload_ohm = 50"
echo "ref_cycles = 40"
echo "level_cycles = 70"
echo "tap_divider = $&tap_divider"
echo "tap_match = $&tap_match"
repeat 7
  echo "pavs_dbm = $&pavs"
  let pavs = pavs + 4
end

tran 0.25p 6883.117p
let vout = v(rfout)
let vatest = v(atest)
set wr_vecnames
set wr_singlescale
wrdata detector.txt vout vatest
.endc
.end

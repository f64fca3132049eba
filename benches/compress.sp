cisdrive77 compression sweep at 77 GHz, levels settled at their drive
.include ../cells/cisdrive77.sp

* settle covers three bias time constants at slow_hot, the corner that decides the row (94 cycles on the
* schematic core, 101 on the extracted one); the post script checks it against each run's own levels and
* withholds op1db at a corner whose time constant is longer, because three of fast_cold's would almost
* triple its time
.param f0=77e9 settle=330 window=40 tail=0
.csparam settle={settle}
.csparam window={window}
.csparam tail={tail}

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

vsrc src 0 dc 0 sin(0 1m {f0})
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save v(rfout) i(vcc) v(vcc) v(iref) v(xdut.xdrv.e1) v(xdut.xdrv.e2) v(xdut.xdrv.xcore.x1) v(xdut.xdrv.c2) v(xdut.xdrv.cb1)
+ v(xdut.xdrv.xcore.x2) v(xdut.xdrv.c4) v(xdut.xdrv.cb2)
+ i(l.xdut.xdrv.xinter.lwc2) i(l.xdut.xdrv.xout.lwc4)
.control
echo "f0_hz = 77e9"
echo "rload_ohm = 50"
echo "settle_cycles = $&settle"
echo "window_cycles = $&window"
echo "tail_cycles = $&tail"
let cycles = settle + window + tail
echo "level_cycles = $&cycles"
let tstop = cycles/77e9
set wr_vecnames
set wr_singlescale
let level = 1
* the top level drives past saturation at the slow corners
foreach pavs -30 -18 -14 -11 -8 -5 -1 4
  let amp = sqrt(8*50*1e-3*10^($pavs/10))
  alter @vsrc[sin] = [ 0 $&amp 77e9 ]
  tran 0.2p $&tstop
  echo "pavs_dbm = $pavs"
  let vout = v(rfout)
  let isup = -i(vcc)
  let vsup = v(vcc)
  let pref = v(iref)*(1m - v(iref)/1meg)
  let vce1 = v(xdut.xdrv.xcore.x1) - v(xdut.xdrv.e1)
  let vcb1 = v(xdut.xdrv.c2) - v(xdut.xdrv.cb1)
  let vce2 = v(xdut.xdrv.xcore.x2) - v(xdut.xdrv.e2)
  let vcb2 = v(xdut.xdrv.c4) - v(xdut.xdrv.cb2)
  * stage currents at the collector feeds, outside the core
  let ic1 = -i(l.xdut.xdrv.xinter.lwc2)
  let ic2 = -i(l.xdut.xdrv.xout.lwc4)
  wrdata compress{$&level}.txt vout isup vsup pref ic1 ic2 vce1 vcb1 vce2 vcb2
  let level = level + 1
end
.endc
.end

cisdrive77 model: whole driver at low drive, with its detector reading
.include model_header.spice
.include model_cells.spice

* the model bench puts the compress bench's settling here and at each level from settle_from
* settling parameters

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
* KLU as in the compress bench, which needs the floating test pin's start
.option klu
.nodeset v(atest)=0
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

vsrc src 0 dc 0 sin(0 1m 77e9)
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save v(rfout) v(xdut.xdrv.det) v(xdut.xdrv.ref) i(l.xdut.xdrv.xinter.lwc2) i(l.xdut.xdrv.xout.lwc4)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo "f0_hz = 77e9"
echo "window_cycles = $&window"
let level = 1
foreach pavs -40 -34 -30 -26 -22 -18 -14
  let amp = sqrt(8*50*1e-3*10^($pavs/10))
  alter @vsrc[sin] = [ 0 $&amp 77e9 ]

  let drive = $pavs
  if drive >= settle_from
  * settle at this drive
  else
    let settled = 0
    let cycles = window
    let tstop = window/f0
    delete all
    tran 0.2p $&tstop
  end

  echo "settle_cycles = $&settled"
  echo "level_cycles = $&cycles"
  echo "pavs_dbm = $pavs"
  let vout = v(rfout)
  let reading = v(xdut.xdrv.det) - v(xdut.xdrv.ref)
  let vref = v(xdut.xdrv.ref)
  wrdata driver_low_{$&level}.txt vout reading vref
  let level = level + 1
end
.endc
.end

cisdrive77 model: whole driver at low drive, with its detector reading
.include model_header.spice
.include model_cells.spice

* the model bench sets settle from the compress bench, and settle_from from a short sweep of its own
.param window=40 settle=0 settle_from=100
.csparam window={window}
.csparam settle={settle}
.csparam settle_from={settle_from}

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

vsrc src 0 dc 0 sin(0 1m 77e9)
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save v(rfout) v(xdut.xdrv.det) v(xdut.xdrv.ref)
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
  let cycles = window
  if drive >= settle_from
    let cycles = window + settle
  end
  let tstop = cycles/77e9
  tran 0.2p $&tstop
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

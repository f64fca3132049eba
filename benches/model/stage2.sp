cisdrive77 model: second stage alone, driven at the split through stage 1's output impedance
.include model_header.spice
.include model_cells.spice
.include model_ports.spice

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
xsource src t3b first_output
cblock t3 t3p 100p
rt3 t3p 0 50
rin rfin 0 50
rload rfout 0 50
xdut rfin rfout t3 t3b vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 driver

.save v(rfout) v(xdut.c4)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo "f0_hz = 77e9"
echo "window_cycles = $&window"
let level = 1
* open-circuit amplitude of stage 1, 3 dB apart
foreach emf 0.01 0.04 0.08 0.12 0.16 0.226 0.32 0.453
  alter @vsrc[sin] = [ 0 $emf 77e9 ]
  let drive = $emf
  let cycles = window
  if drive >= settle_from
    let cycles = window + settle
  end
  let tstop = cycles/77e9
  tran 0.2p $&tstop
  echo "level_cycles = $&cycles"
  echo "emf_v = $emf"
  let vout = v(rfout)
  let vcollector = v(xdut.c4)
  wrdata stage2_{$&level}.txt vout vcollector
  let level = level + 1
end
.endc
.end

cisdrive77 model: second stage alone, driven at the split through stage 1's output impedance
.include model_header.spice
.include model_cells.spice
.include model_ports.spice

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
xsource src t3b first_output
cblock t3 t3p 100p
rt3 t3p 0 50
rin rfin 0 50
rload rfout 0 50
xdut rfin rfout t3 t3b vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 driver

.save v(rfout) v(xdut.c4) i(l.xdut.xinter.lwc2) i(l.xdut.xout.lwc4)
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
  echo "emf_v = $emf"
  let vout = v(rfout)
  let vcollector = v(xdut.c4)
  wrdata stage2_{$&level}.txt vout vcollector
  let level = level + 1
end
.endc
.end

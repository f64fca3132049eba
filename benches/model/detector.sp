cisdrive77 model: detector alone, its tap driven at 77 GHz
.include model_header.spice
.include model_cells.spice

.param cycles=60
.csparam cycles={cycles}

vcc vcc 0 {vdd}
vsrc src 0 dc 0 sin(0 1m 77e9)
rsrc src tap 5
xdet tap det ref vcc 0 detector

.save v(tap) v(det) v(ref)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
echo "f0_hz = 77e9"
echo "level_cycles = $&cycles"
let tstop = cycles/77e9
let level = 1
* collector amplitudes from below -5 dBm out to past saturation
foreach amp 0.1 0.14 0.2 0.28 0.4 0.56 0.8 1.1 1.5 2.0
  alter @vsrc[sin] = [ 0 $amp 77e9 ]
  tran 0.2p $&tstop
  echo "tap_v = $amp"
  let vtap = v(tap)
  let reading = v(det) - v(ref)
  let vref = v(ref)
  wrdata detector_{$&level}.txt vtap reading vref
  let level = level + 1
end
.endc
.end

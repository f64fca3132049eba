compress case: tanh stage with 20 dB gain and 1 V swing at 77 GHz
vamp amp 0 dc 0.01
bout out 0 v = tanh(10*v(amp)*sin(2*pi*77e9*time))
rl out 0 50
vsup vcc 0 dc 2.5
bload vcc 0 i = 0.04 + 0.02*tanh(10*v(amp))^2*(1 + sin(4*pi*77e9*time))
.control
echo f0_hz = 77e9
echo rload_ohm = 50
echo level_cycles = 40
set wr_vecnames
set wr_singlescale
let k = 1
foreach level -30 -16 -12 -6
  echo pavs_dbm = $level
  let amplitude = sqrt(0.1*10^($level/10))
  alter vamp dc = $&amplitude
  tran 0.4p 519.5p 0 0.4p
  let vout = v(out)
  let isup = -i(vsup)
  let vsup = v(vcc)
  let pref = 1.8e-3 + 0*time
  let vce1 = 0.9 + 0.5*v(out)
  let vce2 = 0.9 + v(out)
  let vcb1 = 1 + 0.3*v(out)
  let vcb2 = 1.6 - v(out)
  let ic1 = 9e-3 + 1e-3*sin(2*pi*77e9*time)
  let ic2 = 24e-3 + 2e-3*sin(2*pi*77e9*time)
  wrdata compress{$&k}.txt vout isup vsup pref vce1 vce2 vcb1 vcb2 ic1 ic2
  let k = k + 1
end
.endc
.end

compress case: tanh stage with 20 dB gain and 1 V swing at 77 GHz, stage currents settling under drive
vamp amp 0 dc 0.01
bout out 0 v = tanh(10*v(amp)*sin(2*pi*77e9*time))
rl out 0 50
vsup vcc 0 dc 2.5
bload vcc 0 i = 0.04 + 0.02*tanh(10*v(amp))^2*(1 + sin(4*pi*77e9*time))

* stage 1 settles in 0.2 ns and stage 2 in 0.35 ns (26.95 cycles), by a share of tanh(drive)^2
.param settle=100 window=40 tail=0
.param tau1=0.2n tau2=0.35n
.csparam settle={settle}
.csparam window={window}
.csparam tail={tail}
.csparam tau1={tau1}
.csparam tau2={tau2}
.control
echo f0_hz = 77e9
echo rload_ohm = 50
echo window_cycles = $&window
echo tail_cycles = $&tail
let cycles = settle + window + tail
let tstop = cycles/77e9
set wr_vecnames
set wr_singlescale
let k = 1
foreach level -30 -16 -12 -6
  echo pavs_dbm = $level
  echo settle_cycles = $&settle
  echo level_cycles = $&cycles
  let amplitude = sqrt(0.1*10^($level/10))
  let share = tanh(10*amplitude)^2
  alter vamp dc = $&amplitude
  tran 0.4p $&tstop 0 0.4p
  let vout = v(out)
  let isup = -i(vsup)
  let vsup = v(vcc)
  let pref = 1.8e-3 + 0*time
  let ic1 = 9e-3*(1 + 0.05*share*exp(-time/tau1)) + 1e-3*sin(2*pi*77e9*time)
  let ic2 = 24e-3*(1 - 0.1*share*exp(-time/tau2)) + 2e-3*sin(2*pi*77e9*time)
  let vce1 = 0.9 + 0.5*v(out)
  let vcb1 = 1 + 0.3*v(out)
  let vce2_1 = 0.85 + v(out)
  let vce2_2 = 0.8 + v(out)
  let vce2_3 = 0.9 + v(out)
  let vce2_4 = 0.88 + v(out)
  let vcb2_1 = 1.5 - v(out)
  let vcb2_2 = 1.6 - v(out)
  let vcb2_3 = 1.55 - v(out)
  let vcb2_4 = 1.4 - v(out)
  wrdata compress{$&k}.txt vout isup vsup pref ic1 ic2 vce1 vcb1 vce2_1 vce2_2 vce2_3 vce2_4 vcb2_1 vcb2_2 vcb2_3 vcb2_4
  let k = k + 1
end
.endc
.end

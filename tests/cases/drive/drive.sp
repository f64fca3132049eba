drive case: 0.1 V tone at 77 GHz on 50 ohm with offset and second harmonic
bout out 0 v = 0.4 + 0.1*sin(2*pi*77e9*time + 0.3) + 0.03*sin(2*pi*154e9*time)
rl out 0 50
.control
echo pavs_dbm = -20
echo f0_hz = 77e9
echo rload_ohm = 50
tran 0.4p 519.5p 0 0.4p
set wr_vecnames
set wr_singlescale
let vout = v(out)
wrdata drive.txt vout
.endc
.end

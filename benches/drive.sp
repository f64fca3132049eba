cisdrive77 transducer gain from a -20 dBm tone at 77 GHz
.include ../cells/cisdrive77.sp

.param f0=77e9 pavs_dbm=-20
.param amp={sqrt(8*50*1e-3*10**(pavs_dbm/10))}

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k

vsrc src 0 dc 0 sin(0 {amp} {f0})
rsrc src rfin 50
rload rfout 0 50
xdut rfin rfout vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 cisdrive77

.save v(rfout)
.tran 0.2p {40/f0}

.control
run
echo "pavs_dbm = -20"
echo "f0_hz = 77e9"
echo "rload_ohm = 50"
let vout = v(rfout)
set wr_vecnames
set wr_singlescale
wrdata drive.txt vout
.endc
.end

cisdrive77 model: impedances at the interstage split, each side with the other opened
.include model_header.spice
.include model_cells.spice

vcc vcc 0 {vdd}
iref 0 iref 1m
riref iref 0 1meg
catest atest 0 0.3p
ratest atest 0 1meg
rdet ten_det 0 1k
rref ten_ref 0 1k
rs1 ten_s1 0 1k
rs2 ten_s2 0 1k
rin rfin 0 50
rload rfout 0 50
ifirst 0 t3 dc 0 ac 1
isecond 0 t3b dc 0 ac 0
xdut rfin rfout t3 t3b vcc 0 iref atest ten_det ten_ref ten_s1 ten_s2 driver

.control
set num_threads=1

* stage 1 seen from the split, then stage 2
ac lin 1 77e9 77e9
let z_re = real(v(t3))
let z_im = imag(v(t3))
echo "zout1_re = $&z_re"
echo "zout1_im = $&z_im"
alter @ifirst[acmag] = 0
alter @isecond[acmag] = 1
ac lin 1 77e9 77e9
let z_re = real(v(t3b))
let z_im = imag(v(t3b))
echo "zin2_re = $&z_re"
echo "zin2_im = $&z_im"
.endc
.end

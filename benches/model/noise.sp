cisdrive77 model: noise of the detector reading at zero drive
.include model_header.spice
.include model_cells.spice

vcc vcc 0 {vdd}
vtap src 0 dc 0 ac 1
rtap src tap 40
xdet tap det ref vcc 0 detector

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver runs it
option sparse
noise v(det,ref) vtap dec 20 1e3 1e11
setplot noise2
echo "noise_v = $&onoise_total"
.endc
.end

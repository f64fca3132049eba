.subckt bias_cascode CAS VCC GND

* reference
xrt VCC H GND rhigh w=0.5u l=22u   $ 10 uA into the diode
xqd H H L GND npn13G2 Nx=1   $ the VBE that CAS repeats above L
xch H GND cap_cmim w=12.8u l=12.8u m=8   $ 2 pF, without it xq2's Miller feedback through H puts 50 fF on P
xra VCC L GND rhigh w=0.5u l=17.5u   $ with xrb sets L near 1.0 V, so X sits at 0.9 V at typical
xrb L GND GND rhigh w=0.5u l=8.3u   $ carries part of the diode current, which tilts L up with temperature

* error pair
xq1 CAS CAS E GND npn13G2 Nx=1   $ collector on CAS, so its current joins the shunt inside the budget
xq2 P H E GND npn13G2 Nx=1
xrtail E GND GND rppd w=1u l=23u   $ 160 uA tail
xrc VCC P GND rhigh w=0.5u l=8u   $ 26 kohm, gain of about 20 with the pole at P above 1 GHz

* shunt
xqf VCC P G GND npn13G2 Nx=1   $ follower drops P by one VBE to the shunt base
xrg G GND GND rhigh w=0.5u l=5.2u   $ 50 uA keeps the follower fast into xqs
xqs CAS G GND GND npn13G2 Nx=2   $ 0.45 mA at rest, Nx=2 for half the emitter resistance
xrup VCC CAS GND rppd w=2u l=9u   $ 0.6 mA pull-up, which sets how much base current the cell can source

* bypass
xcd CAS GND cap_cmim w=12.8u l=12.8u m=40   $ 10 pF straight on CAS for the top of the band
xrs CAS CB GND rsil w=10u l=3u   $ 3 ohm puts a zero near the loop crossover for phase margin
xcb CB GND cap_cmim w=12.8u l=12.8u m=160   $ 40 pF carries CAS where the loop gain has fallen off
.ends bias_cascode

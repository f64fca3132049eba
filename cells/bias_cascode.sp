.subckt bias_cascode CAS VCC GND

* reference
xrt VCC H GND rhigh w=0.5u l=22u   $ 10 uA into the diode
xqd H H L GND npn13G2 Nx=1   $ the VBE that CAS repeats above L
xch H GND cap_cmim w=18.3u l=18.3u   $ 0.5 pF, without it xq2's Miller feedback through H puts 50 fF on P
xra VCC L GND rhigh w=0.5u l=17.5u   $ with xrb sets L near 1.0 V, so X sits at 0.9 V at typical
xrb L GND GND rhigh w=0.5u l=8.3u   $ carries part of the diode current, which tilts L up with temperature

* error pair
xq1 CAS CAS E GND npn13G2 Nx=1   $ collector on CAS, so its current joins the shunt inside the budget
xq2 P H E GND npn13G2 Nx=1
xrtail E GND GND rppd w=1u l=23u   $ 160 uA tail
xrc VCC P GND rhigh w=0.5u l=4u   $ 13 kohm, gain of about 10, so the pole that the drawn wiring puts on P stays above the crossover

* shunt
xqf VCC P G GND npn13G2 Nx=1   $ follower drops P by one VBE to the shunt base
xrg G GND GND rhigh w=0.5u l=5.2u   $ 50 uA keeps the follower fast into xqs
xqs CAS G GND GND npn13G2 Nx=2   $ 0.45 mA at rest, Nx=2 for half the emitter resistance
xrup VCC CAS GND rppd w=2u l=9u   $ 0.6 mA pull-up, which sets how much base current the cell can source

* compensation
* keep capacitance off CAS beyond the bypass beside the bases, because it pulls the series
* resonance of the base wire below the band and the common-base devices then turn regenerative
xrs CAS COMP GND rsil w=10u l=7u   $ 5.8 ohm, a zero near crossover that also isolates the capacitors from the bases at the carrier
xcb1 COMP GND cap_cmim w=66u l=66u   $ three 6.5 pF units, each under the kit's 8 pF and 5625 um2 limits
xcb2 COMP GND cap_cmim w=66u l=66u
xcb3 COMP GND cap_cmim w=66u l=66u
.ends bias_cascode

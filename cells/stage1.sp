.subckt stage1 B VB X C CB CAS S D E GND

* main units
xa1 X b1 E GND npn13G2 Nx=1   $ 1 mA unit, half the density of peak fT at 125 C to keep the swing peak under ikf
xra1 VB b1 GND rhigh w=0.5u l=32u   $ about 100 kohm, 7 VT of ballast at beta 550
xca1 B b1 cap_cmim w=6.3u l=6.3u   $ about 60 fF, a fifth of the unit's input reactance
xa2 X b2 E GND npn13G2 Nx=1
xra2 VB b2 GND rhigh w=0.5u l=32u
xca2 B b2 cap_cmim w=6.3u l=6.3u
xa3 X b3 E GND npn13G2 Nx=1
xra3 VB b3 GND rhigh w=0.5u l=32u
xca3 B b3 cap_cmim w=6.3u l=6.3u
xa4 X b4 E GND npn13G2 Nx=1
xra4 VB b4 GND rhigh w=0.5u l=32u
xca4 B b4 cap_cmim w=6.3u l=6.3u
xa5 X b5 E GND npn13G2 Nx=1
xra5 VB b5 GND rhigh w=0.5u l=32u
xca5 B b5 cap_cmim w=6.3u l=6.3u
xa6 X b6 E GND npn13G2 Nx=1
xra6 VB b6 GND rhigh w=0.5u l=32u
xca6 B b6 cap_cmim w=6.3u l=6.3u
xa7 X b7 E GND npn13G2 Nx=1
xra7 VB b7 GND rhigh w=0.5u l=32u
xca7 B b7 cap_cmim w=6.3u l=6.3u

* sense units
xs1 S s1 E GND npn13G2 Nx=1
xrs1 VB s1 GND rhigh w=0.5u l=32u
xcs1 B s1 cap_cmim w=6.3u l=6.3u
xs2 S s2 E GND npn13G2 Nx=1
xrs2 VB s2 GND rhigh w=0.5u l=32u
xcs2 B s2 cap_cmim w=6.3u l=6.3u

* dump cascodes of the sense units
xd1 C D S GND npn13G2 Nx=1
xd2 C D S GND npn13G2 Nx=1
xrd CAS D GND rppd w=0.5u l=19u   $ about 10 kohm, 20 mV of drop at rest and 0.2 mA into the pull-down
xcd D GND cap_cmim w=12.8u l=12.8u   $ 250 fF, dump bases grounded at the carrier

* common-base device
xc C CB X GND npn13G2 Nx=8   $ two Nx=8 share 7 mA, so the peak stays under half of ikf
xc2 C CB X GND npn13G2 Nx=8
.ends stage1

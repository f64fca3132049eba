.subckt stage2 B VB X C CB CAS S D E GND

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
xa8 X b8 E GND npn13G2 Nx=1
xra8 VB b8 GND rhigh w=0.5u l=32u
xca8 B b8 cap_cmim w=6.3u l=6.3u
xa9 X b9 E GND npn13G2 Nx=1
xra9 VB b9 GND rhigh w=0.5u l=32u
xca9 B b9 cap_cmim w=6.3u l=6.3u
xa10 X b10 E GND npn13G2 Nx=1
xra10 VB b10 GND rhigh w=0.5u l=32u
xca10 B b10 cap_cmim w=6.3u l=6.3u
xa11 X b11 E GND npn13G2 Nx=1
xra11 VB b11 GND rhigh w=0.5u l=32u
xca11 B b11 cap_cmim w=6.3u l=6.3u
xa12 X b12 E GND npn13G2 Nx=1
xra12 VB b12 GND rhigh w=0.5u l=32u
xca12 B b12 cap_cmim w=6.3u l=6.3u
xa13 X b13 E GND npn13G2 Nx=1
xra13 VB b13 GND rhigh w=0.5u l=32u
xca13 B b13 cap_cmim w=6.3u l=6.3u
xa14 X b14 E GND npn13G2 Nx=1
xra14 VB b14 GND rhigh w=0.5u l=32u
xca14 B b14 cap_cmim w=6.3u l=6.3u
xa15 X b15 E GND npn13G2 Nx=1
xra15 VB b15 GND rhigh w=0.5u l=32u
xca15 B b15 cap_cmim w=6.3u l=6.3u
xa16 X b16 E GND npn13G2 Nx=1
xra16 VB b16 GND rhigh w=0.5u l=32u
xca16 B b16 cap_cmim w=6.3u l=6.3u
xa17 X b17 E GND npn13G2 Nx=1
xra17 VB b17 GND rhigh w=0.5u l=32u
xca17 B b17 cap_cmim w=6.3u l=6.3u
xa18 X b18 E GND npn13G2 Nx=1
xra18 VB b18 GND rhigh w=0.5u l=32u
xca18 B b18 cap_cmim w=6.3u l=6.3u
xa19 X b19 E GND npn13G2 Nx=1
xra19 VB b19 GND rhigh w=0.5u l=32u
xca19 B b19 cap_cmim w=6.3u l=6.3u
xa20 X b20 E GND npn13G2 Nx=1
xra20 VB b20 GND rhigh w=0.5u l=32u
xca20 B b20 cap_cmim w=6.3u l=6.3u
xa21 X b21 E GND npn13G2 Nx=1
xra21 VB b21 GND rhigh w=0.5u l=32u
xca21 B b21 cap_cmim w=6.3u l=6.3u
xa22 X b22 E GND npn13G2 Nx=1
xra22 VB b22 GND rhigh w=0.5u l=32u
xca22 B b22 cap_cmim w=6.3u l=6.3u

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
xc C CB X GND npn13G2 Nx=10   $ three Nx=10 share 22 mA, so the peak stays under two thirds of ikf
xc2 C CB X GND npn13G2 Nx=10
xc3 C CB X GND npn13G2 Nx=10
.ends stage2

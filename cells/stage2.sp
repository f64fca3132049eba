.subckt stage2 B VB X C CB CAS S D E GND

* unit row, sense units placed symmetrically about its centre
xa1a X b1 E GND npn13G2 Nx=1   $ one unit is two instances at 0.5 mA, the reference's density
xa1b X b1 E GND npn13G2 Nx=1
xra1 VB b1 GND rhigh w=0.5u l=32u   $ about 100 kohm, 7 VT of ballast at beta 600
xca1 B b1 cap_cmim w=6.3u l=6.3u   $ about 60 fF, a fifth of the unit's input reactance
xa2a X b2 E GND npn13G2 Nx=1
xa2b X b2 E GND npn13G2 Nx=1
xra2 VB b2 GND rhigh w=0.5u l=32u
xca2 B b2 cap_cmim w=6.3u l=6.3u
xa3a X b3 E GND npn13G2 Nx=1
xa3b X b3 E GND npn13G2 Nx=1
xra3 VB b3 GND rhigh w=0.5u l=32u
xca3 B b3 cap_cmim w=6.3u l=6.3u
xs1a S s1 E GND npn13G2 Nx=1
xs1b S s1 E GND npn13G2 Nx=1
xrs1 VB s1 GND rhigh w=0.5u l=32u
xcs1 B s1 cap_cmim w=6.3u l=6.3u
xa4a X b4 E GND npn13G2 Nx=1
xa4b X b4 E GND npn13G2 Nx=1
xra4 VB b4 GND rhigh w=0.5u l=32u
xca4 B b4 cap_cmim w=6.3u l=6.3u
xa5a X b5 E GND npn13G2 Nx=1
xa5b X b5 E GND npn13G2 Nx=1
xra5 VB b5 GND rhigh w=0.5u l=32u
xca5 B b5 cap_cmim w=6.3u l=6.3u
xa6a X b6 E GND npn13G2 Nx=1
xa6b X b6 E GND npn13G2 Nx=1
xra6 VB b6 GND rhigh w=0.5u l=32u
xca6 B b6 cap_cmim w=6.3u l=6.3u
xa7a X b7 E GND npn13G2 Nx=1
xa7b X b7 E GND npn13G2 Nx=1
xra7 VB b7 GND rhigh w=0.5u l=32u
xca7 B b7 cap_cmim w=6.3u l=6.3u
xa8a X b8 E GND npn13G2 Nx=1
xa8b X b8 E GND npn13G2 Nx=1
xra8 VB b8 GND rhigh w=0.5u l=32u
xca8 B b8 cap_cmim w=6.3u l=6.3u
xs2a S s2 E GND npn13G2 Nx=1
xs2b S s2 E GND npn13G2 Nx=1
xrs2 VB s2 GND rhigh w=0.5u l=32u
xcs2 B s2 cap_cmim w=6.3u l=6.3u
xa9a X b9 E GND npn13G2 Nx=1
xa9b X b9 E GND npn13G2 Nx=1
xra9 VB b9 GND rhigh w=0.5u l=32u
xca9 B b9 cap_cmim w=6.3u l=6.3u
xa10a X b10 E GND npn13G2 Nx=1
xa10b X b10 E GND npn13G2 Nx=1
xra10 VB b10 GND rhigh w=0.5u l=32u
xca10 B b10 cap_cmim w=6.3u l=6.3u
xa11a X b11 E GND npn13G2 Nx=1
xa11b X b11 E GND npn13G2 Nx=1
xra11 VB b11 GND rhigh w=0.5u l=32u
xca11 B b11 cap_cmim w=6.3u l=6.3u
xa12a X b12 E GND npn13G2 Nx=1
xa12b X b12 E GND npn13G2 Nx=1
xra12 VB b12 GND rhigh w=0.5u l=32u
xca12 B b12 cap_cmim w=6.3u l=6.3u
xs3a S s3 E GND npn13G2 Nx=1
xs3b S s3 E GND npn13G2 Nx=1
xrs3 VB s3 GND rhigh w=0.5u l=32u
xcs3 B s3 cap_cmim w=6.3u l=6.3u
xa13a X b13 E GND npn13G2 Nx=1
xa13b X b13 E GND npn13G2 Nx=1
xra13 VB b13 GND rhigh w=0.5u l=32u
xca13 B b13 cap_cmim w=6.3u l=6.3u
xa14a X b14 E GND npn13G2 Nx=1
xa14b X b14 E GND npn13G2 Nx=1
xra14 VB b14 GND rhigh w=0.5u l=32u
xca14 B b14 cap_cmim w=6.3u l=6.3u
xa15a X b15 E GND npn13G2 Nx=1
xa15b X b15 E GND npn13G2 Nx=1
xra15 VB b15 GND rhigh w=0.5u l=32u
xca15 B b15 cap_cmim w=6.3u l=6.3u
xa16a X b16 E GND npn13G2 Nx=1
xa16b X b16 E GND npn13G2 Nx=1
xra16 VB b16 GND rhigh w=0.5u l=32u
xca16 B b16 cap_cmim w=6.3u l=6.3u
xa17a X b17 E GND npn13G2 Nx=1
xa17b X b17 E GND npn13G2 Nx=1
xra17 VB b17 GND rhigh w=0.5u l=32u
xca17 B b17 cap_cmim w=6.3u l=6.3u
xs4a S s4 E GND npn13G2 Nx=1
xs4b S s4 E GND npn13G2 Nx=1
xrs4 VB s4 GND rhigh w=0.5u l=32u
xcs4 B s4 cap_cmim w=6.3u l=6.3u
xa18a X b18 E GND npn13G2 Nx=1
xa18b X b18 E GND npn13G2 Nx=1
xra18 VB b18 GND rhigh w=0.5u l=32u
xca18 B b18 cap_cmim w=6.3u l=6.3u
xa19a X b19 E GND npn13G2 Nx=1
xa19b X b19 E GND npn13G2 Nx=1
xra19 VB b19 GND rhigh w=0.5u l=32u
xca19 B b19 cap_cmim w=6.3u l=6.3u
xa20a X b20 E GND npn13G2 Nx=1
xa20b X b20 E GND npn13G2 Nx=1
xra20 VB b20 GND rhigh w=0.5u l=32u
xca20 B b20 cap_cmim w=6.3u l=6.3u

* dump cascodes of the sense units
xd1 C D S GND npn13G2 Nx=1
xd2 C D S GND npn13G2 Nx=1
xd3 C D S GND npn13G2 Nx=1
xd4 C D S GND npn13G2 Nx=1
xrd CAS D GND rppd w=0.5u l=9.5u   $ about 5 kohm for four dumps, 20 mV of drop at rest and 0.4 mA into the pull-down
xcd D GND cap_cmim w=12.8u l=12.8u   $ 250 fF, dump bases grounded at the carrier

* common-base device
xc C CB X GND npn13G2 Nx=10   $ three Nx=10 share the main units' 20 mA, so the peak stays under two thirds of ikf
xc2 C CB X GND npn13G2 Nx=10
xc3 C CB X GND npn13G2 Nx=10
.ends stage2

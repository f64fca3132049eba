.subckt stage1 B VB X C CB CAS S D E GND

* unit row, sense units placed symmetrically about its centre
xa1a X b1 E GND npn13G2 Nx=1   $ one unit is three instances at 0.33 mA, each with its own area draw, which the unit averages
xa1b X b1 E GND npn13G2 Nx=1
xa1c X b1 E GND npn13G2 Nx=1
xra1 VB b1 GND rhigh w=0.5u l=37u   $ longer than a stage-2 ballast, because the unit runs at the reference's lower density
xca1 B b1 cap_cmim w=6.3u l=6.3u   $ about 60 fF, a fifth of the unit's input reactance
xa2a X b2 E GND npn13G2 Nx=1
xa2b X b2 E GND npn13G2 Nx=1
xa2c X b2 E GND npn13G2 Nx=1
xra2 VB b2 GND rhigh w=0.5u l=37u
xca2 B b2 cap_cmim w=6.3u l=6.3u
xs1a S s1 E GND npn13G2 Nx=1
xs1b S s1 E GND npn13G2 Nx=1
xs1c S s1 E GND npn13G2 Nx=1
xrs1 VB s1 GND rhigh w=0.5u l=37u
xcs1 B s1 cap_cmim w=6.3u l=6.3u
xa3a X b3 E GND npn13G2 Nx=1
xa3b X b3 E GND npn13G2 Nx=1
xa3c X b3 E GND npn13G2 Nx=1
xra3 VB b3 GND rhigh w=0.5u l=37u
xca3 B b3 cap_cmim w=6.3u l=6.3u
xa4a X b4 E GND npn13G2 Nx=1
xa4b X b4 E GND npn13G2 Nx=1
xa4c X b4 E GND npn13G2 Nx=1
xra4 VB b4 GND rhigh w=0.5u l=37u
xca4 B b4 cap_cmim w=6.3u l=6.3u
xa5a X b5 E GND npn13G2 Nx=1
xa5b X b5 E GND npn13G2 Nx=1
xa5c X b5 E GND npn13G2 Nx=1
xra5 VB b5 GND rhigh w=0.5u l=37u
xca5 B b5 cap_cmim w=6.3u l=6.3u
xs2a S s2 E GND npn13G2 Nx=1
xs2b S s2 E GND npn13G2 Nx=1
xs2c S s2 E GND npn13G2 Nx=1
xrs2 VB s2 GND rhigh w=0.5u l=37u
xcs2 B s2 cap_cmim w=6.3u l=6.3u
xa6a X b6 E GND npn13G2 Nx=1
xa6b X b6 E GND npn13G2 Nx=1
xa6c X b6 E GND npn13G2 Nx=1
xra6 VB b6 GND rhigh w=0.5u l=37u
xca6 B b6 cap_cmim w=6.3u l=6.3u
xa7a X b7 E GND npn13G2 Nx=1
xa7b X b7 E GND npn13G2 Nx=1
xa7c X b7 E GND npn13G2 Nx=1
xra7 VB b7 GND rhigh w=0.5u l=37u
xca7 B b7 cap_cmim w=6.3u l=6.3u

* dump cascodes of the sense units
xd1 C D S GND npn13G2 Nx=1
xd2 C D S GND npn13G2 Nx=1
xrd CAS D GND rppd w=0.5u l=19u   $ about 10 kohm, 20 mV of drop at rest and 0.2 mA into the pull-down
xcd D GND cap_cmim w=12.8u l=12.8u   $ 250 fF, dump bases grounded at the carrier

* common-base device
xc C CB X GND npn13G2 Nx=8   $ two Nx=8 share the stage current, so the peak stays under half of ikf
xc2 C CB X GND npn13G2 Nx=8
.ends stage1

.subckt stage1 B VB X C CB CAS S D E GND

* instance row, sense instances placed symmetrically about its centre
xqa1 X b1 E GND npn13G2 Nx=1   $ 0.33 mA an instance, each with a ballast of its own so that extraction keeps its area draw apart
xra1 VB b1 GND rhigh w=0.5u l=111u   $ 360 kohm, three times the old three-instance unit's, the same drop at the reference's lower density
xca1 B b1 cap_cmim w=3.64u l=3.64u   $ about 20 fF, a fifth of the instance's input reactance
xqs1 S b2 E GND npn13G2 Nx=1
xrs1 VB b2 GND rhigh w=0.5u l=111u
xcs1 B b2 cap_cmim w=3.64u l=3.64u
xqa2 X b3 E GND npn13G2 Nx=1
xra2 VB b3 GND rhigh w=0.5u l=111u
xca2 B b3 cap_cmim w=3.64u l=3.64u
xqa3 X b4 E GND npn13G2 Nx=1
xra3 VB b4 GND rhigh w=0.5u l=111u
xca3 B b4 cap_cmim w=3.64u l=3.64u
xqs2 S b5 E GND npn13G2 Nx=1
xrs2 VB b5 GND rhigh w=0.5u l=111u
xcs2 B b5 cap_cmim w=3.64u l=3.64u
xqa4 X b6 E GND npn13G2 Nx=1
xra4 VB b6 GND rhigh w=0.5u l=111u
xca4 B b6 cap_cmim w=3.64u l=3.64u
xqa5 X b7 E GND npn13G2 Nx=1
xra5 VB b7 GND rhigh w=0.5u l=111u
xca5 B b7 cap_cmim w=3.64u l=3.64u
xqs3 S b8 E GND npn13G2 Nx=1
xrs3 VB b8 GND rhigh w=0.5u l=111u
xcs3 B b8 cap_cmim w=3.64u l=3.64u
xqa6 X b9 E GND npn13G2 Nx=1
xra6 VB b9 GND rhigh w=0.5u l=111u
xca6 B b9 cap_cmim w=3.64u l=3.64u
xqa7 X b10 E GND npn13G2 Nx=1
xra7 VB b10 GND rhigh w=0.5u l=111u
xca7 B b10 cap_cmim w=3.64u l=3.64u
xqs4 S b11 E GND npn13G2 Nx=1
xrs4 VB b11 GND rhigh w=0.5u l=111u
xcs4 B b11 cap_cmim w=3.64u l=3.64u
xqa8 X b12 E GND npn13G2 Nx=1
xra8 VB b12 GND rhigh w=0.5u l=111u
xca8 B b12 cap_cmim w=3.64u l=3.64u
xqa9 X b13 E GND npn13G2 Nx=1
xra9 VB b13 GND rhigh w=0.5u l=111u
xca9 B b13 cap_cmim w=3.64u l=3.64u
xqs5 S b14 E GND npn13G2 Nx=1
xrs5 VB b14 GND rhigh w=0.5u l=111u
xcs5 B b14 cap_cmim w=3.64u l=3.64u
xqa10 X b15 E GND npn13G2 Nx=1
xra10 VB b15 GND rhigh w=0.5u l=111u
xca10 B b15 cap_cmim w=3.64u l=3.64u
xqa11 X b16 E GND npn13G2 Nx=1
xra11 VB b16 GND rhigh w=0.5u l=111u
xca11 B b16 cap_cmim w=3.64u l=3.64u
xqs6 S b17 E GND npn13G2 Nx=1
xrs6 VB b17 GND rhigh w=0.5u l=111u
xcs6 B b17 cap_cmim w=3.64u l=3.64u
xqa12 X b18 E GND npn13G2 Nx=1
xra12 VB b18 GND rhigh w=0.5u l=111u
xca12 B b18 cap_cmim w=3.64u l=3.64u
xqa13 X b19 E GND npn13G2 Nx=1
xra13 VB b19 GND rhigh w=0.5u l=111u
xca13 B b19 cap_cmim w=3.64u l=3.64u
xqs7 S b20 E GND npn13G2 Nx=1
xrs7 VB b20 GND rhigh w=0.5u l=111u
xcs7 B b20 cap_cmim w=3.64u l=3.64u
xqa14 X b21 E GND npn13G2 Nx=1
xra14 VB b21 GND rhigh w=0.5u l=111u
xca14 B b21 cap_cmim w=3.64u l=3.64u
xqa15 X b22 E GND npn13G2 Nx=1
xra15 VB b22 GND rhigh w=0.5u l=111u
xca15 B b22 cap_cmim w=3.64u l=3.64u
xqs8 S b23 E GND npn13G2 Nx=1
xrs8 VB b23 GND rhigh w=0.5u l=111u
xcs8 B b23 cap_cmim w=3.64u l=3.64u
xqa16 X b24 E GND npn13G2 Nx=1
xra16 VB b24 GND rhigh w=0.5u l=111u
xca16 B b24 cap_cmim w=3.64u l=3.64u
xqa17 X b25 E GND npn13G2 Nx=1
xra17 VB b25 GND rhigh w=0.5u l=111u
xca17 B b25 cap_cmim w=3.64u l=3.64u
xqs9 S b26 E GND npn13G2 Nx=1
xrs9 VB b26 GND rhigh w=0.5u l=111u
xcs9 B b26 cap_cmim w=3.64u l=3.64u
xqa18 X b27 E GND npn13G2 Nx=1
xra18 VB b27 GND rhigh w=0.5u l=111u
xca18 B b27 cap_cmim w=3.64u l=3.64u

* dump cascodes of the sense instances
xd1 C D S GND npn13G2 Nx=1
xd2 C D S GND npn13G2 Nx=1
xrd CAS D GND rppd w=0.5u l=9.5u   $ about 5 kohm, so the nine sense instances' base current drops little, 0.3 mA into the pull-down
xcd D GND cap_cmim w=12.8u l=12.8u   $ 250 fF, dump bases grounded at the carrier

* common-base device
xc C CB X GND npn13G2 Nx=8   $ two Nx=8 share the main instances' 6 mA, so the peak stays under half of ikf
xc2 C CB X GND npn13G2 Nx=8
.ends stage1

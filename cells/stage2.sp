.subckt cluster2 B VB X C CB S D E GND

* instance row, sense instances placed symmetrically about its centre
xqa1 X b1 E GND npn13G2 Nx=1   $ 0.5 mA an instance, the reference's density, each with a ballast of its own
xra1 VB b1 GND rhigh w=0.5u l=64u   $ about 200 kohm, twice the old two-instance unit's, 7 VT of ballast at beta 600
xca1 B b1 cap_cmim w=4.45u l=4.45u   $ about 30 fF, a fifth of the instance's input reactance
xqs1 S b2 E GND npn13G2 Nx=1
xrs1 VB b2 GND rhigh w=0.5u l=64u
xcs1 B b2 cap_cmim w=4.45u l=4.45u
xqa2 X b3 E GND npn13G2 Nx=1
xra2 VB b3 GND rhigh w=0.5u l=64u
xca2 B b3 cap_cmim w=4.45u l=4.45u
xqa3 X b4 E GND npn13G2 Nx=1
xra3 VB b4 GND rhigh w=0.5u l=64u
xca3 B b4 cap_cmim w=4.45u l=4.45u
xqs2 S b5 E GND npn13G2 Nx=1
xrs2 VB b5 GND rhigh w=0.5u l=64u
xcs2 B b5 cap_cmim w=4.45u l=4.45u
xqa4 X b6 E GND npn13G2 Nx=1
xra4 VB b6 GND rhigh w=0.5u l=64u
xca4 B b6 cap_cmim w=4.45u l=4.45u
xqa5 X b7 E GND npn13G2 Nx=1
xra5 VB b7 GND rhigh w=0.5u l=64u
xca5 B b7 cap_cmim w=4.45u l=4.45u
xqs3 S b8 E GND npn13G2 Nx=1
xrs3 VB b8 GND rhigh w=0.5u l=64u
xcs3 B b8 cap_cmim w=4.45u l=4.45u
xqa6 X b9 E GND npn13G2 Nx=1
xra6 VB b9 GND rhigh w=0.5u l=64u
xca6 B b9 cap_cmim w=4.45u l=4.45u
xqa7 X b10 E GND npn13G2 Nx=1
xra7 VB b10 GND rhigh w=0.5u l=64u
xca7 B b10 cap_cmim w=4.45u l=4.45u
xqs4 S b11 E GND npn13G2 Nx=1
xrs4 VB b11 GND rhigh w=0.5u l=64u
xcs4 B b11 cap_cmim w=4.45u l=4.45u
xqa8 X b12 E GND npn13G2 Nx=1
xra8 VB b12 GND rhigh w=0.5u l=64u
xca8 B b12 cap_cmim w=4.45u l=4.45u


* dump cascode of the cluster's sense instances
xd C D S GND npn13G2 Nx=2   $ 2 mA, the old dumps' density

* common-base device
xc C CB X GND npn13G2 Nx=6   $ 4 mA of main instances, under two thirds of ikf at the peak as before
.ends cluster2

.subckt stage2 B1 B2 B3 B4 VB X1 X2 X3 X4 C1 C2 C3 C4 CB1 CB2 CB3 CB4 CAS S D E GND

* four clusters, each fed by its own branch of the base fork
xk1 B1 VB X1 C1 CB1 S D E GND cluster2
xk2 B2 VB X2 C2 CB2 S D E GND cluster2
xk3 B3 VB X3 C3 CB3 S D E GND cluster2
xk4 B4 VB X4 C4 CB4 S D E GND cluster2

* dump bases
xrd CAS D GND rppd w=0.5u l=9.5u   $ about 5 kohm, 0.4 mA into the pull-down
xcd D GND cap_cmim w=12.8u l=12.8u   $ 250 fF, dump bases grounded at the carrier
.ends stage2

.include stage1.sp
.include stage2.sp
.include bias_mirror.sp
.include bias_cascode.sp

.subckt pa_core B1 C2 B3 C4 CB1 CB2 CAS1 CAS2 E1 E2 S1 S2 D1 D2 IREF VCC GND

* gain stages
xstage1 B1 VB1 X1 C2 CB1 CAS1 S1 D1 E1 GND stage1
xstage2 B3 VB2 X2 C4 CB2 CAS2 S2 D2 E2 GND stage2

* bias
xmirror IREF VB1 VB2 VCC GND bias_mirror
xcas1 CAS1 VCC GND bias_cascode
xcas2 CAS2 VCC GND bias_cascode

* common-base bypass, 250 fF units beside each base
xbc1a CAS1 GND cap_cmim w=12.8u l=12.8u
xbc1b CAS1 GND cap_cmim w=12.8u l=12.8u
xbc1c CAS1 GND cap_cmim w=12.8u l=12.8u
xbc1d CAS1 GND cap_cmim w=12.8u l=12.8u
xbc2a CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2b CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2c CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2d CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2e CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2f CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2g CAS2 GND cap_cmim w=12.8u l=12.8u
xbc2h CAS2 GND cap_cmim w=12.8u l=12.8u

* supply bypass
xbv1 VCC GND cap_cmim w=12.8u l=12.8u
xbv2 VCC GND cap_cmim w=12.8u l=12.8u
xbv3 VCC GND cap_cmim w=12.8u l=12.8u
xbv4 VCC GND cap_cmim w=12.8u l=12.8u

.ends pa_core

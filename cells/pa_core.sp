.include stage1.sp
.include stage2.sp
.include bias_mirror.sp
.include bias_cascode.sp

.subckt pa_core B1 C2 CB1 B3_1 B3_2 B3_3 B3_4 X2_1 X2_2 X2_3 X2_4 C4_1 C4_2 C4_3 C4_4 CB2_1 CB2_2 CB2_3 CB2_4
+ CAS1 CAS2 E1 E2 S1 S2 D1 D2 IREF VCC GND

* gain stages
xstage1 B1 VB1 X1 C2 CB1 CAS1 S1 D1 E1 GND stage1
xstage2 B3_1 B3_2 B3_3 B3_4 VB2 X2_1 X2_2 X2_3 X2_4 C4_1 C4_2 C4_3 C4_4 CB2_1 CB2_2 CB2_3 CB2_4 CAS2 S2 D2 E2 GND stage2

* bias
xmirror IREF VB1 VB2 VCC GND bias_mirror
xcas1 CAS1 VCC GND bias_cascode
xcas2 CAS2 VCC GND bias_cascode

* common-base bypass, 250 fF units beside each base
xbc1a CAS1 GND cap_cmim w=12.8u l=12.8u
xbc1b CAS1 GND cap_cmim w=12.8u l=12.8u
xbc1c CAS1 GND cap_cmim w=12.8u l=12.8u
xbc1d CAS1 GND cap_cmim w=12.8u l=12.8u
xbc2a1 CB2_1 GND cap_cmim w=12.8u l=12.8u
xbc2b1 CB2_1 GND cap_cmim w=12.8u l=12.8u
xbc2a2 CB2_2 GND cap_cmim w=12.8u l=12.8u
xbc2b2 CB2_2 GND cap_cmim w=12.8u l=12.8u
xbc2a3 CB2_3 GND cap_cmim w=12.8u l=12.8u
xbc2b3 CB2_3 GND cap_cmim w=12.8u l=12.8u
xbc2a4 CB2_4 GND cap_cmim w=12.8u l=12.8u
xbc2b4 CB2_4 GND cap_cmim w=12.8u l=12.8u

* supply bypass
xbv1 VCC GND cap_cmim w=12.8u l=12.8u
xbv2 VCC GND cap_cmim w=12.8u l=12.8u
xbv3 VCC GND cap_cmim w=12.8u l=12.8u
xbv4 VCC GND cap_cmim w=12.8u l=12.8u

.ends pa_core

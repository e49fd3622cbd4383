** balun_lna as xschem writes it, with one device of each kind the layout draws
.subckt balun_lna RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS
*.PININFO VDD:B VSS:B LNAP:O RFIN:I VB1:I VB2:I LNAN:O VBCS:I
XM3 A3 VB2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=16 m=1
XR3 LNAP A3 VSS rppd w=2u l=4u m=1 b=0
XM1 LNAP G1 RFIN VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XRS RFIN VSS VSS rppd w=4u l=5.6u m=1 b=0
XM4 A4 VB2 VDD VDD sg13_lv_pmos w=160u l=0.13u ng=64 m=1
XR4 LNAN A4 VSS rppd w=3u l=2.4u m=1 b=0
XM2 LNAN G2 VSS VSS sg13_lv_nmos w=120u l=0.13u
+ ng=48 m=1
XCC RFIN G2 cap_cmim w=45u l=45u m=1
XRG G2 VBCS VSS rppd w=0.5u l=40u m=1 b=0
XRB1 VB1 G1 VSS rppd w=0.5u l=40u m=1 b=0
XCB LNAN G1 cap_cmim w=20u l=20u m=1
XMD1 RFIN VSS RFIN VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 m=1
.ends

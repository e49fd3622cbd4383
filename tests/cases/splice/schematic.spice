** rx_frontend written for the splice tests
.subckt rx_frontend RFIN LNAP LNAN VDD VSS
XLNA RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS balun_lna
.ends

.subckt balun_lna RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS
XM1 LNAP G1 RFIN VSS sg13_lv_nmos w=40u l=0.13u ng=8 m=1
.ends

.subckt passive_mixer LNAP LNAN VSS
XCRFP LNAP RFP cap_cmim w=28u l=28u m=1
.ends

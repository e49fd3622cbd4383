* balun_lna, a small extracted netlist written for the splice tests
.subckt balun_lna RFIN LNAP LNAN VB1 VBCS VB2 VDD VSS
X0 LNAP__label2xt1 g1 RFIN__label0xt2 VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X1 RFIN g2__a_1 cap_cmim l=45u w=45u
Rw0 LNAP LNAP__label2xt1 2.5
Rw1 LNAP__label2xt1 LNAP__label2xn3 1.25
Rw2 RFIN RFIN__label0xt2 0.5
Rw3 g2 g2__a_1 3
Cw0 LNAP__label2xn3 VSS 3.02149e-15
Cw1 LNAP RFIN__label0xt2 4.22901e-15
Cw2 LNAN__label1xt25 LNAP__label2xt1 7.661e-17
Cw3 LNAN VSS 2e-15
Cw4 g1 VSS 1.5e-15
Cw5 g2__a_1 VSS 20e-15
Cw6 g1 g2 0.25e-15
Cw7 RFIN VSS 6e-15
.ends balun_lna

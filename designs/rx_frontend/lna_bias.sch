v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias} -160 -1500 0 0 0.6 0.6 {}
T {power-down inverter} 0 -1420 0 0 0.4 0.4 {layer=4}
T {reference} 400 -1420 0 0 0.4 0.4 {layer=4}
T {start-up} 1040 -1420 0 0 0.4 0.4 {layer=4}
T {power-down clamps} 1700 -1420 0 0 0.4 0.4 {layer=4}
T {M1 replica} 0 -820 0 0 0.4 0.4 {layer=4}
T {M2 replica} 400 -820 0 0 0.4 0.4 {layer=4}
T {load copy and reference resistor} 800 -820 0 0 0.4 0.4 {layer=4}
T {OTA} 1440 -820 0 0 0.4 0.4 {layer=4}
T {VB divider} 1900 -820 0 0 0.4 0.4 {layer=4}
T {decoupling} 0 -220 0 0 0.4 0.4 {layer=4}
N 60 -1320 120 -1320 {lab=VDD}
N 120 -1320 160 -1320 {lab=VDD}
N 120 -1320 120 -1270 {lab=VDD}
N 120 -1240 160 -1240 {lab=VDD}
N 160 -1320 160 -1240 {lab=VDD}
N 60 -1020 120 -1020 {lab=VSS}
N 120 -1020 160 -1020 {lab=VSS}
N 120 -1070 120 -1020 {lab=VSS}
N 120 -1100 160 -1100 {lab=VSS}
N 160 -1100 160 -1020 {lab=VSS}
N 120 -1210 120 -1170 {lab=PDB}
N 120 -1170 120 -1130 {lab=PDB}
N 120 -1170 220 -1170 {lab=PDB}
N 40 -1240 80 -1240 {lab=PD}
N 40 -1240 40 -1170 {lab=PD}
N 40 -1170 40 -1100 {lab=PD}
N 40 -1100 80 -1100 {lab=PD}
N 0 -1170 40 -1170 {lab=PD}
N 420 -1320 460 -1320 {lab=VDD}
N 460 -1320 500 -1320 {lab=VDD}
N 500 -1320 800 -1320 {lab=VDD}
N 800 -1320 840 -1320 {lab=VDD}
N 840 -1320 880 -1320 {lab=VDD}
N 500 -1320 500 -1270 {lab=VDD}
N 460 -1240 500 -1240 {lab=VDD}
N 460 -1320 460 -1240 {lab=VDD}
N 800 -1320 800 -1270 {lab=VDD}
N 800 -1240 840 -1240 {lab=VDD}
N 840 -1320 840 -1240 {lab=VDD}
N 540 -1240 700 -1240 {lab=NP}
N 700 -1240 760 -1240 {lab=NP}
N 800 -1210 800 -1170 {lab=NP}
N 800 -1170 800 -1130 {lab=NP}
N 700 -1170 800 -1170 {lab=NP}
N 700 -1240 700 -1170 {lab=NP}
N 500 -1210 500 -1170 {lab=NB}
N 500 -1170 500 -1130 {lab=NB}
N 500 -1170 600 -1170 {lab=NB}
N 600 -1170 600 -1100 {lab=NB}
N 540 -1100 600 -1100 {lab=NB}
N 600 -1100 760 -1100 {lab=NB}
N 800 -1070 800 -1010 {lab=NR}
N 500 -1070 500 -900 {lab=VSS}
N 460 -1100 500 -1100 {lab=VSS}
N 460 -1100 460 -900 {lab=VSS}
N 800 -950 800 -900 {lab=VSS}
N 800 -1100 840 -1100 {lab=VSS}
N 840 -1100 840 -900 {lab=VSS}
N 420 -900 460 -900 {lab=VSS}
N 460 -900 500 -900 {lab=VSS}
N 500 -900 800 -900 {lab=VSS}
N 800 -900 840 -900 {lab=VSS}
N 840 -900 880 -900 {lab=VSS}
N 1040 -1320 1100 -1320 {lab=VDD}
N 1100 -1320 1140 -1320 {lab=VDD}
N 1100 -1320 1100 -1270 {lab=VDD}
N 1100 -1240 1140 -1240 {lab=VDD}
N 1140 -1320 1140 -1240 {lab=VDD}
N 1100 -1210 1100 -1150 {lab=SU}
N 1100 -1150 1100 -1090 {lab=SU}
N 1100 -1150 1280 -1150 {lab=SU}
N 1280 -1150 1280 -1090 {lab=SU}
N 1280 -1150 1400 -1150 {lab=SU}
N 1400 -1150 1400 -1060 {lab=SU}
N 1400 -1060 1460 -1060 {lab=SU}
N 1040 -980 1100 -980 {lab=VSS}
N 1100 -980 1140 -980 {lab=VSS}
N 1140 -980 1280 -980 {lab=VSS}
N 1280 -980 1320 -980 {lab=VSS}
N 1320 -980 1500 -980 {lab=VSS}
N 1500 -980 1540 -980 {lab=VSS}
N 1100 -1030 1100 -980 {lab=VSS}
N 1100 -1060 1140 -1060 {lab=VSS}
N 1140 -1060 1140 -980 {lab=VSS}
N 1280 -1030 1280 -980 {lab=VSS}
N 1280 -1060 1320 -1060 {lab=VSS}
N 1320 -1060 1320 -980 {lab=VSS}
N 1500 -1030 1500 -980 {lab=VSS}
N 1500 -1060 1540 -1060 {lab=VSS}
N 1540 -1060 1540 -980 {lab=VSS}
N 60 -720 120 -720 {lab=VDD}
N 120 -720 160 -720 {lab=VDD}
N 120 -720 120 -670 {lab=VDD}
N 120 -640 160 -640 {lab=VDD}
N 160 -720 160 -640 {lab=VDD}
N 120 -610 120 -570 {lab=VB1}
N 120 -570 120 -530 {lab=VB1}
N 40 -570 120 -570 {lab=VB1}
N 40 -570 40 -500 {lab=VB1}
N 40 -500 80 -500 {lab=VB1}
N 120 -570 220 -570 {lab=VB1}
N 120 -470 120 -410 {lab=RREP}
N 120 -500 160 -500 {lab=VSS}
N 460 -720 520 -720 {lab=VDD}
N 520 -720 560 -720 {lab=VDD}
N 520 -720 520 -670 {lab=VDD}
N 520 -640 560 -640 {lab=VDD}
N 560 -720 560 -640 {lab=VDD}
N 520 -610 520 -570 {lab=VBCS}
N 520 -570 520 -530 {lab=VBCS}
N 440 -570 520 -570 {lab=VBCS}
N 440 -570 440 -500 {lab=VBCS}
N 440 -500 480 -500 {lab=VBCS}
N 520 -570 620 -570 {lab=VBCS}
N 460 -420 520 -420 {lab=VSS}
N 520 -420 560 -420 {lab=VSS}
N 520 -470 520 -420 {lab=VSS}
N 520 -500 560 -500 {lab=VSS}
N 560 -500 560 -420 {lab=VSS}
N 840 -760 900 -760 {lab=VDD}
N 900 -760 940 -760 {lab=VDD}
N 940 -760 1200 -760 {lab=VDD}
N 1200 -760 1240 -760 {lab=VDD}
N 900 -760 900 -710 {lab=VDD}
N 900 -680 940 -680 {lab=VDD}
N 940 -760 940 -680 {lab=VDD}
N 1200 -760 1200 -610 {lab=VDD}
N 900 -650 900 -610 {lab=A3C}
N 900 -550 900 -510 {lab=CB}
N 900 -450 900 -410 {lab=CA}
N 1200 -550 1200 -510 {lab=RL}
N 1200 -450 1200 -410 {lab=RA}
N 940 -380 1160 -380 {lab=NB}
N 840 -300 860 -300 {lab=VSS}
N 860 -300 900 -300 {lab=VSS}
N 900 -300 1200 -300 {lab=VSS}
N 1200 -300 1240 -300 {lab=VSS}
N 900 -350 900 -300 {lab=VSS}
N 860 -380 900 -380 {lab=VSS}
N 860 -380 860 -300 {lab=VSS}
N 1200 -350 1200 -300 {lab=VSS}
N 1200 -380 1240 -380 {lab=VSS}
N 1240 -380 1240 -300 {lab=VSS}
N 2000 -530 2000 -490 {lab=VBS}
N 2000 -630 2000 -610 {lab=VB}
N 2000 -610 2000 -590 {lab=VB}
N 2000 -610 2100 -610 {lab=VB}
N 1040 -1240 1060 -1240 {lab=PD}
N 1040 -1060 1060 -1060 {lab=NB}
N 1220 -1060 1240 -1060 {lab=PD}
N 1500 -1110 1500 -1090 {lab=NP}
N 1780 -1290 1780 -1270 {lab=NB}
N 1720 -1240 1740 -1240 {lab=PD}
N 1780 -1210 1780 -1190 {lab=VSS}
N 1780 -1240 1800 -1240 {lab=VSS}
N 1980 -1210 1980 -1190 {lab=NP}
N 1920 -1240 1940 -1240 {lab=PDB}
N 1980 -1290 1980 -1270 {lab=VDD}
N 1980 -1240 2000 -1240 {lab=VDD}
N 1780 -1110 1780 -1090 {lab=VB1}
N 1720 -1060 1740 -1060 {lab=PD}
N 1780 -1030 1780 -1010 {lab=VSS}
N 1780 -1060 1800 -1060 {lab=VSS}
N 1980 -1110 1980 -1090 {lab=VBCS}
N 1920 -1060 1940 -1060 {lab=PD}
N 1980 -1030 1980 -1010 {lab=VSS}
N 1980 -1060 2000 -1060 {lab=VSS}
N 60 -640 80 -640 {lab=NP}
N 120 -350 120 -330 {lab=VSS}
N 460 -640 480 -640 {lab=NP}
N 840 -680 860 -680 {lab=VB2}
N 1520 -590 1540 -590 {lab=CA}
N 1520 -570 1540 -570 {lab=RA}
N 1700 -560 1720 -560 {lab=VB2}
N 1520 -550 1540 -550 {lab=NP}
N 1520 -530 1540 -530 {lab=PDB}
N 1660 -680 1660 -660 {lab=VDD}
N 1660 -460 1660 -440 {lab=VSS}
N 2000 -710 2000 -690 {lab=VDD}
N 1940 -460 1960 -460 {lab=PDB}
N 2000 -430 2000 -410 {lab=VSS}
N 2000 -460 2020 -460 {lab=VSS}
N 100 -150 100 -130 {lab=VB1}
N 100 -70 100 -50 {lab=VSS}
N 300 -150 300 -130 {lab=VDD}
N 300 -70 300 -50 {lab=VB2}
N 500 -150 500 -130 {lab=VBCS}
N 500 -70 500 -50 {lab=VSS}
N 700 -150 700 -130 {lab=VB}
N 700 -70 700 -50 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1240 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1100 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -1240 0 1 {name=MP1
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -1240 0 0 {name=MP2
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -1100 0 1 {name=MN1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -1100 0 0 {name=MN2
l=1u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 800 -980 0 0 {name=RREF
w=1u
l=16.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -1240 0 0 {name=MSP
l=8u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -1060 0 0 {name=MSN
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -1060 0 0 {name=MSD
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -1060 0 0 {name=MSU
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -1240 0 0 {name=MCN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -1240 0 0 {name=MCP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -1060 0 0 {name=MC1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -1060 0 0 {name=MC2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -640 0 0 {name=MO1
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=M1R
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 -380 0 0 {name=RSR
w=0.5u
l=11.2u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -640 0 0 {name=MO2
l=2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -500 0 0 {name=M2R
l=0.13u
w=2.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -680 0 0 {name=M3C
l=0.13u
w=2.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 900 -580 0 0 {name=R3C
w=0.5u
l=16u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 900 -480 0 0 {name=RXC
w=0.5u
l=6.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -380 0 1 {name=MK1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1200 -580 0 0 {name=RL
w=0.5u
l=20.3u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1200 -480 0 0 {name=RXR
w=0.5u
l=6.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -380 0 0 {name=MK2
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ota.sym} 1620 -560 0 0 {name=XOTA}
C {sg13g2_pr/rppd.sym} 2000 -660 0 0 {name=RB1
w=0.5u
l=150u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2000 -560 0 0 {name=RB2
w=0.5u
l=50u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -460 0 0 {name=MBS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 100 -100 0 0 {name=CD1
model=cap_cmim
w=70u
l=70u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CD2
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 500 -100 0 0 {name=CD3
model=cap_cmim
w=18u
l=18u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=CD4
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {ipin.sym} -120 -1380 0 0 {name=p1 lab=PD}
C {opin.sym} -160 -1340 0 0 {name=p2 lab=VB1}
C {opin.sym} -160 -1300 0 0 {name=p3 lab=VBCS}
C {opin.sym} -160 -1260 0 0 {name=p4 lab=VB2}
C {opin.sym} -160 -1220 0 0 {name=p5 lab=VB}
C {iopin.sym} -160 -1180 0 0 {name=p6 lab=VDD}
C {iopin.sym} -160 -1140 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 60 -1320 0 0 {name=p8 lab=VDD}
C {lab_pin.sym} 60 -1020 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} 220 -1170 0 1 {name=p10 lab=PDB}
C {lab_pin.sym} 0 -1170 0 0 {name=p11 lab=PD}
C {lab_pin.sym} 420 -1320 0 0 {name=p12 lab=VDD}
C {lab_wire.sym} 640 -1240 0 0 {name=p13 lab=NP}
C {lab_wire.sym} 680 -1100 0 0 {name=p14 lab=NB}
C {lab_pin.sym} 800 -1040 0 1 {name=p15 lab=NR}
C {lab_pin.sym} 420 -900 0 0 {name=p16 lab=VSS}
C {lab_pin.sym} 1040 -1320 0 0 {name=p17 lab=VDD}
C {lab_pin.sym} 1100 -1150 0 0 {name=p18 lab=SU}
C {lab_pin.sym} 1040 -980 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 60 -720 0 0 {name=p20 lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=p21 lab=VB1}
C {lab_pin.sym} 120 -440 0 0 {name=p22 lab=RREP}
C {lab_pin.sym} 160 -500 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 460 -720 0 0 {name=p24 lab=VDD}
C {lab_pin.sym} 620 -570 0 1 {name=p25 lab=VBCS}
C {lab_pin.sym} 460 -420 0 0 {name=p26 lab=VSS}
C {lab_pin.sym} 840 -760 0 0 {name=p27 lab=VDD}
C {lab_pin.sym} 900 -630 0 0 {name=p28 lab=A3C}
C {lab_pin.sym} 900 -530 0 0 {name=p29 lab=CB}
C {lab_pin.sym} 900 -430 0 0 {name=p30 lab=CA}
C {lab_pin.sym} 1200 -530 0 1 {name=p31 lab=RL}
C {lab_pin.sym} 1200 -430 0 1 {name=p32 lab=RA}
C {lab_wire.sym} 1080 -380 0 0 {name=p33 lab=NB}
C {lab_pin.sym} 840 -300 0 0 {name=p34 lab=VSS}
C {lab_pin.sym} 2000 -510 0 0 {name=p35 lab=VBS}
C {lab_pin.sym} 2100 -610 0 1 {name=p36 lab=VB}
C {lab_pin.sym} 1040 -1240 0 0 {name=p37 lab=PD}
C {lab_pin.sym} 1040 -1060 0 0 {name=p38 lab=NB}
C {lab_pin.sym} 1220 -1060 0 0 {name=p39 lab=PD}
C {lab_pin.sym} 1500 -1110 0 1 {name=p40 lab=NP}
C {lab_pin.sym} 1780 -1290 0 1 {name=p41 lab=NB}
C {lab_pin.sym} 1720 -1240 0 0 {name=p42 lab=PD}
C {lab_pin.sym} 1780 -1190 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 1800 -1240 0 1 {name=p44 lab=VSS}
C {lab_pin.sym} 1980 -1190 0 1 {name=p45 lab=NP}
C {lab_pin.sym} 1920 -1240 0 0 {name=p46 lab=PDB}
C {lab_pin.sym} 1980 -1290 0 1 {name=p47 lab=VDD}
C {lab_pin.sym} 2000 -1240 0 1 {name=p48 lab=VDD}
C {lab_pin.sym} 1780 -1110 0 1 {name=p49 lab=VB1}
C {lab_pin.sym} 1720 -1060 0 0 {name=p50 lab=PD}
C {lab_pin.sym} 1780 -1010 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 1800 -1060 0 1 {name=p52 lab=VSS}
C {lab_pin.sym} 1980 -1110 0 1 {name=p53 lab=VBCS}
C {lab_pin.sym} 1920 -1060 0 0 {name=p54 lab=PD}
C {lab_pin.sym} 1980 -1010 0 1 {name=p55 lab=VSS}
C {lab_pin.sym} 2000 -1060 0 1 {name=p56 lab=VSS}
C {lab_pin.sym} 60 -640 0 0 {name=p57 lab=NP}
C {lab_pin.sym} 120 -330 0 1 {name=p58 lab=VSS}
C {lab_pin.sym} 460 -640 0 0 {name=p59 lab=NP}
C {lab_pin.sym} 840 -680 0 0 {name=p60 lab=VB2}
C {lab_pin.sym} 1520 -590 0 0 {name=p61 lab=CA}
C {lab_pin.sym} 1520 -570 0 0 {name=p62 lab=RA}
C {lab_pin.sym} 1720 -560 0 1 {name=p63 lab=VB2}
C {lab_pin.sym} 1520 -550 0 0 {name=p64 lab=NP}
C {lab_pin.sym} 1520 -530 0 0 {name=p65 lab=PDB}
C {lab_pin.sym} 1660 -680 0 1 {name=p66 lab=VDD}
C {lab_pin.sym} 1660 -440 0 1 {name=p67 lab=VSS}
C {lab_pin.sym} 2000 -710 0 1 {name=p68 lab=VDD}
C {lab_pin.sym} 1940 -460 0 0 {name=p69 lab=PDB}
C {lab_pin.sym} 2000 -410 0 1 {name=p70 lab=VSS}
C {lab_pin.sym} 2020 -460 0 1 {name=p71 lab=VSS}
C {lab_pin.sym} 100 -150 0 1 {name=p72 lab=VB1}
C {lab_pin.sym} 100 -50 0 1 {name=p73 lab=VSS}
C {lab_pin.sym} 300 -150 0 1 {name=p74 lab=VDD}
C {lab_pin.sym} 300 -50 0 1 {name=p75 lab=VB2}
C {lab_pin.sym} 500 -150 0 1 {name=p76 lab=VBCS}
C {lab_pin.sym} 500 -50 0 1 {name=p77 lab=VSS}
C {lab_pin.sym} 700 -150 0 1 {name=p78 lab=VB}
C {lab_pin.sym} 700 -50 0 1 {name=p79 lab=VSS}

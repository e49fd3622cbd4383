v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {balun_lna} 180 -720 0 0 0.6 0.6 {}
T {common gate} 280 -680 0 0 0.4 0.4 {layer=4}
T {common source} 680 -680 0 0 0.4 0.4 {layer=4}
T {gm boost: LNAN drives the CG gate} 420 -600 0 0 0.3 0.3 {layer=4}
N 200 -640 320 -640 {lab=VDD}
N 320 -640 360 -640 {lab=VDD}
N 360 -640 720 -640 {lab=VDD}
N 720 -640 760 -640 {lab=VDD}
N 320 -640 320 -600 {lab=VDD}
N 720 -640 720 -600 {lab=VDD}
N 320 -570 360 -570 {lab=VDD}
N 360 -640 360 -570 {lab=VDD}
N 720 -570 760 -570 {lab=VDD}
N 760 -640 760 -570 {lab=VDD}
N 200 -160 320 -160 {lab=VSS}
N 320 -160 720 -160 {lab=VSS}
N 720 -160 760 -160 {lab=VSS}
N 320 -220 320 -160 {lab=VSS}
N 720 -350 720 -160 {lab=VSS}
N 720 -380 760 -380 {lab=VSS}
N 760 -380 760 -160 {lab=VSS}
N 320 -540 320 -510 {lab=A3}
N 320 -450 320 -430 {lab=LNAP}
N 320 -430 320 -410 {lab=LNAP}
N 320 -430 420 -430 {lab=LNAP}
N 320 -350 320 -300 {lab=RFIN}
N 320 -300 320 -280 {lab=RFIN}
N 200 -300 320 -300 {lab=RFIN}
N 320 -300 420 -300 {lab=RFIN}
N 230 -380 280 -380 {lab=G1}
N 200 -570 280 -570 {lab=VB2}
N 720 -540 720 -510 {lab=A4}
N 720 -450 720 -430 {lab=LNAN}
N 720 -430 720 -410 {lab=LNAN}
N 720 -430 820 -430 {lab=LNAN}
N 480 -300 560 -300 {lab=G2}
N 560 -380 560 -300 {lab=G2}
N 560 -380 680 -380 {lab=G2}
N 560 -300 560 -280 {lab=G2}
N 560 -220 560 -200 {lab=VBCS}
N 460 -200 560 -200 {lab=VBCS}
N 320 -380 370 -380 {lab=VSS}
N 660 -570 680 -570 {lab=VB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -570 0 0 {name=M3
l=0.13u
w=40u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 -480 2 0 {name=R3
w=2u
l=4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -380 0 0 {name=M1
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 -250 0 0 {name=RS
w=4u
l=5.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -570 0 0 {name=M4
l=0.13u
w=160u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 720 -480 2 0 {name=R4
w=3u
l=2.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -380 0 0 {name=M2
l=0.13u
w=120u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 450 -300 3 0 {name=CC
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 560 -250 0 0 {name=RG
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {iopin.sym} 200 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} 200 -160 0 1 {name=p2 lab=VSS}
C {lab_pin.sym} 320 -525 0 0 {name=p3 lab=A3}
C {opin.sym} 420 -430 0 0 {name=p4 lab=LNAP}
C {ipin.sym} 200 -300 0 0 {name=p5 lab=RFIN}
C {ipin.sym} 200 -380 0 0 {name=p6 lab=VB1}
C {ipin.sym} 200 -570 0 0 {name=p7 lab=VB2}
C {lab_pin.sym} 720 -525 0 0 {name=p8 lab=A4}
C {opin.sym} 820 -430 0 0 {name=p9 lab=LNAN}
C {lab_pin.sym} 560 -340 0 0 {name=p10 lab=G2}
C {ipin.sym} 460 -200 0 0 {name=p11 lab=VBCS}
C {lab_pin.sym} 370 -380 0 1 {name=p12 lab=VSS}
C {lab_pin.sym} 660 -570 0 0 {name=p13 lab=VB2}
C {sg13g2_pr/rppd.sym} 120 -450 0 0 {name=RB1
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 520 -500 0 0 {name=CB
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 230 -380 0 0 {name=p14 lab=G1}
C {lab_pin.sym} 120 -480 0 0 {name=p15 lab=VB1}
C {lab_pin.sym} 120 -420 0 0 {name=p16 lab=G1}
C {lab_pin.sym} 520 -530 0 0 {name=p17 lab=LNAN}
C {lab_pin.sym} 520 -470 0 0 {name=p18 lab=G1}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -380 0 0 {name=MD1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -410 0 1 {name=p19 lab=RFIN}
C {lab_pin.sym} 880 -380 0 0 {name=p20 lab=VSS}
C {lab_pin.sym} 920 -350 0 1 {name=p21 lab=RFIN}
C {lab_pin.sym} 920 -380 0 1 {name=p22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -380 0 0 {name=MD2
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -410 0 1 {name=p23 lab=VSS}
C {lab_pin.sym} 980 -380 0 0 {name=p24 lab=VSS}
C {lab_pin.sym} 1020 -350 0 1 {name=p25 lab=VSS}
C {lab_pin.sym} 1020 -380 0 1 {name=p26 lab=VSS}

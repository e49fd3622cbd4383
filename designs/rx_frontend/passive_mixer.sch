v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passive_mixer} 60 -760 0 0 0.6 0.6 {}
T {RF coupling} 160 -420 0 0 0.4 0.4 {layer=4}
T {I switches} 500 -620 0 0 0.4 0.4 {layer=4}
T {Q switches} 1380 -620 0 0 0.4 0.4 {layer=4}
T {IF hold capacitors and bias} 2140 -620 0 0 0.4 0.4 {layer=4}
N 100 -300 200 -300 {lab=LNAP}
N 100 -200 200 -200 {lab=LNAN}
N 320 -330 320 -300 {lab=RFP}
N 320 -200 320 -170 {lab=RFN}
N 560 -450 560 -300 {lab=RFP}
N 760 -450 760 -200 {lab=RFN}
N 960 -450 960 -300 {lab=RFP}
N 1160 -450 1160 -200 {lab=RFN}
N 1440 -450 1440 -300 {lab=RFP}
N 1640 -450 1640 -200 {lab=RFN}
N 1840 -450 1840 -300 {lab=RFP}
N 2040 -450 2040 -200 {lab=RFN}
N 260 -300 320 -300 {lab=RFP}
N 320 -300 560 -300 {lab=RFP}
N 560 -300 960 -300 {lab=RFP}
N 960 -300 1440 -300 {lab=RFP}
N 1440 -300 1840 -300 {lab=RFP}
N 260 -200 320 -200 {lab=RFN}
N 320 -200 760 -200 {lab=RFN}
N 760 -200 1160 -200 {lab=RFN}
N 1160 -200 1640 -200 {lab=RFN}
N 1640 -200 2040 -200 {lab=RFN}
N 2200 -400 2200 -370 {lab=IFIP}
N 2200 -400 2340 -400 {lab=IFIP}
N 2340 -400 2340 -370 {lab=IFIP}
N 2200 -460 2200 -400 {lab=IFIP}
N 2480 -400 2480 -370 {lab=IFIN}
N 2480 -400 2620 -400 {lab=IFIN}
N 2620 -400 2620 -370 {lab=IFIN}
N 2480 -460 2480 -400 {lab=IFIN}
N 2760 -400 2760 -370 {lab=IFQP}
N 2760 -400 2900 -400 {lab=IFQP}
N 2900 -400 2900 -370 {lab=IFQP}
N 2760 -460 2760 -400 {lab=IFQP}
N 3040 -400 3040 -370 {lab=IFQN}
N 3040 -400 3180 -400 {lab=IFQN}
N 3180 -400 3180 -370 {lab=IFQN}
N 3040 -460 3040 -400 {lab=IFQN}
N 560 -480 610 -480 {lab=VSS}
N 760 -480 810 -480 {lab=VSS}
N 960 -480 1010 -480 {lab=VSS}
N 1160 -480 1210 -480 {lab=VSS}
N 1440 -480 1490 -480 {lab=VSS}
N 1640 -480 1690 -480 {lab=VSS}
N 1840 -480 1890 -480 {lab=VSS}
N 2040 -480 2090 -480 {lab=VSS}
N 320 -410 320 -390 {lab=VB}
N 320 -110 320 -90 {lab=VB}
N 560 -530 560 -510 {lab=IFIP}
N 500 -480 520 -480 {lab=LOIP}
N 760 -530 760 -510 {lab=IFIN}
N 700 -480 720 -480 {lab=LOIP}
N 960 -530 960 -510 {lab=IFIN}
N 900 -480 920 -480 {lab=LOIN}
N 1160 -530 1160 -510 {lab=IFIP}
N 1100 -480 1120 -480 {lab=LOIN}
N 1440 -530 1440 -510 {lab=IFQP}
N 1380 -480 1400 -480 {lab=LOQP}
N 1640 -530 1640 -510 {lab=IFQN}
N 1580 -480 1600 -480 {lab=LOQP}
N 1840 -530 1840 -510 {lab=IFQN}
N 1780 -480 1800 -480 {lab=LOQN}
N 2040 -530 2040 -510 {lab=IFQP}
N 1980 -480 2000 -480 {lab=LOQN}
N 2200 -310 2200 -290 {lab=VSS}
N 2340 -310 2340 -290 {lab=VB}
N 2480 -310 2480 -290 {lab=VSS}
N 2620 -310 2620 -290 {lab=VB}
N 2760 -310 2760 -290 {lab=VSS}
N 2900 -310 2900 -290 {lab=VB}
N 3040 -310 3040 -290 {lab=VSS}
N 3180 -310 3180 -290 {lab=VB}
C {sg13g2_pr/cap_cmim.sym} 230 -300 3 0 {name=CRFP
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 230 -200 3 0 {name=CRFN
model=cap_cmim
w=28u
l=28u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 320 -360 2 0 {name=RBP
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 320 -140 0 0 {name=RBN
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -480 0 0 {name=SI1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -480 0 0 {name=SI2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -480 0 0 {name=SI3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -480 0 0 {name=SI4
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -480 0 0 {name=SQ1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -480 0 0 {name=SQ2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -480 0 0 {name=SQ3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -480 0 0 {name=SQ4
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2200 -340 0 0 {name=CI1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2340 -340 0 0 {name=RI1
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2480 -340 0 0 {name=CI2
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2620 -340 0 0 {name=RI2
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2760 -340 0 0 {name=CQ1
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2900 -340 0 0 {name=RQ1
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3040 -340 0 0 {name=CQ2
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3180 -340 0 0 {name=RQ2
w=0.5u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {ipin.sym} 100 -680 0 0 {name=p1 lab=LOIP}
C {ipin.sym} 100 -640 0 0 {name=p2 lab=LOQP}
C {ipin.sym} 100 -600 0 0 {name=p3 lab=LOIN}
C {ipin.sym} 100 -560 0 0 {name=p4 lab=LOQN}
C {ipin.sym} 100 -520 0 0 {name=p5 lab=VB}
C {iopin.sym} 100 -480 0 1 {name=p6 lab=VSS}
C {ipin.sym} 100 -300 0 0 {name=p7 lab=LNAP}
C {ipin.sym} 100 -200 0 0 {name=p8 lab=LNAN}
C {lab_wire.sym} 440 -300 0 0 {name=p9 lab=RFP}
C {lab_wire.sym} 440 -200 0 0 {name=p10 lab=RFN}
C {opin.sym} 2200 -460 0 0 {name=p11 lab=IFIP}
C {opin.sym} 2480 -460 0 0 {name=p12 lab=IFIN}
C {opin.sym} 2760 -460 0 0 {name=p13 lab=IFQP}
C {opin.sym} 3040 -460 0 0 {name=p14 lab=IFQN}
C {lab_pin.sym} 610 -480 0 1 {name=p15 lab=VSS}
C {lab_pin.sym} 810 -480 0 1 {name=p16 lab=VSS}
C {lab_pin.sym} 1010 -480 0 1 {name=p17 lab=VSS}
C {lab_pin.sym} 1210 -480 0 1 {name=p18 lab=VSS}
C {lab_pin.sym} 1490 -480 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 1690 -480 0 1 {name=p20 lab=VSS}
C {lab_pin.sym} 1890 -480 0 1 {name=p21 lab=VSS}
C {lab_pin.sym} 2090 -480 0 1 {name=p22 lab=VSS}
C {lab_pin.sym} 320 -410 0 1 {name=p23 lab=VB}
C {lab_pin.sym} 320 -90 0 1 {name=p24 lab=VB}
C {lab_pin.sym} 560 -530 0 1 {name=p25 lab=IFIP}
C {lab_pin.sym} 500 -480 0 0 {name=p26 lab=LOIP}
C {lab_pin.sym} 760 -530 0 1 {name=p27 lab=IFIN}
C {lab_pin.sym} 700 -480 0 0 {name=p28 lab=LOIP}
C {lab_pin.sym} 960 -530 0 1 {name=p29 lab=IFIN}
C {lab_pin.sym} 900 -480 0 0 {name=p30 lab=LOIN}
C {lab_pin.sym} 1160 -530 0 1 {name=p31 lab=IFIP}
C {lab_pin.sym} 1100 -480 0 0 {name=p32 lab=LOIN}
C {lab_pin.sym} 1440 -530 0 1 {name=p33 lab=IFQP}
C {lab_pin.sym} 1380 -480 0 0 {name=p34 lab=LOQP}
C {lab_pin.sym} 1640 -530 0 1 {name=p35 lab=IFQN}
C {lab_pin.sym} 1580 -480 0 0 {name=p36 lab=LOQP}
C {lab_pin.sym} 1840 -530 0 1 {name=p37 lab=IFQN}
C {lab_pin.sym} 1780 -480 0 0 {name=p38 lab=LOQN}
C {lab_pin.sym} 2040 -530 0 1 {name=p39 lab=IFQP}
C {lab_pin.sym} 1980 -480 0 0 {name=p40 lab=LOQN}
C {lab_pin.sym} 2200 -290 0 1 {name=p41 lab=VSS}
C {lab_pin.sym} 2340 -290 0 1 {name=p42 lab=VB}
C {lab_pin.sym} 2480 -290 0 1 {name=p43 lab=VSS}
C {lab_pin.sym} 2620 -290 0 1 {name=p44 lab=VB}
C {lab_pin.sym} 2760 -290 0 1 {name=p45 lab=VSS}
C {lab_pin.sym} 2900 -290 0 1 {name=p46 lab=VB}
C {lab_pin.sym} 3040 -290 0 1 {name=p47 lab=VSS}
C {lab_pin.sym} 3180 -290 0 1 {name=p48 lab=VB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -480 0 0 {name=MDI
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 -510 0 1 {name=p49 lab=VSS}
C {lab_pin.sym} 3280 -480 0 0 {name=p50 lab=VSS}
C {lab_pin.sym} 3320 -450 0 1 {name=p51 lab=VSS}
C {lab_pin.sym} 3320 -480 0 1 {name=p52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -480 0 0 {name=MDQ
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -510 0 1 {name=p53 lab=VSS}
C {lab_pin.sym} 3380 -480 0 0 {name=p54 lab=VSS}
C {lab_pin.sym} 3420 -450 0 1 {name=p55 lab=VSS}
C {lab_pin.sym} 3420 -480 0 1 {name=p56 lab=VSS}

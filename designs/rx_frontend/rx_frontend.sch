v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_frontend} 160 -760 0 0 0.6 0.6 {}
N 200 -530 720 -530 {lab=RFIN}
N 200 -300 320 -300 {lab=PD}
N 1320 -510 1440 -510 {lab=IFIP}
N 1320 -490 1440 -490 {lab=IFIN}
N 1320 -470 1440 -470 {lab=IFQP}
N 1320 -450 1440 -450 {lab=IFQN}
N 480 -330 540 -330 {lab=VB1}
N 540 -510 540 -330 {lab=VB1}
N 540 -510 720 -510 {lab=VB1}
N 480 -310 580 -310 {lab=VBCS}
N 580 -490 580 -310 {lab=VBCS}
N 580 -490 720 -490 {lab=VBCS}
N 480 -290 620 -290 {lab=VB2}
N 620 -470 620 -290 {lab=VB2}
N 620 -470 720 -470 {lab=VB2}
N 880 -510 960 -510 {lab=LNAP}
N 960 -540 960 -510 {lab=LNAP}
N 960 -540 1160 -540 {lab=LNAP}
N 880 -490 1000 -490 {lab=LNAN}
N 1000 -520 1000 -490 {lab=LNAN}
N 1000 -520 1160 -520 {lab=LNAN}
N 200 -160 440 -160 {lab=VSS}
N 440 -160 840 -160 {lab=VSS}
N 840 -160 1280 -160 {lab=VSS}
N 440 -200 440 -160 {lab=VSS}
N 840 -400 840 -160 {lab=VSS}
N 1280 -360 1280 -160 {lab=VSS}
N 480 -270 500 -270 {lab=VB}
N 440 -420 440 -400 {lab=VDD}
N 840 -620 840 -600 {lab=VDD}
N 1140 -500 1160 -500 {lab=LOIP}
N 1140 -480 1160 -480 {lab=LOQP}
N 1140 -460 1160 -460 {lab=LOIN}
N 1140 -440 1160 -440 {lab=LOQN}
N 1140 -420 1160 -420 {lab=VB}
C {lna_bias.sym} 400 -300 0 0 {name=XBIAS}
C {balun_lna.sym} 800 -500 0 0 {name=XLNA}
C {passive_mixer.sym} 1240 -480 0 0 {name=XMIX}
C {ipin.sym} 200 -530 0 0 {name=p1 lab=RFIN}
C {ipin.sym} 200 -300 0 0 {name=p2 lab=PD}
C {ipin.sym} 200 -700 0 0 {name=p3 lab=LOIP}
C {ipin.sym} 200 -670 0 0 {name=p4 lab=LOQP}
C {ipin.sym} 200 -640 0 0 {name=p5 lab=LOIN}
C {ipin.sym} 200 -610 0 0 {name=p6 lab=LOQN}
C {iopin.sym} 200 -580 0 1 {name=p7 lab=VDD}
C {opin.sym} 1560 -600 0 0 {name=p8 lab=LNAP}
C {opin.sym} 1560 -570 0 0 {name=p9 lab=LNAN}
C {opin.sym} 1440 -510 0 0 {name=p10 lab=IFIP}
C {opin.sym} 1440 -490 0 0 {name=p11 lab=IFIN}
C {opin.sym} 1440 -470 0 0 {name=p12 lab=IFQP}
C {opin.sym} 1440 -450 0 0 {name=p13 lab=IFQN}
C {lab_wire.sym} 700 -510 0 0 {name=p14 lab=VB1}
C {lab_wire.sym} 700 -490 0 0 {name=p15 lab=VBCS}
C {lab_wire.sym} 700 -470 0 0 {name=p16 lab=VB2}
C {lab_wire.sym} 1060 -540 0 0 {name=p17 lab=LNAP}
C {lab_wire.sym} 1060 -520 0 0 {name=p18 lab=LNAN}
C {iopin.sym} 200 -160 0 1 {name=p19 lab=VSS}
C {lab_pin.sym} 500 -270 0 1 {name=p20 lab=VB}
C {lab_pin.sym} 440 -420 0 1 {name=p21 lab=VDD}
C {lab_pin.sym} 840 -620 0 1 {name=p22 lab=VDD}
C {lab_pin.sym} 1140 -500 0 0 {name=p23 lab=LOIP}
C {lab_pin.sym} 1140 -480 0 0 {name=p24 lab=LOQP}
C {lab_pin.sym} 1140 -460 0 0 {name=p25 lab=LOIN}
C {lab_pin.sym} 1140 -440 0 0 {name=p26 lab=LOQN}
C {lab_pin.sym} 1140 -420 0 0 {name=p27 lab=VB}

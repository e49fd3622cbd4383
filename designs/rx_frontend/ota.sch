v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota} 200 -700 0 0 0.6 0.6 {}
N 200 -620 500 -620 {lab=VDD}
N 500 -620 540 -620 {lab=VDD}
N 540 -620 880 -620 {lab=VDD}
N 880 -620 920 -620 {lab=VDD}
N 500 -620 500 -570 {lab=VDD}
N 500 -540 540 -540 {lab=VDD}
N 540 -620 540 -540 {lab=VDD}
N 880 -620 880 -530 {lab=VDD}
N 880 -500 920 -500 {lab=VDD}
N 920 -620 920 -500 {lab=VDD}
N 200 -180 300 -180 {lab=VSS}
N 300 -180 340 -180 {lab=VSS}
N 340 -180 660 -180 {lab=VSS}
N 660 -180 700 -180 {lab=VSS}
N 340 -230 340 -180 {lab=VSS}
N 660 -230 660 -180 {lab=VSS}
N 300 -260 340 -260 {lab=VSS}
N 300 -260 300 -180 {lab=VSS}
N 660 -260 700 -260 {lab=VSS}
N 700 -260 700 -180 {lab=VSS}
N 380 -540 460 -540 {lab=TAILB}
N 500 -510 500 -470 {lab=TAIL}
N 340 -470 340 -430 {lab=TAIL}
N 340 -470 500 -470 {lab=TAIL}
N 500 -470 660 -470 {lab=TAIL}
N 660 -470 660 -430 {lab=TAIL}
N 200 -400 300 -400 {lab=INP}
N 700 -400 800 -400 {lab=INN}
N 340 -370 340 -330 {lab=OA}
N 340 -330 340 -290 {lab=OA}
N 340 -330 420 -330 {lab=OA}
N 420 -330 420 -260 {lab=OA}
N 380 -260 420 -260 {lab=OA}
N 420 -260 620 -260 {lab=OA}
N 660 -370 660 -330 {lab=OUT}
N 660 -330 660 -290 {lab=OUT}
N 660 -330 880 -330 {lab=OUT}
N 880 -330 1000 -330 {lab=OUT}
N 880 -470 880 -330 {lab=OUT}
N 760 -500 840 -500 {lab=PDB}
N 340 -400 400 -400 {lab=VDD}
N 600 -400 660 -400 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -540 0 0 {name=MT
l=2u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -400 0 0 {name=MA
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -400 0 1 {name=MB
l=1u
w=16u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -260 0 1 {name=MC
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -260 0 0 {name=MD
l=2u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -500 0 0 {name=MP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {iopin.sym} 200 -620 0 1 {name=p1 lab=VDD}
C {iopin.sym} 200 -180 0 1 {name=p2 lab=VSS}
C {ipin.sym} 380 -540 0 0 {name=p3 lab=TAILB}
C {lab_pin.sym} 340 -470 0 0 {name=p4 lab=TAIL}
C {ipin.sym} 200 -400 0 0 {name=p5 lab=INP}
C {ipin.sym} 800 -400 0 1 {name=p6 lab=INN}
C {lab_pin.sym} 340 -330 0 0 {name=p7 lab=OA}
C {opin.sym} 1000 -330 0 0 {name=p8 lab=OUT}
C {ipin.sym} 760 -500 0 0 {name=p9 lab=PDB}
C {lab_pin.sym} 400 -400 0 1 {name=p10 lab=VDD}
C {lab_pin.sym} 600 -400 0 0 {name=p11 lab=VDD}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wake} 100 -900 0 0 0.6 0.6 {}
T {Supply current after PD is released at 50 ns} 100 -850 0 0 0.4 0.4 {layer=4}
N 200 -760 200 -730 {lab=VDD}
N 200 -760 640 -760 {lab=VDD}
N 640 -760 640 -620 {lab=VDD}
N 640 -380 640 -340 {lab=GND}
N 300 -450 520 -450 {lab=PD}
N 470 -550 520 -550 {lab=RFIN}
N 320 -550 410 -550 {lab=PORT}
N 500 -530 520 -530 {lab=LO}
N 500 -510 520 -510 {lab=LO}
N 500 -490 520 -490 {lab=LO}
N 500 -470 520 -470 {lab=LO}
N 200 -310 200 -290 {lab=LO}
N 680 -550 940 -550 {lab=IFIP}
N 940 -550 940 -420 {lab=IFIP}
N 680 -530 880 -530 {lab=IFIN}
N 880 -530 880 -420 {lab=IFIN}
N 680 -510 820 -510 {lab=IFQP}
N 820 -510 820 -420 {lab=IFQP}
N 680 -490 760 -490 {lab=IFQN}
N 760 -490 760 -420 {lab=IFQN}
N 680 -470 700 -470 {lab=LNAP}
N 680 -450 700 -450 {lab=LNAN}
C {rx_frontend.sym} 600 -500 0 0 {name=X1}
C {vsource.sym} 200 -700 0 0 {name=Vvdd value="\{vdd\}" savecurrent=false}
C {vsource.sym} 300 -420 0 0 {name=Vpd value="dc 0 pwl(0 \{vdd\} 50n \{vdd\} 51n 0)" savecurrent=false}
C {capa.sym} 440 -550 3 0 {name=Crf m=1 value=100p}
C {res.sym} 320 -520 0 0 {name=Rrf value=50 m=1}
C {vsource.sym} 200 -260 0 0 {name=Vlo value=0 savecurrent=false}
C {capa.sym} 940 -390 0 0 {name=Clip m=1 value=50f}
C {capa.sym} 880 -390 0 0 {name=Clin m=1 value=50f}
C {capa.sym} 820 -390 0 0 {name=Clqp m=1 value=50f}
C {capa.sym} 760 -390 0 0 {name=Clqn m=1 value=50f}
C {lab_wire.sym} 420 -760 0 0 {name=p1 lab=VDD}
C {lab_wire.sym} 420 -450 0 0 {name=p2 lab=PD}
C {lab_wire.sym} 512 -550 0 0 {name=p3 lab=RFIN}
C {lab_wire.sym} 380 -550 0 0 {name=p4 lab=PORT}
C {lab_pin.sym} 500 -530 0 0 {name=p5 lab=LO}
C {lab_pin.sym} 500 -510 0 0 {name=p6 lab=LO}
C {lab_pin.sym} 500 -490 0 0 {name=p7 lab=LO}
C {lab_pin.sym} 500 -470 0 0 {name=p8 lab=LO}
C {lab_pin.sym} 200 -310 0 1 {name=p9 lab=LO}
C {lab_wire.sym} 750 -550 0 0 {name=p10 lab=IFIP}
C {lab_wire.sym} 750 -530 0 0 {name=p11 lab=IFIN}
C {lab_wire.sym} 750 -510 0 0 {name=p12 lab=IFQP}
C {lab_wire.sym} 750 -490 0 0 {name=p13 lab=IFQN}
C {lab_pin.sym} 700 -470 0 1 {name=p14 lab=LNAP}
C {lab_pin.sym} 700 -450 0 1 {name=p15 lab=LNAN}
C {gnd.sym} 200 -670 0 0 {name=l1 lab=GND}
C {gnd.sym} 640 -340 0 0 {name=l2 lab=GND}
C {gnd.sym} 300 -390 0 0 {name=l3 lab=GND}
C {gnd.sym} 320 -490 0 0 {name=l4 lab=GND}
C {gnd.sym} 200 -230 0 0 {name=l5 lab=GND}
C {gnd.sym} 940 -360 0 0 {name=l6 lab=GND}
C {gnd.sym} 880 -360 0 0 {name=l7 lab=GND}
C {gnd.sym} 820 -360 0 0 {name=l8 lab=GND}
C {gnd.sym} 760 -360 0 0 {name=l9 lab=GND}
C {code_shown.sym} 1100 -760 0 0 {name=CONTROL only_toplevel=true
value=".control
op
let idd = -i(vvdd)
wrdata wake_op.txt idd
tran 0.5n 3u
let idd = -i(vvdd)
wrdata wake_tran.txt idd v(pd)
.endc"}

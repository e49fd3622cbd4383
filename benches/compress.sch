v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {compress} 100 -900 0 0 0.6 0.6 {}
T {SUBac} 100 -850 0 0 0.4 0.4 {layer=4}
N 200 -760 200 -730 {lab=VDD}
N 200 -760 640 -760 {lab=VDD}
N 640 -760 640 -620 {lab=VDD}
N 640 -380 640 -340 {lab=GND}
N 300 -450 520 -450 {lab=PD}
N 470 -550 520 -550 {lab=RFIN}
N 100 -550 200 -550 {lab=SRC}
N 260 -550 410 -550 {lab=PIN}
N 500 -530 520 -530 {lab=LOIP}
N 500 -510 520 -510 {lab=LOQP}
N 500 -490 520 -490 {lab=LOIN}
N 500 -470 520 -470 {lab=LOQN}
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
C {vsource.sym} 300 -420 0 0 {name=Vpd value="dc 0" savecurrent=false}
C {capa.sym} 440 -550 3 0 {name=Cblk m=1 value=10n}
C {vsource.sym} 100 -520 0 0 {name=V1 value="sin(0 \{tone\} \{rf1\})" savecurrent=false}
C {res.sym} 230 -550 3 0 {name=Rsrc value="50" m=1}
C {capa.sym} 940 -390 0 0 {name=Clip m=1 value=50f}
C {capa.sym} 880 -390 0 0 {name=Clin m=1 value=50f}
C {capa.sym} 820 -390 0 0 {name=Clqp m=1 value=50f}
C {capa.sym} 760 -390 0 0 {name=Clqn m=1 value=50f}
C {lab_wire.sym} 420 -760 0 0 {name=p1 lab=VDD}
C {lab_wire.sym} 420 -450 0 0 {name=p2 lab=PD}
C {lab_wire.sym} 512 -550 0 0 {name=p3 lab=RFIN}
C {lab_wire.sym} 170 -550 0 0 {name=p4 lab=SRC}
C {lab_wire.sym} 320 -550 0 0 {name=p5 lab=PIN}
C {lab_pin.sym} 500 -530 0 0 {name=p6 lab=LOIP}
C {lab_pin.sym} 500 -510 0 0 {name=p7 lab=LOQP}
C {lab_pin.sym} 500 -490 0 0 {name=p8 lab=LOIN}
C {lab_pin.sym} 500 -470 0 0 {name=p9 lab=LOQN}
C {lab_wire.sym} 750 -550 0 0 {name=p11 lab=IFIP}
C {lab_wire.sym} 750 -530 0 0 {name=p12 lab=IFIN}
C {lab_wire.sym} 750 -510 0 0 {name=p13 lab=IFQP}
C {lab_wire.sym} 750 -490 0 0 {name=p14 lab=IFQN}
C {lab_pin.sym} 700 -470 0 1 {name=p15 lab=LNAP}
C {lab_pin.sym} 700 -450 0 1 {name=p16 lab=LNAN}
C {gnd.sym} 200 -670 0 0 {name=l1 lab=GND}
C {gnd.sym} 640 -340 0 0 {name=l2 lab=GND}
C {gnd.sym} 300 -390 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 100 -490 0 0 {name=p30 lab=S1}
C {gnd.sym} 940 -360 0 0 {name=l6 lab=GND}
C {gnd.sym} 880 -360 0 0 {name=l7 lab=GND}
C {gnd.sym} 820 -360 0 0 {name=l8 lab=GND}
C {gnd.sym} 760 -360 0 0 {name=l9 lab=GND}
C {vsource.sym} 100 -430 0 0 {name=V2 value="0" savecurrent=false}
C {lab_pin.sym} 100 -460 0 0 {name=p31 lab=S1}
C {gnd.sym} 100 -400 0 0 {name=l10 lab=GND}
C {vsource.sym} 200 -260 0 0 {name=VLOIP value="pulse(0 \{vdd\} 0 10p 10p 52.5p 250p)" savecurrent=false}
C {lab_pin.sym} 200 -290 0 0 {name=p40 lab=LOIP}
C {gnd.sym} 200 -230 0 0 {name=l20 lab=GND}
C {vsource.sym} 260 -260 0 0 {name=VLOQP value="pulse(0 \{vdd\} 62.5p 10p 10p 52.5p 250p)" savecurrent=false}
C {lab_pin.sym} 260 -290 0 0 {name=p41 lab=LOQP}
C {gnd.sym} 260 -230 0 0 {name=l21 lab=GND}
C {vsource.sym} 320 -260 0 0 {name=VLOIN value="pulse(0 \{vdd\} 125p 10p 10p 52.5p 250p)" savecurrent=false}
C {lab_pin.sym} 320 -290 0 0 {name=p42 lab=LOIN}
C {gnd.sym} 320 -230 0 0 {name=l22 lab=GND}
C {vsource.sym} 380 -260 0 0 {name=VLOQN value="pulse(0 \{vdd\} 187.5p 10p 10p 52.5p 250p)" savecurrent=false}
C {lab_pin.sym} 380 -290 0 0 {name=p43 lab=LOQN}
C {gnd.sym} 380 -230 0 0 {name=l23 lab=GND}
C {code_shown.sym} 1300 -760 0 0 {name=CONTROL only_toplevel=true
value=".param rf1=4.5e9 rf2=4.55e9 tone=6.3m
.control
set wr_singlescale
alterparam tone = 6.3m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_00.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 20m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_01.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 35.5m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_02.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 50.1m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_03.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 70.8m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_04.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 100m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_05.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 141m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_06.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 200m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_07.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 282m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_08.txt v(src) v(rfin) vlna vif v(loip)
destroy all
alterparam tone = 398m
reset
tran 4p 30n 10n 4p
linearize v(src) v(rfin) v(lnap) v(lnan) v(ifip) v(ifin) v(loip)
let vlna = v(lnap) - v(lnan)
let vif = v(ifip) - v(ifin)
wrdata compress_09.txt v(src) v(rfin) vlna vif v(loip)
destroy all
.endc"}

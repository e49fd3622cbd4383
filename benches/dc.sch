v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dc} 100 -900 0 0 0.6 0.6 {}
T {Supply current of an active and a powered-down copy} 100 -850 0 0 0.4 0.4 {layer=4}
N 200 -760 200 -730 {lab=VDDA}
N 200 -760 640 -760 {lab=VDDA}
N 640 -760 640 -620 {lab=VDDA}
N 640 -380 640 -340 {lab=GND}
N 300 -450 520 -450 {lab=PDA}
N 470 -550 520 -550 {lab=RFINA}
N 320 -550 410 -550 {lab=PORTA}
N 500 -530 520 -530 {lab=LOA}
N 500 -510 520 -510 {lab=LOA}
N 500 -490 520 -490 {lab=LOA}
N 500 -470 520 -470 {lab=LOA}
N 200 -310 200 -290 {lab=LOA}
N 680 -550 940 -550 {lab=IFIPA}
N 940 -550 940 -420 {lab=IFIPA}
N 680 -530 880 -530 {lab=IFINA}
N 880 -530 880 -420 {lab=IFINA}
N 680 -510 820 -510 {lab=IFQPA}
N 820 -510 820 -420 {lab=IFQPA}
N 680 -490 760 -490 {lab=IFQNA}
N 760 -490 760 -420 {lab=IFQNA}
N 680 -470 700 -470 {lab=LNAPA}
N 680 -450 700 -450 {lab=LNANA}
N 1300 -760 1300 -730 {lab=VDDP}
N 1300 -760 1740 -760 {lab=VDDP}
N 1740 -760 1740 -620 {lab=VDDP}
N 1740 -380 1740 -340 {lab=GND}
N 1400 -450 1620 -450 {lab=PDP}
N 1570 -550 1620 -550 {lab=RFINP}
N 1420 -550 1510 -550 {lab=PORTP}
N 1600 -530 1620 -530 {lab=LOP}
N 1600 -510 1620 -510 {lab=LOP}
N 1600 -490 1620 -490 {lab=LOP}
N 1600 -470 1620 -470 {lab=LOP}
N 1300 -310 1300 -290 {lab=LOP}
N 1780 -550 2040 -550 {lab=IFIPP}
N 2040 -550 2040 -420 {lab=IFIPP}
N 1780 -530 1980 -530 {lab=IFINP}
N 1980 -530 1980 -420 {lab=IFINP}
N 1780 -510 1920 -510 {lab=IFQPP}
N 1920 -510 1920 -420 {lab=IFQPP}
N 1780 -490 1860 -490 {lab=IFQNP}
N 1860 -490 1860 -420 {lab=IFQNP}
N 1780 -470 1800 -470 {lab=LNAPP}
N 1780 -450 1800 -450 {lab=LNANP}
C {rx_frontend.sym} 600 -500 0 0 {name=X1}
C {vsource.sym} 200 -700 0 0 {name=Vvdda value="\{vdd\}" savecurrent=false}
C {vsource.sym} 300 -420 0 0 {name=Vpda value="dc 0" savecurrent=false}
C {capa.sym} 440 -550 3 0 {name=Crfa m=1 value=100p}
C {res.sym} 320 -520 0 0 {name=Rrfa value=50 m=1}
C {vsource.sym} 200 -260 0 0 {name=Vloa value=0 savecurrent=false}
C {capa.sym} 940 -390 0 0 {name=Clipa m=1 value=50f}
C {capa.sym} 880 -390 0 0 {name=Clina m=1 value=50f}
C {capa.sym} 820 -390 0 0 {name=Clqpa m=1 value=50f}
C {capa.sym} 760 -390 0 0 {name=Clqna m=1 value=50f}
C {rx_frontend.sym} 1700 -500 0 0 {name=X2}
C {vsource.sym} 1300 -700 0 0 {name=Vvddp value="\{vdd\}" savecurrent=false}
C {vsource.sym} 1400 -420 0 0 {name=Vpdp value="\{vdd\}" savecurrent=false}
C {capa.sym} 1540 -550 3 0 {name=Crfp m=1 value=100p}
C {res.sym} 1420 -520 0 0 {name=Rrfp value=50 m=1}
C {vsource.sym} 1300 -260 0 0 {name=Vlop value=0 savecurrent=false}
C {capa.sym} 2040 -390 0 0 {name=Clipp m=1 value=50f}
C {capa.sym} 1980 -390 0 0 {name=Clinp m=1 value=50f}
C {capa.sym} 1920 -390 0 0 {name=Clqpp m=1 value=50f}
C {capa.sym} 1860 -390 0 0 {name=Clqnp m=1 value=50f}
C {lab_wire.sym} 420 -760 0 0 {name=p1 lab=VDDA}
C {lab_wire.sym} 420 -450 0 0 {name=p2 lab=PDA}
C {lab_wire.sym} 512 -550 0 0 {name=p3 lab=RFINA}
C {lab_wire.sym} 380 -550 0 0 {name=p4 lab=PORTA}
C {lab_pin.sym} 500 -530 0 0 {name=p5 lab=LOA}
C {lab_pin.sym} 500 -510 0 0 {name=p6 lab=LOA}
C {lab_pin.sym} 500 -490 0 0 {name=p7 lab=LOA}
C {lab_pin.sym} 500 -470 0 0 {name=p8 lab=LOA}
C {lab_pin.sym} 200 -310 0 1 {name=p9 lab=LOA}
C {lab_wire.sym} 750 -550 0 0 {name=p10 lab=IFIPA}
C {lab_wire.sym} 750 -530 0 0 {name=p11 lab=IFINA}
C {lab_wire.sym} 750 -510 0 0 {name=p12 lab=IFQPA}
C {lab_wire.sym} 750 -490 0 0 {name=p13 lab=IFQNA}
C {lab_pin.sym} 700 -470 0 1 {name=p14 lab=LNAPA}
C {lab_pin.sym} 700 -450 0 1 {name=p15 lab=LNANA}
C {lab_wire.sym} 1520 -760 0 0 {name=p16 lab=VDDP}
C {lab_wire.sym} 1520 -450 0 0 {name=p17 lab=PDP}
C {lab_wire.sym} 1612 -550 0 0 {name=p18 lab=RFINP}
C {lab_wire.sym} 1480 -550 0 0 {name=p19 lab=PORTP}
C {lab_pin.sym} 1600 -530 0 0 {name=p20 lab=LOP}
C {lab_pin.sym} 1600 -510 0 0 {name=p21 lab=LOP}
C {lab_pin.sym} 1600 -490 0 0 {name=p22 lab=LOP}
C {lab_pin.sym} 1600 -470 0 0 {name=p23 lab=LOP}
C {lab_pin.sym} 1300 -310 0 1 {name=p24 lab=LOP}
C {lab_wire.sym} 1850 -550 0 0 {name=p25 lab=IFIPP}
C {lab_wire.sym} 1850 -530 0 0 {name=p26 lab=IFINP}
C {lab_wire.sym} 1850 -510 0 0 {name=p27 lab=IFQPP}
C {lab_wire.sym} 1850 -490 0 0 {name=p28 lab=IFQNP}
C {lab_pin.sym} 1800 -470 0 1 {name=p29 lab=LNAPP}
C {lab_pin.sym} 1800 -450 0 1 {name=p30 lab=LNANP}
C {gnd.sym} 200 -670 0 0 {name=l1 lab=GND}
C {gnd.sym} 640 -340 0 0 {name=l2 lab=GND}
C {gnd.sym} 300 -390 0 0 {name=l3 lab=GND}
C {gnd.sym} 320 -490 0 0 {name=l4 lab=GND}
C {gnd.sym} 200 -230 0 0 {name=l5 lab=GND}
C {gnd.sym} 940 -360 0 0 {name=l6 lab=GND}
C {gnd.sym} 880 -360 0 0 {name=l7 lab=GND}
C {gnd.sym} 820 -360 0 0 {name=l8 lab=GND}
C {gnd.sym} 760 -360 0 0 {name=l9 lab=GND}
C {gnd.sym} 1300 -670 0 0 {name=l10 lab=GND}
C {gnd.sym} 1740 -340 0 0 {name=l11 lab=GND}
C {gnd.sym} 1400 -390 0 0 {name=l12 lab=GND}
C {gnd.sym} 1420 -490 0 0 {name=l13 lab=GND}
C {gnd.sym} 1300 -230 0 0 {name=l14 lab=GND}
C {gnd.sym} 2040 -360 0 0 {name=l15 lab=GND}
C {gnd.sym} 1980 -360 0 0 {name=l16 lab=GND}
C {gnd.sym} 1920 -360 0 0 {name=l17 lab=GND}
C {gnd.sym} 1860 -360 0 0 {name=l18 lab=GND}
C {code_shown.sym} 100 -160 0 0 {name=CONTROL only_toplevel=true
value=".control
op
let idd_active_ma = -i(vvdda) * 1e3
let idd_pd_ua = -i(vvddp) * 1e6
echo idd_active_ma = $&idd_active_ma
echo idd_pd_ua = $&idd_pd_ua
.endc"}

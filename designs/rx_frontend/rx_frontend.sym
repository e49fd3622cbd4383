v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 -60 100 60 100 {}
L 4 -60 -100 -60 100 {}
L 4 60 -100 60 100 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 -50 80 -50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
L 4 -80 50 -60 50 {}
L 4 40 -120 40 -100 {}
L 4 40 100 40 120 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=RFIN dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=LOIP dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=LOQP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=LOIN dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=LOQN dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=IFIP dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=IFIN dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=IFQP dir=out}
B 5 77.5 7.5 82.5 12.5 {name=IFQN dir=out}
B 5 77.5 27.5 82.5 32.5 {name=LNAP dir=out}
B 5 77.5 47.5 82.5 52.5 {name=LNAN dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=PD dir=in}
B 5 37.5 -122.5 42.5 -117.5 {name=VDD dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout}
T {RFIN} -55 -54 0 0 0.2 0.2 {}
T {LOIP} -55 -34 0 0 0.2 0.2 {}
T {LOQP} -55 -14 0 0 0.2 0.2 {}
T {LOIN} -55 6 0 0 0.2 0.2 {}
T {LOQN} -55 26 0 0 0.2 0.2 {}
T {IFIP} 55 -54 0 1 0.2 0.2 {}
T {IFIN} 55 -34 0 1 0.2 0.2 {}
T {IFQP} 55 -14 0 1 0.2 0.2 {}
T {IFQN} 55 6 0 1 0.2 0.2 {}
T {LNAP} 55 26 0 1 0.2 0.2 {}
T {LNAN} 55 46 0 1 0.2 0.2 {}
T {PD} -55 46 0 0 0.2 0.2 {}
T {VDD} 40 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 80 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -125 0 0 0.3 0.3 {}
T {@symname} -60 105 0 0 0.3 0.3 {}

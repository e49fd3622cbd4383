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
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 -80 60 -60 60 {}
L 4 40 100 40 120 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=LNAP dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LNAN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LOIP dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=LOQP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=LOIN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=LOQN dir=in}
B 5 77.5 -32.5 82.5 -27.5 {name=IFIP dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=IFIN dir=out}
B 5 77.5 7.5 82.5 12.5 {name=IFQP dir=out}
B 5 77.5 27.5 82.5 32.5 {name=IFQN dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=VB dir=in}
B 5 37.5 117.5 42.5 122.5 {name=VSS dir=inout}
T {LNAP} -55 -64 0 0 0.2 0.2 {}
T {LNAN} -55 -44 0 0 0.2 0.2 {}
T {LOIP} -55 -24 0 0 0.2 0.2 {}
T {LOQP} -55 -4 0 0 0.2 0.2 {}
T {LOIN} -55 16 0 0 0.2 0.2 {}
T {LOQN} -55 36 0 0 0.2 0.2 {}
T {IFIP} 55 -34 0 1 0.2 0.2 {}
T {IFIN} 55 -14 0 1 0.2 0.2 {}
T {IFQP} 55 6 0 1 0.2 0.2 {}
T {IFQN} 55 26 0 1 0.2 0.2 {}
T {VB} -55 56 0 0 0.2 0.2 {}
T {VSS} 40 80 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -125 0 0 0.3 0.3 {}
T {@symname} -60 105 0 0 0.3 0.3 {}

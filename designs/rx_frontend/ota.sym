v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 60 0 80 0 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 40 -100 40 -80 {}
L 4 40 80 40 100 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 7.5 -77.5 12.5 {name=TAILB dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=PDB dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=VDD dir=inout}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {INP} -55 -34 0 0 0.2 0.2 {}
T {INN} -55 -14 0 0 0.2 0.2 {}
T {OUT} 55 -4 0 1 0.2 0.2 {}
T {TAILB} -55 6 0 0 0.2 0.2 {}
T {PDB} -55 26 0 0 0.2 0.2 {}
T {VDD} 40 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 40 60 0 0 0.2 0.2 {hcenter=true}
T {@name} -60 -105 0 0 0.3 0.3 {}
T {@symname} -60 85 0 0 0.3 0.3 {}

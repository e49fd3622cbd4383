v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist mixer_load"
template="name=XT1"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 -15 -20 15 -20 {}
L 4 -15 20 15 20 {}
L 4 -15 -20 -15 20 {}
L 4 15 -20 15 20 {}
L 4 -10 30 10 30 {}
L 4 0 20 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
T {@name} 20 -20 0 0 0.2 0.2 {}
T {fitted mixer} 20 0 0 0 0.2 0.2 {}

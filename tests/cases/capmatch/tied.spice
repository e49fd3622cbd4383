* both ends of one route, A1 and A2, joined by a wire tie; B is the other net
.subckt tied A1 A2 B1 B2 SH
Rtie1 A2 A1 1m
Rtie2 B2 B1 1m
Cw0 A1 B1 1.1f
Cw1 A1 SH 7.8e-16
Cw2 B1 SH 7.8e-16
Rfloat0 SH 0 1e15
.ends tied

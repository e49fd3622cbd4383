* net P split into three pieces joined by wire resistors, 10 + 20 + 30 fF; net N is 60 fF in one piece
* a capacitor between two pieces of P is inside the net and does not count
.subckt pieces P N SH
RP1 P P__1 2.5
RP2 P__1 P__2 2.5
C1 P SH 10f
C2 P__1 SH 20f
C3 P__2 0 30e-15
C4 P P__2 5f
C5 N SH 60f
.ends pieces

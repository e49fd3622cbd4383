* stand-in pair for the matching benches: known currents and capacitances
.subckt pair_nmos_abba DA DB GA GB S B
RA DA S 6k
RB DB S 4k
CA DA B 10f
CB DB B 12f
.ends pair_nmos_abba
.subckt pair_pmos_abba DA DB GA GB S B
RA DA S 6k
RB DB S 4k
CA DA B 10f
CB DB B 12f
.ends pair_pmos_abba

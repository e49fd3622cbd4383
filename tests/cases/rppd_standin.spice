* stand-in rppd array for the rppd bench: two resistors of known value
.subckt rppd_array_4 A1 A2 B1 B2 SUB
RA A1 A2 {ra}
RB B1 B2 {rb}
.ends rppd_array_4

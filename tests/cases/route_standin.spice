* stand-in route for the route bench: two wired nets with known capacitance
.subckt diff_route_m2 A1 A2 B1 B2 SH
RA A1 A2 20
RB B1 B2 20
CA A2 SH {ca}
CB B2 SH {cb}
CAB A1 B1 2f
.ends diff_route_m2

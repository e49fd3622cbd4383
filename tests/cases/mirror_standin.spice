* stand-in mirror for the mirror bench: resistors with a known output current
* the output resistor passes fac times four times the reference's current at equal voltage
.subckt mirror_pmos_1_4 DR D1 S B
RR S DR 10k
R1 S D1 {10k / (4 * fac)}
.ends mirror_pmos_1_4

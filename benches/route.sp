* route bench: total capacitance of the two nets of diff_route_m2 at 4 GHz
* ports: A1 A2 B1 B2 SH

* both nets at mid-supply and the shield at 0 V
Vdd vdd 0 dc {vdd}
Vmid mid 0 dc {vdd/2}

* each net driven at its first end, the other net and the shield at AC ground
Xa da aend mid mid 0 diff_route_m2
Va da mid dc 0 ac 1
Xb mid mid db bend 0 diff_route_m2
Vb db mid dc 0 ac 1

.control
ac lin 1 4e9 4e9
let omega = 2 * pi * 4e9
let c_a_ff = real(-imag(i(va)) / omega) * 1e15
let c_b_ff = real(-imag(i(vb)) / omega) * 1e15
echo c_a_ff = $&c_a_ff
echo c_b_ff = $&c_b_ff
let cap_match_signed_pct = 100 * (c_a_ff - c_b_ff) / ((c_a_ff + c_b_ff) / 2)
let cap_match_pct = abs(cap_match_signed_pct)
echo cap_match_signed_pct = $&cap_match_signed_pct
echo cap_match_pct = $&cap_match_pct
.endc
.end

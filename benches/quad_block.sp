* quad_block bench: on-resistance spread and LO input capacitance match of switch_quad_vss_8
* ports: LOP LON RFP RFN IFP IFN B

* supply and the mixer's common-mode level on RF and IF
.param vb=0.3
Vdd vdd 0 dc {vdd}

* on-resistance: one switch driven at VGS = VDD with its RF side at 0 V and 10 mV on its IF side
Xr1 vdd 0 0 0 ip1 0 0 switch_quad_vss_8
Vr1 ip1 0 dc 10m
Xr2 vdd 0 0 0 0 in2 0 switch_quad_vss_8
Vr2 in2 0 dc 10m
Xr3 0 vdd 0 0 0 in3 0 switch_quad_vss_8
Vr3 in3 0 dc 10m
Xr4 0 vdd 0 0 ip4 0 0 switch_quad_vss_8
Vr4 ip4 0 dc 10m

* LO input capacitance at 4 GHz, RF and IF at VB, the other LO input low, each LO at both rails
Vrf rf 0 dc {vb}
Xcp0 cp0 0 rf rf rf rf 0 switch_quad_vss_8
Vcp0 cp0 0 dc 0 ac 1
Xcp1 cp1 0 rf rf rf rf 0 switch_quad_vss_8
Vcp1 cp1 vdd dc 0 ac 1
Xcn0 0 cn0 rf rf rf rf 0 switch_quad_vss_8
Vcn0 cn0 0 dc 0 ac 1
Xcn1 0 cn1 rf rf rf rf 0 switch_quad_vss_8
Vcn1 cn1 vdd dc 0 ac 1

.control
op
let ron_1_ohm = 10m / -i(vr1)
let ron_2_ohm = 10m / -i(vr2)
let ron_3_ohm = 10m / -i(vr3)
let ron_4_ohm = 10m / -i(vr4)
echo ron_1_ohm = $&ron_1_ohm
echo ron_2_ohm = $&ron_2_ohm
echo ron_3_ohm = $&ron_3_ohm
echo ron_4_ohm = $&ron_4_ohm
compose rons values $&ron_1_ohm $&ron_2_ohm $&ron_3_ohm $&ron_4_ohm
let ron_match_pct = 100 * (vecmax(rons) - vecmin(rons)) / mean(rons)
echo ron_match_pct = $&ron_match_pct

ac lin 1 4e9 4e9
let omega = 2 * pi * 4e9
let c_lop = (-imag(i(vcp0)) - imag(i(vcp1))) / (2 * omega)
let c_lon = (-imag(i(vcn0)) - imag(i(vcn1))) / (2 * omega)
let c_lop_ff = real(c_lop) * 1e15
let c_lon_ff = real(c_lon) * 1e15
echo c_lop_ff = $&c_lop_ff
echo c_lon_ff = $&c_lon_ff
let lo_cap_match_signed_pct = 100 * (c_lop_ff - c_lon_ff) / ((c_lop_ff + c_lon_ff) / 2)
let lo_cap_match_pct = abs(lo_cap_match_signed_pct)
echo lo_cap_match_signed_pct = $&lo_cap_match_signed_pct
echo lo_cap_match_pct = $&lo_cap_match_pct
.endc
.end

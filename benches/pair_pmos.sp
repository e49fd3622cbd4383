* PMOS pair bench: drain current and drain capacitance of pair_pmos_abba

* source and well at VDD; drain current match at VSG = VSD = 0.6 V
Vdd vdd 0 dc {vdd}
Xdc dca dcb gdc gdc vdd vdd pair_pmos_abba
Vgdc vdd gdc dc 0.6
Vdca vdd dca dc 0.6
Vdcb vdd dcb dc 0.6

* drain capacitance at the mid-supply operating point, one drain driven in each copy
Xca caa cab gmid gmid vdd vdd pair_pmos_abba
Xcb cba cbb gmid gmid vdd vdd pair_pmos_abba
Vgmid gmid 0 dc {vdd/2}
Vcaa caa 0 dc {vdd/2} ac 1
Vcab cab 0 dc {vdd/2} ac 0
Vcba cba 0 dc {vdd/2} ac 0
Vcbb cbb 0 dc {vdd/2} ac 1

.control
op
let ia = -i(vdca)
let ib = -i(vdcb)
let ia_ua = ia * 1e6
let ib_ua = ib * 1e6
echo drain_current_a_ua = $&ia_ua
echo drain_current_b_ua = $&ib_ua
let current_match_pct = 100 * abs(ia - ib) / ((ia + ib) / 2)
echo current_match_pct = $&current_match_pct

ac lin 1 1e9 1e9
let omega = 2 * pi * 1e9
let ca = -imag(i(vcaa)) / omega
let cb = -imag(i(vcbb)) / omega
let ca_ff = real(ca) * 1e15
let cb_ff = real(cb) * 1e15
echo drain_cap_a_ff = $&ca_ff
echo drain_cap_b_ff = $&cb_ff
let drain_cap_match_pct = 100 * abs(ca - cb) / ((ca + cb) / 2)
echo drain_cap_match_pct = $&drain_cap_match_pct
.endc
.end

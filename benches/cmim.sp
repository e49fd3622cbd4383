* cmim bench: plate-to-plate capacitance of the two halves of cmim_array_8cc
* ports: TA BA TB BB SH

* every plate at mid-supply and the shield at 0 V
Vdd vdd 0 dc {vdd}
Vmid mid 0 dc {vdd/2}

* each half's bottom plate driven, the current out of its top plate taken at AC ground
Xa ta ba mid mid 0 cmim_array_8cc
Vba ba mid dc 0 ac 1
Vta ta mid dc 0
Xb mid mid tb bb 0 cmim_array_8cc
Vbb bb mid dc 0 ac 1
Vtb tb mid dc 0

.control
ac lin 1 1e9 1e9
let omega = 2 * pi * 1e9
let c_a_ff = real(imag(i(vta)) / omega) * 1e15
let c_b_ff = real(imag(i(vtb)) / omega) * 1e15
echo c_a_ff = $&c_a_ff
echo c_b_ff = $&c_b_ff
let ratio_error_signed_pct = 100 * (c_a_ff / c_b_ff - 1)
let ratio_error_pct = abs(ratio_error_signed_pct)
echo ratio_error_signed_pct = $&ratio_error_signed_pct
echo ratio_error_pct = $&ratio_error_pct
.endc
.end

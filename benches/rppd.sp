* rppd bench: resistance of the two halves of rppd_array_4 at one current

* the same current from the supply through each half to ground
.param itest=100e-6
Vdd vdd 0 dc {vdd}
Xarray a1 0 b1 0 0 rppd_array_4
Ia vdd a1 dc {itest}
Ib vdd b1 dc {itest}

.control
op
let itest = @ia[dc]
let ra = v(a1) / itest
let rb = v(b1) / @ib[dc]
let res_a_ohm = ra
let res_b_ohm = rb
echo res_a_ohm = $&res_a_ohm
echo res_b_ohm = $&res_b_ohm
let ratio_error_signed_pct = 100 * (ra / rb - 1)
let ratio_error_pct = abs(ratio_error_signed_pct)
echo ratio_error_signed_pct = $&ratio_error_signed_pct
echo ratio_error_pct = $&ratio_error_pct
.endc
.end

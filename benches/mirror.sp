* mirror bench: output current of mirror_pmos_1_4 over four times its reference

* reference current of the block's PMOS reference diode, so the cell runs at its current density
.param iref=24e-6
Vdd vdd 0 dc {vdd}

* output held at the reference's drain voltage
Xeq dra d1a vdd vdd mirror_pmos_1_4
Iqa dra 0 dc {iref}
Eqa heada 0 dra 0 1
Vqa heada d1a dc 0

* output 0.3 V lower than the reference's drain
Xlow drb d1b vdd vdd mirror_pmos_1_4
Iqb drb 0 dc {iref}
Eqb headb 0 drb 0 1
Vqb headb d1b dc 0.3

.control
op
let iref = @iqa[dc]
let iout = -i(vqa)
let iout_low = -i(vqb)
let ref_current_ua = iref * 1e6
let out_current_ua = iout * 1e6
let out_current_low_ua = iout_low * 1e6
let ref_vsd = v(vdd) - v(dra)
echo ref_current_ua = $&ref_current_ua
echo ref_vsd = $&ref_vsd
echo out_current_ua = $&out_current_ua
echo out_current_low_ua = $&out_current_low_ua
let ratio_error_signed_pct = 100 * (iout / (4 * iref) - 1)
let ratio_error_pct = abs(ratio_error_signed_pct)
echo ratio_error_signed_pct = $&ratio_error_signed_pct
echo ratio_error_pct = $&ratio_error_pct
let ratio_error_low_signed_pct = 100 * (iout_low / (4 * iref) - 1)
let ratio_error_low_pct = abs(ratio_error_low_signed_pct)
echo ratio_error_low_signed_pct = $&ratio_error_low_signed_pct
echo ratio_error_low_pct = $&ratio_error_low_pct
.endc
.end

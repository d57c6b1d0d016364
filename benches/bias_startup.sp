bias start-up from a supply ramp

* CONDUCTING REFERENCE
vdd_dc supply_dc 0 {vdd}
xbias_dc cmfb_dc drv_dc vicm_dc vocm_dc supply_dc 0 bias
xload_cmfb_dc cmfb_dc cmfb_dc 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense_dc drv_dc drv_load_dc 0
xload_drv_dc drv_load_dc drv_load_dc 0 0 sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* RAMPED SUPPLY
vdd_ramp ramp_source 0 pwl(0 0 1u {vdd})
rsource ramp_source supply_ramp 10
xbias_ramp cmfb_ramp drv_ramp vicm_ramp vocm_ramp supply_ramp 0 bias
xload_cmfb_ramp cmfb_ramp cmfb_ramp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsense_ramp drv_ramp drv_load_ramp 0
xload_drv_ramp drv_load_ramp drv_load_ramp 0 0 sg13_lv_nmos w=25u l=0.5u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

.option method=gear reltol=1e-4

.control
tran 5n 30u 0 10n

* REFERENCE AND ERROR
* The ibias_drv receiver current stands for the reference. The lowest
* conducting value is 32.9 uA (ss_cold), so iref_op_ua must be at least 16.
let iref_op = i(vsense_dc)[0]
let error = abs(i(vsense_ramp) / iref_op - 1)
let last = length(error) - 1
let error_end = abs(i(vsense_ramp)[last] / i(vsense_dc)[last] - 1)

* SETTLING
* A ramped block that never enters the 2% band, or leaves it again before the
* end, gives no crossing, so the measure fails instead of reporting a time.
let out_at_end = error[last] gt 0.02
let band_error = error + out_at_end
meas tran t_settle when band_error=0.02 cross=last
* Entering the band before the ramp ends counts as zero.
let settle = t_settle - 1u
if settle lt 0
  let settle = 0
end

let settle_us = settle * 1e6
let iref_op_ua = iref_op * 1e6
let iref_error_pct = error_end * 100
echo "settle_us = $&settle_us"
echo "iref_op_ua = $&iref_op_ua"
echo "iref_error_pct = $&iref_error_pct"
.endc

.end

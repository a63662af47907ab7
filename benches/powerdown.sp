Converter power-down current

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

.param period=833.333n

* Inputs
* Held near the top of the range, where the sampling switches see the
* largest drain voltage.
vdiff vdiff_s 0 {0.9*vref}
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
* The clock keeps running, so the controller's own activity is included.
vrst rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
vpd pd_s 0 {vdd}
.include $ROOT/benches/include/controls.spice

.control
save i(vavdd) i(vvref)
tran 5n 20u

* Measure the analog supplies once settled
meas tran iavdd avg i(vavdd) from=10u to=20u
meas tran ivref avg i(vvref) from=10u to=20u
let idd_na = -(iavdd+ivref)*1e9
print idd_na
.endc

.end

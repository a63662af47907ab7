Converter power-down current

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* PD is high from reset, is released 0.6 of a cycle after a rising edge, and
* rises again in cycle 1 after the first VALID (at 18.5 periods).
.param period=833.333n
.param release={4.1*period} asserted={20*period}
* Wait 10 us before the second window
* When PD rises, each bottom-plate driver whose input selects VREF has the node
* between its two pull-up pmos kicked up to 0.2 V above VREF. Those nodes leak
* back below threshold, so the VREF current falls off as about 1/t, with no
* single time constant. Over 10 to 20 us it reads less than 0.1 nA above its
* final value at every corner.
.param settle=10u span=10u

* Inputs
* Held near the top of the range, where the sampling switches see the
* largest drain voltage.
vdiff vdiff_s 0 {0.9*vref}
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd rate2 rate1 rate0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
* The clock keeps running, so the controller's own activity is included.
vrst rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
vpd pd_s 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0 {asserted} 0 {asserted+1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/rate_zero.spice

.save i(vavdd) i(vvref) v(valid)
.tran 20n {asserted+settle+span}

* Measure the analog supplies from reset
* The operating point is the power-down state, so the current is flat from
* the first microsecond.
.meas tran idd_reset_na avg par('-(i(vavdd)+i(vvref))*1e9') from=1u to=3u

* Measure them after one conversion
.meas tran valid_time when v(valid)={vdd/2} rise=1
.meas tran valid_lead_us param='(asserted-valid_time)*1e6'
.meas tran idd_after_na avg par('-(i(vavdd)+i(vvref))*1e9') from={asserted+settle} to={asserted+settle+span}
.meas tran after_start_us param='settle*1e6'

* Judge the larger
.meas tran idd_na param='max(idd_reset_na, idd_after_na)'

.end

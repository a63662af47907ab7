Converter DC sweep on transistors

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* The first sampling instant falls 3 cycles after the synchronised reset
* falls, at 4.583 us. Each input steps 1 us after the previous instant,
* while the bottom switches are open.
.param period=833.333n
.param lsb={2*vref/512}
.param first=4.583u
.param frame=10u
.param step={first+1u}

* Inputs
* Points 1 to 8 sit in the middle of codes 255+k. Point 1 is applied from
* the start, so the first conversion after reset is judged.
.param k1=-231 k2=-150 k3=-77 k4=-12 k5=5 k6=64 k7=129 k8=222
vdiff vdiff_s 0 pwl(0 {k1*lsb}
+ {step} {k1*lsb} {step+1n} {k2*lsb}
+ {step+frame} {k2*lsb} {step+frame+1n} {k3*lsb}
+ {step+2*frame} {k3*lsb} {step+2*frame+1n} {k4*lsb}
+ {step+3*frame} {k4*lsb} {step+3*frame+1n} {k5*lsb}
+ {step+4*frame} {k5*lsb} {step+4*frame+1n} {k6*lsb}
+ {step+5*frame} {k6*lsb} {step+5*frame+1n} {k7*lsb}
+ {step+6*frame} {k7*lsb} {step+6*frame+1n} {k8*lsb})
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd rate2 rate1 rate0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
vrst rst_n_s 0 pwl(0 0 1.2u 0 1.201u {vdd})
vpd pd_s 0 0
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/rate_zero.spice

.control
save v(avdd_s) v(vref_s) v(vdiff_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vavdd) i(vvref)
tran 20n 84.7u

* Measure analog power over eight whole conversions
* The window runs from the first to the ninth sampling instant. The
* measures stay in this block because a .meas param is evaluated a second
* time after the run, where it fails.
meas tran iavdd avg i(vavdd) from=4.583u to=84.583u
meas tran ivref avg i(vvref) from=4.583u to=84.583u
meas tran vavdd avg v(avdd_s) from=4.583u to=84.583u
meas tran vvref avg v(vref_s) from=4.583u to=84.583u
let analog_power_uw = -(iavdd*vavdd+ivref*vvref)*1e6
print analog_power_uw
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(vdiff_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

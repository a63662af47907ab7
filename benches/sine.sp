Converter on a slow sine on transistors

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* Sixteen judged instants, 10 us apart from the first after reset at
* 4.583 us, span exactly one period of the 6.25 kHz sine.
.param period=833.333n
.param first=4.583u
.param frame=10u

* Inputs
* -1 dBFS of the 2 VREF differential span
* The phase of 5.625 degrees, three clock cycles of the sine, samples the
* same sixteen points as when the first instant fell at 7.083 us.
vdiff vdiff_s 0 sin(0 {vref*0.891251} 6.25k 0 0 5.625)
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
save v(vdiff_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 20n 163.5u
set wr_singlescale
set wr_vecnames
wrdata sine.txt v(vdiff_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

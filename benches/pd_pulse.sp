Converter power-down pulse and power-down mid-conversion

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* Rising clock edge n falls at (n + 0.5) periods. The wake-up conversion is
* sampled at edge 5 and flagged at edge 15. A 200 ns PD pulse inside the next
* cycle 1 (edges 16 to 17) restarts the wake-up, whose conversion is sampled
* at edge 21 and flagged at edge 31. The next conversion, sampled at edge 33,
* is cut by PD in its bit cycles (cycle 5) and must never be flagged. After
* the release, 3 us later, one more conversion is sampled and flagged.
.param period=833.333n
.param lsb={2*vref/512}
.param pulse={16.75*period} width=200n
.param cut={37.2*period} held=3u

* Inputs
* A DC input in the middle of code 332
vdiff vdiff_s 0 {77*lsb}
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd rate2 rate1 rate0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
vrst rst_n_s 0 pwl(0 0 1.2u 0 1.201u {vdd})
vpd pd_s 0 pwl(0 0 {pulse} 0 {pulse+1n} {vdd} {pulse+width} {vdd} {pulse+width+1n} 0
+ {cut} 0 {cut+1n} {vdd} {cut+held} {vdd} {cut+held+1n} 0)
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/rate_zero.spice

.control
save v(vdiff_s) v(pd_s) v(xadc.xcore.vcm) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 20n 47u
set wr_singlescale
set wr_vecnames
wrdata pd_pulse.txt v(vdiff_s) v(pd_s) v(xadc.xcore.vcm) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

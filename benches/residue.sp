Converter residues through one conversion

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* One conversion of the input under test, the first after reset, sampled
* at 4.583 us.
.param period=833.333n
.param lsb={2*vref/512}
.param k=-231

* Inputs
vdiff vdiff_s 0 {k*lsb}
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
save v(vdiff_s) v(xadc.xcore.top_en) v(xadc.xcore.cmp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 20n 14u
set wr_singlescale
set wr_vecnames
wrdata residue.txt v(vdiff_s) v(xadc.xcore.top_en) v(xadc.xcore.cmp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

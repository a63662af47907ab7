sar_adc example: three single conversions with power-down between them

* Kit models, cells and corner
* make example writes corner.spice with the corner's model sections, its
* temperature and the vdd parameter.
.include $ROOT/build/example/corner.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e13 itl1=1000 pivtol=1e-18 pivrel=1e-6
.param vref=1.0

* Macro
* make example gathers the block netlists into one file first, with the
* comparator's extracted netlist in place of its schematic.
.include $ROOT/build/example/blocks.spice
.include $ROOT/benches/include/sar_adc.spice

* Board
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/outputs.spice

* Timing
* PD falls 0.3 of a cycle after a rising edge of CLK. The sampling instant
* is the 5th rising edge after that, VALID rises at the 15th, DOUT is taken
* at the 16th and PD rises 0.3 of a cycle later. PD stays high for four
* cycles, while the next input is applied.
.param period=833.333n
.param lsb={2*vref/512}
.param release1={2.8*period}
.param release2={release1+20*period}
.param release3={release2+20*period}
.param sleep={16*period}

* Inputs
* An input of k LSB sits in the middle of code 255+k.
.param k1=-187 k2=6 k3=174
vdiff vdiff_s 0 pwl(0 {k1*lsb}
+ {release2-2*period} {k1*lsb} {release2-2*period+1n} {k2*lsb}
+ {release3-2*period} {k2*lsb} {release3-2*period+1n} {k3*lsb})
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd rate2 rate1 rate0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
vrst rst_n_s 0 pwl(0 0 1.2u 0 1.201u {vdd})
vpd pd_s 0 pwl(0 {vdd} {release1} {vdd} {release1+1n} 0
+ {release1+sleep} 0 {release1+sleep+1n} {vdd} {release2} {vdd} {release2+1n} 0
+ {release2+sleep} 0 {release2+sleep+1n} {vdd} {release3} {vdd} {release3+1n} 0
+ {release3+sleep} 0 {release3+sleep+1n} {vdd})
.include $ROOT/benches/include/controls.spice
.include $ROOT/benches/include/rate_zero.spice

.control
let period = 833.333n
let length = 61 * period
save v(vdiff_s) v(vref_s) v(dvdd_s) v(pd_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 20n $&length
set wr_singlescale
set wr_vecnames
wrdata example.txt v(vdiff_s) v(vref_s) v(dvdd_s) v(pd_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

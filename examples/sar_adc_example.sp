sar_adc example: three DC points at typical

* Kit models and cells
* ngspice runs at 27 C unless told otherwise, so no .temp is given.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=gear reltol=1e-4 rshunt=1e13 itl1=1000 pivtol=1e-18 pivrel=1e-6
.param vdd=1.2 vref=1.0

* Macro
* make example gathers the block netlists of spice/ into one file first.
.include $ROOT/build/example/blocks.spice
.include $ROOT/benches/include/sar_adc.spice

* Board
.include $ROOT/benches/include/supplies.spice
.include $ROOT/benches/include/outputs.spice

* Timing
* RST_N rises at 1.2 us, so the first sampling instant falls at 7.083 us
* and one follows every 10 us. Each input steps 1 us after an instant.
.param lsb={2*vref/512}
.param first=7.083u
.param frame=10u
.param step={first+1u}

* Inputs
* An input of k LSB sits in the middle of code 255+k.
.param k1=-187 k2=6 k3=174
vdiff vdiff_s 0 pwl(0 {k1*lsb}
+ {step} {k1*lsb} {step+1n} {k2*lsb}
+ {step+frame} {k2*lsb} {step+frame+1n} {k3*lsb})
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
.param period=833.333n
vrst rst_n_s 0 pwl(0 0 1.2u 0 1.201u {vdd})
vpd pd_s 0 0
.include $ROOT/benches/include/controls.spice

.control
save v(vdiff_s) v(vref_s) v(dvdd_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 20n 36.5u
set wr_singlescale
set wr_vecnames
wrdata example.txt v(vdiff_s) v(vref_s) v(dvdd_s) v(xadc.xcore.top_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

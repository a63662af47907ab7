Converter wake-up from power-down

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* Four releases, each followed by its first conversion and one settled
* conversion: inputs near both ends of the range, each released 0.1 and 0.6
* of a cycle after a rising edge. The second VALID comes about 27 cycles
* after a release, and PD is asserted once that VALID has fallen, which
* abandons the third conversion.
.param period=833.333n
.param lsb={2*vref/512}
.param release1={6.6*period} release2={40.1*period}
.param release3={72.6*period} release4={105.1*period}

* Duty-cycled periods at RATE = 1
* RATE rises during the fourth release's settled conversion and is taken
* when that conversion ends, at 131.5 periods. Three periods of 24 cycles
* follow, ending at 155.5, 179.5 and 203.5 periods, and the run ends at
* 171 us. Each input steps half a cycle after a VALID, while the core is
* idle.
.param duty_rate={release4+20*period}
.param duty1={release4+27*period} duty2={duty1+24*period} duty3={duty1+48*period}

* Hold PD high for 1 us before each later release
* The clamp takes Vcm within 1 uV of VSS in 0.5 us at typical and slow, as
* low as the power-down of the operating point leaves it.
.param low=1u

* Inputs
* Each input steps while PD is high or the core is idle.
.param top={250*lsb} bottom={-250*lsb}
vdiff vdiff_s 0 pwl(0 {top}
+ {release3-low} {top} {release3-low+1n} {bottom}
+ {duty1} {bottom} {duty1+1n} {top}
+ {duty2} {top} {duty2+1n} {bottom}
+ {duty3} {bottom} {duty3+1n} {top})
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd rate2 rate1 rate0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Controls
vrst rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
vpd pd_s 0 pwl(0 {vdd} {release1} {vdd} {release1+1n} 0
+ {release2-low} 0 {release2-low+1n} {vdd} {release2} {vdd} {release2+1n} 0
+ {release3-low} 0 {release3-low+1n} {vdd} {release3} {vdd} {release3+1n} 0
+ {release4-low} 0 {release4-low+1n} {vdd} {release4} {vdd} {release4+1n} 0)
.include $ROOT/benches/include/controls.spice
vrate2 rate2_s 0 0
vrate1 rate1_s 0 0
vrate0 rate0_s 0 pwl(0 0 {duty_rate} 0 {duty_rate+1n} {vdd})

.control
save v(vdiff_s) v(pd_s) v(rate0_s) v(xadc.xcore.vcm) v(xadc.xcore.vcm_pd) v(xadc.xcore.top_en) v(xadc.xcore.bp_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vavdd) i(vvref) v(avdd_s) v(vref_s)
tran 20n 171u
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt v(vdiff_s) v(pd_s) v(rate0_s) v(xadc.xcore.vcm) v(xadc.xcore.vcm_pd) v(xadc.xcore.top_en) v(xadc.xcore.bp_en) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vavdd) i(vvref) v(avdd_s) v(vref_s)
.endc

.end

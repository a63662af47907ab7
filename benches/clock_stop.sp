Converter code after a clock stop in cycle 3 near full scale

.include $ROOT/benches/include/sar_adc.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* The wake-up conversion of a zero input is followed by one conversion of
* the input under test. Clock pulse 17 is its sampling instant, so pulse 18
* opens its cycle 3, the bit-8 trial, and pulse 20 its cycle 5.
* Stop
* Cycle 3 at -250 LSB holds a 250 LSB residue on the plates, near the
* largest a stop can meet (255.5 LSB), and 15 us is the datasheet's longest
* stop.
.param period=833.333n
.param lsb={2*vref/512}
.param first={5.5*period}
.param step={first+1.2*period}
.param k=-250
.param held=18
.param stop=15u

* Hold the clock high, so the stop falls before the held cycle's decision.
* The comparator sits in reset in either half (cmp_clk low, or its own reset
* once it has decided), so the plates leak alike: with the earlier 1e12 node
* shunt a 100 us stop in cycle 5 at fast moved the implied input by
* 2.543 LSB held high and 2.542 LSB held low. Only a high stop lets the
* drift reach that cycle's decision as well as the later ones.
.param high=1

* Inputs
vdiff vdiff_s 0 pwl(0 0 {step} 0 {step+1n} {k*lsb})
rdiff vdiff_s 0 1meg
.include $ROOT/benches/include/inputs.spice

* Converter
xadc vinp vinn vref avdd dvdd 0 clk rst_n pd rate2 rate1 rate0
+ d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_adc

* Stop the clock once
* Three pulse sources in series give the run up to the stop, the stretched
* pulse, and the clock resumed one stop late.
vclk_run clk_s clk_a pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period} {held+1-high})
vclk_hold clk_a clk_b pulse(0 {vdd*high} {period/2+held*period} 1n 1n {period/2-1n+stop} {2*(period+stop)} 1)
vclk_resume clk_b 0 pulse(0 {vdd} {period/2+(held+1)*period+stop} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* Reset, power-down and rate through 50 ohm
vrst rst_n_s 0 pwl(0 0 {1.44*period} 0 {1.44*period+1n} {vdd})
rrst rst_n_s rst_n 50
vpd pd_s 0 0
rpd pd_s pd 50
vrate2 rate2 0 0
vrate1 rate1 0 0
vrate0 rate0 0 0

* Start the comparator's SR latch low
* Its operating point is bistable, and left free ngspice solves it near the
* middle, where the decision can differ between the analog and logic sides.
.ic v(xadc.xcore.cmp_q)=0 v(xadc.xcore.cmp_qb)={vdd}

* Drop the node shunt of the configuration
* The plates float through the whole stop, and the 10 Tohm shunt on each
* cap_cmim unit's inner node, 19.5 Gohm a plate, would decay their difference
* with a time constant near 20 ms. A 1e20 ohm shunt is no shunt at all, and
* the operating point at fast needs none.
.options rshunt=1e20

* Keep the step at 10 ns through the stop
* The plates' drift over a long stop depends on the step: for 100 us in
* cycle 5 at -231 LSB it read 0.18, 0.48, 0.76 and 0.69 LSB at 40, 20, 10
* and 5 ns, with the code 24 at 40 ns and 25 at the others.
.tran 10n {28.8*period+stop} 0 10n

.control
save v(vdiff_s) v(clk) v(xadc.xcore.top_en) v(xadc.xcore.cmp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
set wr_singlescale
set wr_vecnames
wrdata clock_stop.txt v(vdiff_s) v(clk) v(xadc.xcore.top_en) v(xadc.xcore.cmp_clk) v(xadc.xcore.topp) v(xadc.xcore.topn) v(valid) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end

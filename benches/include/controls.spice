* Bench clock and controls

* Clock, 1.2 MHz, first rising edge at half a period
vclk clk_s 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* Reset, power-down and rate through 50 ohm
rrst rst_n_s rst_n 50
rpd pd_s pd 50
rrate2 rate2_s rate2 50
rrate1 rate1_s rate1 50
rrate0 rate0_s rate0 50

* Start the comparator's SR latch low
* Its operating point is bistable. Left free, ngspice solves it near the
* middle, the decision read by the controller flips between the analog and
* logic solutions, and below reltol = 1e-4 the operating point fails. A
* .nodeset only guides the first iterations, and with the controller's
* reset levels held at the operating point the latch still settled on its
* middle, drawing 15 uA in power-down, so .ic holds it while the operating
* point is solved.
.ic v(xadc.xcore.cmp_q)=0 v(xadc.xcore.cmp_qb)={vdd}

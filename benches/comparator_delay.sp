Comparator decision time at 2 mV

.param period=833.333n
.param step=2m
.param rsource=2k

* feed the supplies
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 10
Vdvdd dvdd 0 {vdd}

* step the input -2, +2, -2 mV while the clock is low
Vinp inp_src 0 pwl(0 {0.5-step/2} {period+50n} {0.5-step/2} {period+51n} {0.5+step/2}
+ {2*period+50n} {0.5+step/2} {2*period+51n} {0.5-step/2})
Vinn inn_src 0 pwl(0 {0.5+step/2} {period+50n} {0.5+step/2} {period+51n} {0.5-step/2}
+ {2*period+50n} {0.5-step/2} {2*period+51n} {0.5+step/2})

* load the inputs like the top plates
Rinp inp_src inp {rsource}
Rinn inn_src inn {rsource}
Cinp inp 0 1.1p
Cinn inn 0 1.1p

* clock high in the second half of each cycle
Vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_src clk_in 50
Xclkbuf clk clk_in dvdd 0 sg13g2_buf_2

Xdut inp inn clk q qb avdd 0 comparator

* read Q and QB through kit buffers
Xqbuf q_out q dvdd 0 sg13g2_buf_1
Xqbbuf qb_out qb dvdd 0 sg13g2_buf_1

.tran 0.1n {3*period}
.save v(clk) v(q) v(qb) v(inp) v(inn) v(xdut.xp) v(xdut.xn)

* time the second edge (Q rises) and the third (Q falls)
.meas tran delay_rise trig v(clk) val={vdd/2} rise=1 td={1.5*period-10n} targ v(q) val={vdd/2} rise=1 td={1.5*period-10n}
.meas tran delay_fall trig v(clk) val={vdd/2} rise=1 td={2.5*period-10n} targ v(q) val={vdd/2} fall=1 td={2.5*period-10n}
.meas tran delay_ns param='max(delay_rise, delay_fall)*1e9'

.end

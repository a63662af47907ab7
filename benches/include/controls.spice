* Bench clock and controls

* Clock, 1.2 MHz, first rising edge at half a period
vclk clk_s 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_s clk 50

* Reset and power-down through 50 ohm
rrst rst_n_s rst_n 50
rpd pd_s pd 50

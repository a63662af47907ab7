Top-plate leakage for the model

* Supplies and the open top switches
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvcm vcm 0 0.5
ven en 0 0
venb en_b 0 {vdd}

* Comparator clock as in a conversion, high in the low half of each cycle
vclk clk_src 0 pulse(0 {vdd} 416.667n 1n 1n 415.667n 833.333n)
rclk clk_src clk_in 50
xclkbuf clk clk_in dvdd 0 sg13g2_buf_2

* Top plates
* Each plate is a 1 pF bench capacitor set by its source until 200 ns and
* then left floating, so its drift over whole cycles gives the charge that
* it loses, free of the comparator's kick, which returns within a cycle.
vsetp setp 0 0.5
vsetn setn 0 0.5
vrelease release 0 pwl(0 1 200n 1 201n 0)
.model hold sw vt=0.5 vh=0.1 ron=100 roff=1e16
sholdp setp topp release 0 hold
sholdn setn topn release 0 hold
cplatep topp 0 1p
cplaten topn 0 1p
xswp topp vcm en en_b avdd 0 top_switch
xswn topn vcm en en_b avdd 0 top_switch
xcmp topn topp clk q qb avdd 0 comparator

.save v(topp) v(topn)

.control
* Hold the plates apart in opposite directions and read their drift
* The drift is read over two cycles from the reset phase of cycle 1, in
* coulombs a cycle; a positive charge raises the plate.
let index = 0
foreach offset -0.5 -0.25 0 0.25 0.5
  let high = 0.5 + $offset
  let low = 0.5 - $offset
  alter vsetp dc = $&high
  alter vsetn dc = $&low
  tran 5n 2.75u
  meas tran start_p find v(topp) at=1.0333u
  meas tran end_p find v(topp) at=2.7u
  meas tran start_n find v(topn) at=1.0333u
  meas tran end_n find v(topn) at=2.7u
  let charge_p = (end_p - start_p) * 1p / 2
  let charge_n = (end_n - start_n) * 1p / 2
  echo "leak_offset_$&index = $offset"
  echo "leak_p_$&index = $&charge_p"
  echo "leak_n_$&index = $&charge_n"
  let index = index + 1
  destroy all
end
.endc

.end

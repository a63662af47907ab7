Comparator noise estimate for the model

* Input pair copied from the comparator's netlist
.include pair.spice

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}

* Balanced inputs at Vcm, loaded like the top plates
vinp inp_src 0 0.5
vinn inn_src 0 0.5
rinp inp_src inp 2k
rinn inn_src inn 2k
cinp inp 0 1.1p
cinn inn 0 1.1p

* One decision from a clock edge at 10 ns
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 100n 200n)
rclk clk_src clk_in 50
xclkbuf clk clk_in dvdd 0 sg13g2_buf_2
xdut inp inn clk q qb avdd 0 comparator

* Input pair held at the integration's operating point
* The sources are set by alter from the transient. Drain currents are read
* through noiseless transresistances, so only the pair makes noise.
vgp gp 0 dc 0.5 ac 1
vgn gn 0 dc 0.5
vdp dp 0 dc {vdd}
vdn dn 0 dc {vdd}
vts ts 0 dc 0.1
xpair dp dn gp gn ts 0 input_pair
hp outp 0 vdp 1k
hn outn 0 vdn 1k

* Poly resistor check, one rhigh as in the Vcm divider fed by a current
iprobe 0 rnode dc 0 ac 1
xrcheck rnode 0 0 rhigh w=0.5u l=10u

.control
* Find the integration window
* It runs from the tail's clock edge until the drains have fallen by 0.4 V,
* about one threshold, where the latch's nmos take over.
tran 0.01n 40n
let half = v(avdd)[0] / 2
let drop = v(avdd)[0] - 0.4
meas tran t_start when v(xdut.clki)=$&half rise=1
meas tran t_end when v(xdut.fp)=$&drop fall=1
let t_int = t_end - t_start
echo "integration_s = $&t_int"

* Noise of the pair at five times across the window
* The pair's gain and noise change while the tail pulls down, so both are
* averaged over the window before the noise is referred to the input.
foreach point 1 2 3 4 5
  setplot tran1
  let t_at = t_start + (2 * $point - 1) / 10 * t_int
  meas tran v_fp find v(xdut.fp) at=$&t_at
  meas tran v_fn find v(xdut.fn) at=$&t_at
  meas tran v_tail find v(xdut.tail) at=$&t_at
  echo "point $point at $&t_at s: fp $&v_fp V, fn $&v_fn V, tail $&v_tail V"
  alter vdp dc = $&v_fp
  alter vdn dc = $&v_fn
  alter vts dc = $&v_tail
  noise v(outp,outn) vgp dec 20 10 100g
  let spectrum = 2 * $point - 1
  setplot noise$&spectrum
  set wr_singlescale
  set wr_vecnames
  wrdata pair_noise_{$point}.txt onoise_spectrum inoise_spectrum
end

* Noise of the poly resistor at 1 kHz
noise v(rnode) iprobe lin 1 1k 1k
setplot noise11
let r_ohm = onoise_spectrum / inoise_spectrum
echo "resistor_onoise_v = $&onoise_spectrum"
echo "resistor_ohm = $&r_ohm"
.endc

.end

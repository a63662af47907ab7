Top-plate leakage for the model

* Timing and inputs
* Each frame is one conversion of twelve cycles. Frame i samples common less
* offset i on the p side, which lands the p plate some 0.93 times offset i
* above Vcm at the bit-8 trial. Frame 5 repeats offset 2 with the comparator
* clock held low.
.param period=833.333n
.param frame={12*period}
.param step=0.2n
.param slew=1n
.param common=0.5
.param offset0=-0.5 offset1=-0.25 offset2=0 offset3=0.25 offset4=0.5

* Supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vvss vss 0 0
vvcm vcm_s 0 {vref/2}
rvcm vcm_s vcm 10k $ stands for vcm_gen's output

* Wire loads copied from sar_core
.include wires.spice

* Controller outputs
* The top switches close in cycles 0 and 1, and cmp_clk is high in the low
* half of cycles 3 to 11 as the controller gates it.
vclk clk 0 pulse(0 {vdd} 0 {step} {step} {period/2-step} {period})
vconvert_b convert_b 0 pulse({vdd} 0 {3*period} {step} {step} {9*period-step} {frame})
vstop stop 0 pwl(0 0 {5*frame} 0 {5*frame+step} {vdd})
vtop_en top_en_i 0 pulse({vdd} 0 {2*period} {step} {step} {10*period-step} {frame})
vtop_en_b top_en_b_i 0 pulse(0 {vdd} {2*period} {step} {step} {10*period-step} {frame})
xgate cmp_clk_i clk convert_b stop dvdd vss sg13g2_nor3_1

* Interface cells as in sar_core
xbuf_top_en top_en top_en_i dvdd vss sg13g2_buf_2
xbuf_top_en_b top_en_b top_en_b_i dvdd vss sg13g2_buf_2
xbuf_cmp_clk cmp_clk cmp_clk_i dvdd vss sg13g2_buf_2
xbuf_cmp cmp_o q dvdd vss sg13g2_buf_1

* Sampled inputs
vinp inp 0 pwl(0 {common-offset0}
+ {frame} {common-offset0} {frame+slew} {common-offset1}
+ {2*frame} {common-offset1} {2*frame+slew} {common-offset2}
+ {3*frame} {common-offset2} {3*frame+slew} {common-offset3}
+ {4*frame} {common-offset3} {4*frame+slew} {common-offset4}
+ {5*frame} {common-offset4} {5*frame+slew} {common-offset2})
binn inn 0 v={2*common}-v(inp)

* Bottom-plate levels
* Every bottom plate follows its input in cycles 0 to 2 and holds the bit-8
* trial code in cycles 3 to 11, so the plates keep their offset while the
* comparator decides nine times.
vtrial trial 0 pulse(0 1 {3*period} {slew} {slew} {9*period-slew} {frame})
bp_high p_high 0 v=v(inp)+({vref}-v(inp))*v(trial)
bp_low p_low 0 v=v(inp)*(1-v(trial))
bn_high n_high 0 v=v(inn)+({vref}-v(inn))*v(trial)
bn_low n_low 0 v=v(inn)*(1-v(trial))

* Drivers
* Each resistor stands for the group's bp_driver cells in parallel, about
* 1.2 kohm each at typical, one for every 32 units or fewer. It also carries
* the sampling, which settles well within cycles 0 to 2 either way.
.param driver=1.2k
rbp8 p_high bp8 {driver/8}
rbp7 p_low bp7 {driver/4}
rbp6 p_low bp6 {driver/2}
rbp5 p_low bp5 {driver}
rbp4 p_low bp4 {driver}
rbp3 p_low bp3 {driver}
rbp2 p_low bp2 {driver}
rbp1 p_low bp1 {driver}
rbp0 p_low bp0 {driver}
rbpd p_low bpd {driver}
rbn8 n_low bn8 {driver/8}
rbn7 n_high bn7 {driver/4}
rbn6 n_high bn6 {driver/2}
rbn5 n_high bn5 {driver}
rbn4 n_high bn4 {driver}
rbn3 n_high bn3 {driver}
rbn2 n_high bn2 {driver}
rbn1 n_high bn1 {driver}
rbn0 n_high bn0 {driver}
rbnd n_low bnd {driver}

* Top plates as sar_core connects them
xtopp topp vcm top_en top_en_b avdd vss top_switch
xtopn topn vcm top_en top_en_b avdd vss top_switch
xcmp topn topp cmp_clk q qb avdd vss comparator
xcdacp topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd vss cdac
xcdacn topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd vss cdac

.save v(topp) v(topn) v(vcm)

.control
let period = 833.333n
let frame = 12 * period
let length = 6 * frame
tran 5n $&length

* Read each plate just before the decisions of cycles 3, 4 and 11
* Readings at the same phase with the same bottom-plate levels see none of
* the kicks of the step and of each decision that return. The first decision
* of a conversion is read apart because its step does not return and
* depends on the decisions of the conversion before.
let index = 0
while index < 6
  let landed = index * frame + 3.5 * period - 5n
  let start = landed + period
  let end = landed + 8 * period
  meas tran landed_p find v(topp) at=$&landed
  meas tran landed_n find v(topn) at=$&landed
  meas tran landed_vcm find v(vcm) at=$&landed
  meas tran start_p find v(topp) at=$&start
  meas tran start_n find v(topn) at=$&start
  meas tran end_p find v(topp) at=$&end
  meas tran end_n find v(topn) at=$&end
  let offset_p = landed_p - landed_vcm
  let offset_n = landed_n - landed_vcm
  let drift_p = (end_p - start_p) / 7
  let drift_n = (end_n - start_n) / 7
  let first_p = start_p - landed_p - drift_p
  let first_n = start_n - landed_n - drift_n
  if index < 5
    echo "leak_offset_p_$&index = $&offset_p"
    echo "leak_offset_n_$&index = $&offset_n"
    echo "drift_p_$&index = $&drift_p"
    echo "drift_n_$&index = $&drift_n"
    echo "first_p_$&index = $&first_p"
    echo "first_n_$&index = $&first_n"
  else
    let stopped_p = drift_p / period * 1u
    let stopped_n = drift_n / period * 1u
    echo "stopped_offset_p = $&offset_p"
    echo "stopped_offset_n = $&offset_n"
    echo "stopped_p = $&stopped_p"
    echo "stopped_n = $&stopped_n"
  end
  let index = index + 1
end
.endc

.end

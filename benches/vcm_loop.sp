Vcm follower loop gain

* feed the supplies
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 10
Vvref vref_src 0 {vref}
Rvref vref_src vref 10
Vdvdd dvdd 0 {vdd}

* release power-down, both polarities through buf_2
Vpd pd_src 0 0
Vpdb pdb_src 0 {vdd}
Rpd pd_src pd_in 50
Rpdb pdb_src pdb_in 50
Xpdbuf pd pd_in dvdd 0 sg13g2_buf_2
Xpdbbuf pd_b pdb_in dvdd 0 sg13g2_buf_2

* top switches, closed for sampling and open for conversion
Vtop_on top_on_src 0 {vdd}
Vtop_off top_off_src 0 0
Rtop_on top_on_src top_on_in 50
Rtop_off top_off_src top_off_in 50
Xtop_on top_on top_on_in dvdd 0 sg13g2_buf_2
Xtop_off top_off top_off_in dvdd 0 sg13g2_buf_2

* Break each loop at the inverting input. The inductor closes it at DC and
* the capacitor feeds the test signal above a few mHz.
Xsample vref avdd 0 pd pd_b fb_sample vcm_sample vcm_core
Lsample vcm_sample fb_sample 1G
Csample fb_sample test 1
Xconvert vref avdd 0 pd pd_b fb_convert vcm_convert vcm_core
Lconvert vcm_convert fb_convert 1G
Cconvert fb_convert test 1
Vtest test 0 dc 0 ac 1

* Closed loop of the delivered cell, driven from its reference, as a
* cross-check that vcm_gen closes the same loop (peaking stays near 0 dB).
Vvref_check vref_check_src 0 dc {vref} ac 1
Rvref_check vref_check_src vref_check 10
Xcheck vref_check avdd 0 pd pd_b vcm_check vcm_gen
Cwire_check vcm_check 0 30f
Xswcheckp checkp vcm_check top_on top_off avdd 0 top_switch
Xswcheckn checkn vcm_check top_on top_off avdd 0 top_switch
Xcheckp checkp 0 cap_cmim w=27.08u l=27.08u
Xcheckn checkn 0 cap_cmim w=27.08u l=27.08u

* load one with the wire and both arrays through their top switches
Cwire_sample vcm_sample 0 30f
Xswtopp topp vcm_sample top_on top_off avdd 0 top_switch
Xswtopn topn vcm_sample top_on top_off avdd 0 top_switch
Cwire_topp topp 0 40f
Cwire_topn topn 0 40f
Xarrayp topp 0 cap_cmim w=27.08u l=27.08u
Xarrayn topn 0 cap_cmim w=27.08u l=27.08u

* load the other with the wire and the open top switches
Cwire_convert vcm_convert 0 30f
Xswoffp offp vcm_convert top_off top_on avdd 0 top_switch
Xswoffn offn vcm_convert top_off top_on avdd 0 top_switch
Cwire_offp offp 0 40f
Cwire_offn offn 0 40f
Xarrayoffp offp 0 cap_cmim w=27.08u l=27.08u
Xarrayoffn offn 0 cap_cmim w=27.08u l=27.08u

* Hold the open top plates at Vcm through 1 Gohm. Left floating, their DC
* level is set by a few picoamps of switch leakage (0.89 V at fast), and the
* operating point then converges only by the transient fallback. The hold
* draws 5 pA at fast and adds a pole at 0.13 Hz.
Vhold hold 0 {vref/2}
Rholdp offp hold 1G
Rholdn offn hold 1G

.ac dec 50 1 10G

.control
run
set units=degrees

* form the loop gain at each load
let gain_sample = -v(vcm_sample)/v(fb_sample)
let gain_convert = -v(vcm_convert)/v(fb_convert)
let freq = frequency
let margin = 1000

* find the single unity crossing of each and its phase margin
let round = 1
while round le 2
  if round = 1
    let level = db(gain_sample)
    let phase = cph(gain_sample)
    set load = sample
  else
    let level = db(gain_convert)
    let phase = cph(gain_convert)
    set load = conversion
  end
  let dcgain = level[0]
  let points = length(level)
  let crossings = 0
  let found = 0
  let unity = 0
  let index = 1
  while index lt points
    if level[index-1] ge 0 and level[index] lt 0
      let crossings = crossings + 1
      let fraction = level[index-1]/(level[index-1]-level[index])
      let unity = real(freq[index-1]) * (real(freq[index])/real(freq[index-1]))^fraction
      let found = 180 + phase[index-1] + fraction*(phase[index]-phase[index-1])
    end
    if level[index-1] lt 0 and level[index] ge 0
      let crossings = crossings + 1
    end
    let index = index + 1
  end
  let startphase = phase[0]
  if abs(startphase) gt 45
    echo "$load load: loop gain starts at $&startphase deg, not negative feedback"
    let margin = -1000
  end
  if crossings = 1
    echo "$load load: dc gain $&dcgain dB, unity gain at $&unity Hz, margin $&found deg"
    if found lt margin
      let margin = found
    end
  else
    echo "$load load: loop gain crosses unity $&crossings times, no phase margin"
    let margin = -1000
  end
  let round = round + 1
end

* check the closed loop of the delivered cell, VREF to VCM is 0.5 at DC
let closed = db(2*v(vcm_check))
let peaking = vecmax(closed)
echo "closed loop: peaking $&peaking dB"

* print the worse margin, or nothing if either load has none
if margin gt -1000
  echo "phase_margin_deg = $&margin"
end
.endc

.end

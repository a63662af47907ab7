Comparator input offset by successive search

.param rsource=2k

* feed the supplies
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 10
Vdvdd dvdd 0 {vdd}

* hold the input about 0.5 V, stepped by alter
Vinp inp_src 0 dc 0.5
Vinn inn_src 0 dc 0.5
* load the inputs like the top plates
Rinp inp_src inp {rsource}
Rinn inn_src inn {rsource}
Cinp inp 0 1.1p
Cinn inn 0 1.1p

* evaluate once, at 10 ns
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 100n 200n)
Rclk clk_src clk_in 50
Xclkbuf clk clk_in dvdd 0 sg13g2_buf_2

Xdut inp inn clk q qb avdd 0 comparator

* read Q and QB through kit buffers
Xqbuf q_out q dvdd 0 sg13g2_buf_1
Xqbbuf qb_out qb dvdd 0 sg13g2_buf_1

* start the SR latch away from its metastable point
.nodeset v(q)=0 v(qb)={vdd}

.save v(q) v(qb)

.control
* Step the input by alter only. The reset behind alterparam would draw a new
* mismatch sample, so each step would test a different comparator.
let low = -30m
let high = 30m
let bisections = 12
let last = bisections + 3
let runs = last + 1
let offset = 0
let failed = 0
let index = 0

repeat $&runs
  * pick the probe: bracket ends, bisection, then both sides of the result
  if index = 0
    let probe = low
  else
    if index = 1
      let probe = high
    else
      if index lt last - 1
        let probe = (low + high) / 2
      else
        if index = last - 1
          let probe = offset - 0.5m
        else
          let probe = offset + 0.5m
        end
      end
    end
  end

  * decide once, Q high for INP above INN
  let plus = 0.5 + probe / 2
  let minus = 0.5 - probe / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 0.1n 30n
  let points = length(time)
  let verdict = v(q)[points-1] gt v(qb)[points-1]
  set verdict_text = "$&verdict"

  * return to the constant plot, which holds the search state
  setplot const
  destroy all
  let decision = $verdict_text

  * narrow the bracket or check the result
  if index = 0
    if decision = 1
      let failed = 1
      echo error: Q high at the low end of the bracket
    end
  else
    if index = 1
      if decision = 0
        let failed = 1
        echo error: Q low at the high end of the bracket
      end
    else
      if index lt last - 1
        if decision = 1
          let high = probe
        else
          let low = probe
        end
        let offset = (low + high) / 2
      else
        if index = last - 1
          if decision = 1
            let failed = 1
            echo error: Q high 0.5 mV below the offset
          end
        else
          if decision = 0
            let failed = 1
            echo error: Q low 0.5 mV above the offset
          end
        end
      end
    end
  end
  echo step $&index input $&probe decision $&decision
  let index = index + 1
end

* print only a confirmed offset
if failed = 0
  let offset_mv = offset * 1e3
  print offset_mv
else
  echo error: offset search did not confirm
end
.endc

.end

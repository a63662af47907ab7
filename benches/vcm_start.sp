Vcm generator start-up after power-down

.param release=1u

* feed the supplies
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 10
Vvref vref_src 0 {vref}
Rvref vref_src vref 10
Vdvdd dvdd 0 {vdd}

* release power-down at 1 us, both polarities through buf_2
Vpd pd_src 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Vpdb pdb_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
Rpd pd_src pd_in 50
Rpdb pdb_src pdb_in 50
Xpdbuf pd pd_in dvdd 0 sg13g2_buf_2
Xpdbbuf pd_b pdb_in dvdd 0 sg13g2_buf_2
Cwire_pd pd 0 20f
Cwire_pdb pd_b 0 20f

* top switches closed, both polarities through buf_2
Vtop_on top_on_src 0 {vdd}
Vtop_off top_off_src 0 0
Rtop_on top_on_src top_on_in 50
Rtop_off top_off_src top_off_in 50
Xtop_on top_on top_on_in dvdd 0 sg13g2_buf_2
Xtop_off top_off top_off_in dvdd 0 sg13g2_buf_2

Xdut vref avdd 0 pd pd_b vcm vcm_gen

* load with the wire and both arrays through their top switches, bottom plates at VSS
Cwire_vcm vcm 0 30f
Xswtopp topp vcm top_on top_off avdd 0 top_switch
Xswtopn topn vcm top_on top_off avdd 0 top_switch
Xarrayp topp 0 cap_cmim w=28.28u l=28.28u
Xarrayn topn 0 cap_cmim w=28.28u l=28.28u

.tran 5n {release+7u}
.save v(vcm) v(pd) v(pd_b) i(vavdd) i(vvref)

* measure the settling after release
.meas tran vcm_error_3us_mv find par('(v(vcm)-0.5)*1000') at={release+3u}
.meas tran vcm_error_6us_mv find par('(v(vcm)-0.5)*1000') at={release+6u}

* measure the power-down current, AVDD plus VREF, before release
.meas tran idd_pd_na avg par('-(i(vavdd)+i(vvref))*1e9') from={release-0.6u} to={release-0.1u}

.end

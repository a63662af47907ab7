* Sampling switch, top switch and driver settling

* Feed supplies through their source impedance
VVDD vdd_src 0 {vdd}
RDVDD vdd_src dvdd_l 10
LDVDD dvdd_l DVDD 1n
RAVDD vdd_src avdd_l 10
LAVDD avdd_l AVDD 1n
VVREF vref_src 0 {vref}
RVREF vref_src vref_l 10
LVREF vref_l VREF 1n

* Drive input and Vcm from the bench
* The plates start at code 100000000 with the input at 0 V, so sampling kicks the top plate
* about 0.45 V below Vcm and bit 8 later takes a full 1 V step from its driver.
VINP inp_src 0 0
RINP inp_src INP 1k
VVCM vcm_src 0 0.5
RVCM vcm_src VCM 100

* Time the controls at 1.2 MHz
* Sampling starts at 0.2 us and the top switch opens two cycles later. The bottom switches
* open half a cycle after that, and the drivers take the plates at 2.7 us.
.param tsample=0.2u ttop=1.867u tbottom=2.283u tdrive=2.7u
VSWEN sw_en_in 0 PWL(0 0 {tsample} 0 {tsample+1n} {vdd} {tbottom} {vdd} {tbottom+1n} 0)
VSWENB sw_enb_in 0 PWL(0 {vdd} {tsample} {vdd} {tsample+1n} 0 {tbottom} 0 {tbottom+1n} {vdd})
VTOPEN top_en_in 0 PWL(0 {vdd} {ttop} {vdd} {ttop+1n} 0)
VTOPENB top_enb_in 0 PWL(0 0 {ttop} 0 {ttop+1n} {vdd})
VDRVEN drv_en_in 0 PWL(0 {vdd} {tsample} {vdd} {tsample+1n} 0 {tdrive} 0 {tdrive+1n} {vdd})
VDRVENB drv_enb_in 0 PWL(0 0 {tsample} 0 {tsample+1n} {vdd} {tdrive} {vdd} {tdrive+1n} 0)
VA8 a8_in 0 0
VAREST arest_in 0 {vdd}

* Buffer every control with a kit cell
RSWEN sw_en_in sw_en_a 50
XBSWEN SW_EN sw_en_a DVDD 0 sg13g2_buf_2
RSWENB sw_enb_in sw_enb_a 50
XBSWENB SW_EN_B sw_enb_a DVDD 0 sg13g2_buf_2
RTOPEN top_en_in top_en_a 50
XBTOPEN TOP_EN top_en_a DVDD 0 sg13g2_buf_2
RTOPENB top_enb_in top_enb_a 50
XBTOPENB TOP_EN_B top_enb_a DVDD 0 sg13g2_buf_2
RDRVEN drv_en_in drv_en_a 50
XBDRVEN DRV_EN drv_en_a DVDD 0 sg13g2_buf_2
RDRVENB drv_enb_in drv_enb_a 50
XBDRVENB DRV_EN_B drv_enb_a DVDD 0 sg13g2_buf_2
RA8 a8_in a8_a 50
XBA8 A8 a8_a DVDD 0 sg13g2_buf_2
RAREST arest_in arest_a 50
XBAREST A_REST arest_a DVDD 0 sg13g2_buf_2

* Place one side's array
XCDAC TOP B8 B7 B6 B5 B4 B3 B2 B1 B0 BD 0 cdac

* Load the top plate with the comparator input and wiring (estimate)
CTOPLOAD TOP 0 50f

* Connect the top plate to Vcm
XTOP TOP VCM TOP_EN TOP_EN_B AVDD 0 top_switch

* Sample the input on every group
XS8 INP B8 SW_EN SW_EN_B AVDD 0 bp_switch n=8
XS7 INP B7 SW_EN SW_EN_B AVDD 0 bp_switch n=4
XS6 INP B6 SW_EN SW_EN_B AVDD 0 bp_switch n=2
XS5 INP B5 SW_EN SW_EN_B AVDD 0 bp_switch
XS4 INP B4 SW_EN SW_EN_B AVDD 0 bp_switch
XS3 INP B3 SW_EN SW_EN_B AVDD 0 bp_switch
XS2 INP B2 SW_EN SW_EN_B AVDD 0 bp_switch
XS1 INP B1 SW_EN SW_EN_B AVDD 0 bp_switch
XS0 INP B0 SW_EN SW_EN_B AVDD 0 bp_switch
XSD INP BD SW_EN SW_EN_B AVDD 0 bp_switch

* Drive trial code 100000000 with the dummy low
XD8 A8 DRV_EN DRV_EN_B B8 VREF 0 bp_driver
XD7 A_REST DRV_EN DRV_EN_B B7 VREF 0 bp_driver
XD6 A_REST DRV_EN DRV_EN_B B6 VREF 0 bp_driver
XD5 A_REST DRV_EN DRV_EN_B B5 VREF 0 bp_driver
XD4 A_REST DRV_EN DRV_EN_B B4 VREF 0 bp_driver
XD3 A_REST DRV_EN DRV_EN_B B3 VREF 0 bp_driver
XD2 A_REST DRV_EN DRV_EN_B B2 VREF 0 bp_driver
XD1 A_REST DRV_EN DRV_EN_B B1 VREF 0 bp_driver
XD0 A_REST DRV_EN DRV_EN_B B0 VREF 0 bp_driver
XDD A_REST DRV_EN DRV_EN_B BD VREF 0 bp_driver

* Build a replica for the bit-8 time constant
* Eight switches and a released driver feed a second array's B8, with its top plate and other
* groups at ac ground, so the ac response from RIN to RB8 is the single pole of Ron and the
* bit's own capacitance with its junction loads.
VRIN RIN 0 DC 0.5 AC 1
VRHOLD rhold 0 0.5
VREPEN rep_en_in 0 {vdd}
VREPENB rep_enb_in 0 0
XBREPEN REP_EN rep_en_in DVDD 0 sg13g2_buf_2
XBREPENB REP_EN_B rep_enb_in DVDD 0 sg13g2_buf_2
XR8_0 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_1 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_2 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_3 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_4 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_5 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_6 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XR8_7 RIN RB8 REP_EN REP_EN_B AVDD 0 bp_switch
XRDRV rep_a8 REP_EN_B REP_EN RB8 VREF 0 bp_driver
VREPA8 rep_a8 0 0
XRCDAC rhold RB8 rhold rhold rhold rhold rhold rhold rhold rhold rhold 0 cdac

.control
save v(TOP) v(B8) v(INP) v(RB8) v(RIN)
tran 0.2n 3.2u

* Report the top plate kick
meas tran top_low min v(TOP) from=0.2u to=1.4u
echo "top plate falls to $&top_low V"

* Measure the top plate error before it opens
meas tran top_at_settle find v(TOP) at=1.45u
let top_settle_err_mv = abs(top_at_settle - 0.5) * 1000
echo "top_settle_err_mv = $&top_settle_err_mv"

* Measure the top plate step as the top switch opens
meas tran top_before find v(TOP) at=1.86u
meas tran top_after find v(TOP) at=2.27u
let top_injection_mv = (top_after - top_before) * 1000
echo "top_injection_mv = $&top_injection_mv"

* Measure the bit-8 plate 100 ns after the drivers take it
meas tran b8_at_step find v(B8) at=2.801u
let drv_settle_err_lsb = abs(b8_at_step - 1.0) / 3.906e-3
echo "drv_settle_err_lsb = $&drv_settle_err_lsb"

* Find the worst bit-8 time constant over the input range
set worst_tau = 0
foreach level 0 0.1 0.2 0.3 0.35 0.4 0.425 0.45 0.475 0.5 0.525 0.55 0.6 0.7 0.8 0.9 1.0
  alter vrin dc = $level
  ac dec 40 1meg 10g
  meas ac pole_hz when vdb(RB8)=-3
  let tau_ns = 1e9 / (2 * pi * pole_hz)
  echo "input $level V, tau $&tau_ns ns"
  if tau_ns > $worst_tau
    set worst_tau = $&tau_ns
  end
end
echo "bp_tau_b8_ns = $worst_tau"
.endc

.end

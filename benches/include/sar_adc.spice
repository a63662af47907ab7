* Converter with its controller in co-simulation

* Controller
* The controller runs in Icarus through d_cosim, built from rtl/sar_ctrl.sv
* by the Makefile. Its outputs drive the interface cells inside sar_core and
* the output cells below.
.model sar_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

.include $ROOT/spice/sar_core.spice

.subckt sar_adc VINP VINN VREF AVDD DVDD VSS CLK RST_N PD RATE2 RATE1 RATE0
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* Read the pins and the decision
abridge_in [CLK RST_N PD RATE2 RATE1 RATE0 CMP] [clk_d rst_n_d pd_d rate2_d rate1_d rate0_d cmp_d] to_logic

* Run the controller
actrl [clk_d rst_n_d pd_d rate2_d rate1_d rate0_d cmp_d]
+ [top_en top_en_b bp_en bp_en_b drv_en drv_en_b dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_clk vcm_pd vcm_pd_b
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] sar_ctrl_cosim

* Drive the interface cells and the output cells
abridge_ctrl [top_en top_en_b bp_en bp_en_b drv_en drv_en_b dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_clk vcm_pd vcm_pd_b]
+ [TOP_EN_C TOP_EN_B_C BP_EN_C BP_EN_B_C DRV_EN_C DRV_EN_B_C DP8_C DP7_C DP6_C DP5_C DP4_C DP3_C DP2_C DP1_C DP0_C DN8_C DN7_C DN6_C DN5_C DN4_C DN3_C DN2_C DN1_C DN0_C CMP_CLK_C VCM_PD_C VCM_PD_B_C] to_pin

* Reset levels at the operating point
* d_cosim holds every output low at the DC operating point and gives the
* controller's levels only 1 ns into the transient, so the core would start
* with its true and inverted controls low together and its bottom-plate
* switches, drivers and top switches half on. Until 2 ns each control is
* held at the level that the controller's reset sets (pd_sync high, as
* RST_N low at the start sets it). The hold acts on the analog side,
* because the operating point's first solution comes before any digital
* event. DOUT and VALID are low in reset already.
vhold HOLD VSS pwl(0 {vdd} 2n {vdd} 2.1n 0)
* high in reset
btop_en TOP_EN_I VSS v=max(v(TOP_EN_C,VSS), v(HOLD,VSS))
bbp_en_b BP_EN_B_I VSS v=max(v(BP_EN_B_C,VSS), v(HOLD,VSS))
bdrv_en DRV_EN_I VSS v=max(v(DRV_EN_C,VSS), v(HOLD,VSS))
bdrv_en_b DRV_EN_B_I VSS v=max(v(DRV_EN_B_C,VSS), v(HOLD,VSS))
bdp8 DP8_I VSS v=max(v(DP8_C,VSS), v(HOLD,VSS))
bdp7 DP7_I VSS v=max(v(DP7_C,VSS), v(HOLD,VSS))
bdp6 DP6_I VSS v=max(v(DP6_C,VSS), v(HOLD,VSS))
bdp5 DP5_I VSS v=max(v(DP5_C,VSS), v(HOLD,VSS))
bdp4 DP4_I VSS v=max(v(DP4_C,VSS), v(HOLD,VSS))
bdp3 DP3_I VSS v=max(v(DP3_C,VSS), v(HOLD,VSS))
bdp2 DP2_I VSS v=max(v(DP2_C,VSS), v(HOLD,VSS))
bdp1 DP1_I VSS v=max(v(DP1_C,VSS), v(HOLD,VSS))
bdp0 DP0_I VSS v=max(v(DP0_C,VSS), v(HOLD,VSS))
bdn8 DN8_I VSS v=max(v(DN8_C,VSS), v(HOLD,VSS))
bdn7 DN7_I VSS v=max(v(DN7_C,VSS), v(HOLD,VSS))
bdn6 DN6_I VSS v=max(v(DN6_C,VSS), v(HOLD,VSS))
bdn5 DN5_I VSS v=max(v(DN5_C,VSS), v(HOLD,VSS))
bdn4 DN4_I VSS v=max(v(DN4_C,VSS), v(HOLD,VSS))
bdn3 DN3_I VSS v=max(v(DN3_C,VSS), v(HOLD,VSS))
bdn2 DN2_I VSS v=max(v(DN2_C,VSS), v(HOLD,VSS))
bdn1 DN1_I VSS v=max(v(DN1_C,VSS), v(HOLD,VSS))
bdn0 DN0_I VSS v=max(v(DN0_C,VSS), v(HOLD,VSS))
bvcm_pd VCM_PD_I VSS v=max(v(VCM_PD_C,VSS), v(HOLD,VSS))
* low in reset
btop_en_b TOP_EN_B_I VSS v=min(v(TOP_EN_B_C,VSS), {vdd}-v(HOLD,VSS))
bbp_en BP_EN_I VSS v=min(v(BP_EN_C,VSS), {vdd}-v(HOLD,VSS))
bcmp_clk CMP_CLK_I VSS v=min(v(CMP_CLK_C,VSS), {vdd}-v(HOLD,VSS))
bvcm_pd_b VCM_PD_B_I VSS v=min(v(VCM_PD_B_C,VSS), {vdd}-v(HOLD,VSS))
* Digital node names differ from the pins' beyond case, since SPICE ignores case.
abridge_dout [dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d]
+ [DOUT8_I DOUT7_I DOUT6_I DOUT5_I DOUT4_I DOUT3_I DOUT2_I DOUT1_I DOUT0_I VALID_I] to_pin

* Output cells
* One buf_2 on DVDD drives each result pin, so the pins take DVDD's level and
* a kit cell's drive rather than the bridge's.
xbuf_dout8 DOUT8 DOUT8_I DVDD VSS sg13g2_buf_2
xbuf_dout7 DOUT7 DOUT7_I DVDD VSS sg13g2_buf_2
xbuf_dout6 DOUT6 DOUT6_I DVDD VSS sg13g2_buf_2
xbuf_dout5 DOUT5 DOUT5_I DVDD VSS sg13g2_buf_2
xbuf_dout4 DOUT4 DOUT4_I DVDD VSS sg13g2_buf_2
xbuf_dout3 DOUT3 DOUT3_I DVDD VSS sg13g2_buf_2
xbuf_dout2 DOUT2 DOUT2_I DVDD VSS sg13g2_buf_2
xbuf_dout1 DOUT1 DOUT1_I DVDD VSS sg13g2_buf_2
xbuf_dout0 DOUT0 DOUT0_I DVDD VSS sg13g2_buf_2
xbuf_valid VALID VALID_I DVDD VSS sg13g2_buf_2

* Analog core
xcore VINP VINN VREF AVDD DVDD VSS
+ TOP_EN_I TOP_EN_B_I BP_EN_I BP_EN_B_I DRV_EN_I DRV_EN_B_I DP8_I DP7_I DP6_I DP5_I DP4_I DP3_I DP2_I DP1_I DP0_I DN8_I DN7_I DN6_I DN5_I DN4_I DN3_I DN2_I DN1_I DN0_I CMP_CLK_I VCM_PD_I VCM_PD_B_I
+ CMP sar_core

* Input pin loads of the controller
cw_clk CLK VSS 5f
cw_rst_n RST_N VSS 5f
cw_pd PD VSS 5f

.ends sar_adc

* Converter with its controller in co-simulation

* Controller
* The controller runs in Icarus through d_cosim, built from rtl/sar_ctrl.sv
* by the Makefile. Its outputs drive the interface cells inside sar_core and
* the output cells below.
.model sar_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

.include $ROOT/spice/sar_core.spice

.subckt sar_adc VINP VINN VREF AVDD DVDD VSS CLK RST_N PD
+ DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* Read the pins and the decision
abridge_in [CLK RST_N PD CMP] [clk_d rst_n_d pd_d cmp_d] to_logic

* Run the controller
actrl [clk_d rst_n_d pd_d cmp_d]
+ [top_en top_en_b bp_en bp_en_b drv_en drv_en_b dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_clk vcm_pd vcm_pd_b
+ dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d valid_d] sar_ctrl_cosim

* Drive the interface cells and the output cells
abridge_ctrl [top_en top_en_b bp_en bp_en_b drv_en drv_en_b dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp_clk vcm_pd vcm_pd_b]
+ [TOP_EN_I TOP_EN_B_I BP_EN_I BP_EN_B_I DRV_EN_I DRV_EN_B_I DP8_I DP7_I DP6_I DP5_I DP4_I DP3_I DP2_I DP1_I DP0_I DN8_I DN7_I DN6_I DN5_I DN4_I DN3_I DN2_I DN1_I DN0_I CMP_CLK_I VCM_PD_I VCM_PD_B_I] to_pin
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

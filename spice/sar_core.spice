* SAR core with interface cells

.subckt sar_core VINP VINN VREF AVDD DVDD VSS
+ TOP_EN_I TOP_EN_B_I BP_EN_I BP_EN_B_I DRV_EN_I DRV_EN_B_I
+ DP8_I DP7_I DP6_I DP5_I DP4_I DP3_I DP2_I DP1_I DP0_I
+ DN8_I DN7_I DN6_I DN5_I DN4_I DN3_I DN2_I DN1_I DN0_I
+ CMP_CLK_I VCM_PD_I VCM_PD_B_I CMP_O

* Interface cells from the controller
* One buf_2 drives each control net. BP_EN fans out to 42 transmission-gate fingers
* gates, about 0.2 pF with wiring, so its edge is the slowest at some 1 ns.
xbuf_top_en TOP_EN TOP_EN_I DVDD VSS sg13g2_buf_2
xbuf_top_en_b TOP_EN_B TOP_EN_B_I DVDD VSS sg13g2_buf_2
xbuf_bp_en BP_EN BP_EN_I DVDD VSS sg13g2_buf_2
xbuf_bp_en_b BP_EN_B BP_EN_B_I DVDD VSS sg13g2_buf_2
xbuf_drv_en DRV_EN DRV_EN_I DVDD VSS sg13g2_buf_2
xbuf_drv_en_b DRV_EN_B DRV_EN_B_I DVDD VSS sg13g2_buf_2
xbuf_dp8 DP8 DP8_I DVDD VSS sg13g2_buf_2
xbuf_dp7 DP7 DP7_I DVDD VSS sg13g2_buf_2
xbuf_dp6 DP6 DP6_I DVDD VSS sg13g2_buf_2
xbuf_dp5 DP5 DP5_I DVDD VSS sg13g2_buf_2
xbuf_dp4 DP4 DP4_I DVDD VSS sg13g2_buf_2
xbuf_dp3 DP3 DP3_I DVDD VSS sg13g2_buf_2
xbuf_dp2 DP2 DP2_I DVDD VSS sg13g2_buf_2
xbuf_dp1 DP1 DP1_I DVDD VSS sg13g2_buf_2
xbuf_dp0 DP0 DP0_I DVDD VSS sg13g2_buf_2
xbuf_dn8 DN8 DN8_I DVDD VSS sg13g2_buf_2
xbuf_dn7 DN7 DN7_I DVDD VSS sg13g2_buf_2
xbuf_dn6 DN6 DN6_I DVDD VSS sg13g2_buf_2
xbuf_dn5 DN5 DN5_I DVDD VSS sg13g2_buf_2
xbuf_dn4 DN4 DN4_I DVDD VSS sg13g2_buf_2
xbuf_dn3 DN3 DN3_I DVDD VSS sg13g2_buf_2
xbuf_dn2 DN2 DN2_I DVDD VSS sg13g2_buf_2
xbuf_dn1 DN1 DN1_I DVDD VSS sg13g2_buf_2
xbuf_dn0 DN0 DN0_I DVDD VSS sg13g2_buf_2
xbuf_cmp_clk CMP_CLK CMP_CLK_I DVDD VSS sg13g2_buf_2
xbuf_vcm_pd VCM_PD VCM_PD_I DVDD VSS sg13g2_buf_2
xbuf_vcm_pd_b VCM_PD_B VCM_PD_B_I DVDD VSS sg13g2_buf_2

* Decision to the controller
xbuf_cmp CMP_O CMP_Q DVDD VSS sg13g2_buf_1

* Vcm generator
xvcm VREF AVDD VSS VCM_PD VCM_PD_B VCM vcm_gen

* Top plates
xtopp TOPP VCM TOP_EN TOP_EN_B AVDD VSS top_switch
xtopn TOPN VCM TOP_EN TOP_EN_B AVDD VSS top_switch

* Comparator
* Its positive input is the n-side top plate, so a high decision means the
* input is above the trial level and the trial bit is kept.
xcmp TOPN TOPP CMP_CLK CMP_Q CMP_QB AVDD VSS comparator

* Capacitor arrays
xcdacp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD VSS cdac
xcdacn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND VSS cdac

* P-side sampling switches
* One finger serves at most 32 units, so every bit tracks with the same time constant.
* Bits 8, 7 and 6 take 8, 4 and 2 fingers in one device, which tracks as as many
* separate switches would and leaves the simulator fewer devices to solve.
xswp8 VINP BP8 BP_EN BP_EN_B AVDD VSS bp_switch n=8
xswp7 VINP BP7 BP_EN BP_EN_B AVDD VSS bp_switch n=4
xswp6 VINP BP6 BP_EN BP_EN_B AVDD VSS bp_switch n=2
xswp5 VINP BP5 BP_EN BP_EN_B AVDD VSS bp_switch
xswp4 VINP BP4 BP_EN BP_EN_B AVDD VSS bp_switch
xswp3 VINP BP3 BP_EN BP_EN_B AVDD VSS bp_switch
xswp2 VINP BP2 BP_EN BP_EN_B AVDD VSS bp_switch
xswp1 VINP BP1 BP_EN BP_EN_B AVDD VSS bp_switch
xswp0 VINP BP0 BP_EN BP_EN_B AVDD VSS bp_switch
xswpd VINP BPD BP_EN BP_EN_B AVDD VSS bp_switch

* P-side drivers
* One finger serves at most 32 units, as in the switches, so every plate is held
* at least as hard as bit 8's plates while the comparator's kick passes through the top plate.
xdrvp8 DP8 DRV_EN DRV_EN_B BP8 VREF VSS bp_driver n=8
xdrvp7 DP7 DRV_EN DRV_EN_B BP7 VREF VSS bp_driver n=4
xdrvp6 DP6 DRV_EN DRV_EN_B BP6 VREF VSS bp_driver n=2
xdrvp5 DP5 DRV_EN DRV_EN_B BP5 VREF VSS bp_driver
xdrvp4 DP4 DRV_EN DRV_EN_B BP4 VREF VSS bp_driver
xdrvp3 DP3 DRV_EN DRV_EN_B BP3 VREF VSS bp_driver
xdrvp2 DP2 DRV_EN DRV_EN_B BP2 VREF VSS bp_driver
xdrvp1 DP1 DRV_EN DRV_EN_B BP1 VREF VSS bp_driver
xdrvp0 DP0 DRV_EN DRV_EN_B BP0 VREF VSS bp_driver
* The dummy unit is sampled with the rest and then held at VSS.
xdrvpd AVDD DRV_EN DRV_EN_B BPD VREF VSS bp_driver

* N-side sampling switches
* One finger serves at most 32 units, so every bit tracks with the same time constant.
* Bits 8, 7 and 6 take 8, 4 and 2 fingers in one device, which tracks as as many
* separate switches would and leaves the simulator fewer devices to solve.
xswn8 VINN BN8 BP_EN BP_EN_B AVDD VSS bp_switch n=8
xswn7 VINN BN7 BP_EN BP_EN_B AVDD VSS bp_switch n=4
xswn6 VINN BN6 BP_EN BP_EN_B AVDD VSS bp_switch n=2
xswn5 VINN BN5 BP_EN BP_EN_B AVDD VSS bp_switch
xswn4 VINN BN4 BP_EN BP_EN_B AVDD VSS bp_switch
xswn3 VINN BN3 BP_EN BP_EN_B AVDD VSS bp_switch
xswn2 VINN BN2 BP_EN BP_EN_B AVDD VSS bp_switch
xswn1 VINN BN1 BP_EN BP_EN_B AVDD VSS bp_switch
xswn0 VINN BN0 BP_EN BP_EN_B AVDD VSS bp_switch
xswnd VINN BND BP_EN BP_EN_B AVDD VSS bp_switch

* N-side drivers
* One finger serves at most 32 units, as in the switches, so every plate is held
* at least as hard as bit 8's plates while the comparator's kick passes through the top plate.
xdrvn8 DN8 DRV_EN DRV_EN_B BN8 VREF VSS bp_driver n=8
xdrvn7 DN7 DRV_EN DRV_EN_B BN7 VREF VSS bp_driver n=4
xdrvn6 DN6 DRV_EN DRV_EN_B BN6 VREF VSS bp_driver n=2
xdrvn5 DN5 DRV_EN DRV_EN_B BN5 VREF VSS bp_driver
xdrvn4 DN4 DRV_EN DRV_EN_B BN4 VREF VSS bp_driver
xdrvn3 DN3 DRV_EN DRV_EN_B BN3 VREF VSS bp_driver
xdrvn2 DN2 DRV_EN DRV_EN_B BN2 VREF VSS bp_driver
xdrvn1 DN1 DRV_EN DRV_EN_B BN1 VREF VSS bp_driver
xdrvn0 DN0 DRV_EN DRV_EN_B BN0 VREF VSS bp_driver
* The dummy unit is sampled with the rest and then held at VSS.
xdrvnd AVDD DRV_EN DRV_EN_B BND VREF VSS bp_driver

* Decoupling
* Each supply arrives through 10 ohm and 1 nH, and 10 pF here damps that
* ring (Q about 1) and holds VREF within 0.1 LSB of a bit-8 step's charge.
xdec_vref0 VREF VSS cap_cmim w=40u l=40u
xdec_vref1 VREF VSS cap_cmim w=40u l=40u
xdec_vref2 VREF VSS cap_cmim w=40u l=40u
xdec_vref3 VREF VSS cap_cmim w=40u l=40u
xdec_avdd0 AVDD VSS cap_cmim w=40u l=40u
xdec_avdd1 AVDD VSS cap_cmim w=40u l=40u
xdec_avdd2 AVDD VSS cap_cmim w=40u l=40u
xdec_avdd3 AVDD VSS cap_cmim w=40u l=40u
xdec_dvdd0 DVDD VSS cap_cmim w=40u l=40u
xdec_dvdd1 DVDD VSS cap_cmim w=40u l=40u
xdec_dvdd2 DVDD VSS cap_cmim w=40u l=40u
xdec_dvdd3 DVDD VSS cap_cmim w=40u l=40u

* Estimated wire loads
* The arrays' extracted netlists hold their own top plates and the bottom-plate
* lines inside them. What is left is the route from each array to the comparator
* and top switch, and from each array's lower edge to its switches and drivers.
cw_topp TOPP VSS 10f
cw_topn TOPN VSS 10f
cw_vcm VCM VSS 30f
cw_bp8 BP8 VSS 5f
cw_bp7 BP7 VSS 5f
cw_bp6 BP6 VSS 5f
cw_bp5 BP5 VSS 5f
cw_bp4 BP4 VSS 5f
cw_bp3 BP3 VSS 5f
cw_bp2 BP2 VSS 5f
cw_bp1 BP1 VSS 5f
cw_bp0 BP0 VSS 5f
cw_bpd BPD VSS 5f
cw_bn8 BN8 VSS 5f
cw_bn7 BN7 VSS 5f
cw_bn6 BN6 VSS 5f
cw_bn5 BN5 VSS 5f
cw_bn4 BN4 VSS 5f
cw_bn3 BN3 VSS 5f
cw_bn2 BN2 VSS 5f
cw_bn1 BN1 VSS 5f
cw_bn0 BN0 VSS 5f
cw_bnd BND VSS 5f
cw_vinp VINP VSS 20f
cw_vinn VINN VSS 20f
* Control nets across the array
cw_top_en TOP_EN VSS 20f
cw_top_en_b TOP_EN_B VSS 20f
cw_cmp_clk CMP_CLK VSS 20f
cw_vcm_pd VCM_PD VSS 20f
cw_vcm_pd_b VCM_PD_B VSS 20f
cw_drv_en DRV_EN VSS 20f
cw_drv_en_b DRV_EN_B VSS 20f
cw_bp_en BP_EN VSS 60f
cw_bp_en_b BP_EN_B VSS 60f
cw_dp8 DP8 VSS 10f
cw_dp7 DP7 VSS 10f
cw_dp6 DP6 VSS 10f
cw_dp5 DP5 VSS 10f
cw_dp4 DP4 VSS 10f
cw_dp3 DP3 VSS 10f
cw_dp2 DP2 VSS 10f
cw_dp1 DP1 VSS 10f
cw_dp0 DP0 VSS 10f
cw_dn8 DN8 VSS 10f
cw_dn7 DN7 VSS 10f
cw_dn6 DN6 VSS 10f
cw_dn5 DN5 VSS 10f
cw_dn4 DN4 VSS 10f
cw_dn3 DN3 VSS 10f
cw_dn2 DN2 VSS 10f
cw_dn1 DN1 VSS 10f
cw_dn0 DN0 VSS 10f

.ends sar_core

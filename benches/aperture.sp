Tracking delay from the input pins to the sampled charge

.include $ROOT/spice/sar_core.spice
.include $ROOT/benches/include/supplies.spice

* Timing
* Seven frames of five cycles: the switches close at the frame's start, the
* top switches open three cycles later (the sampling instant), the bottom
* switches half a cycle after that and the drivers take the plates half a
* cycle later still. Tracking lasts a cycle longer than in a conversion, so
* that each ramp starts on settled plates.
.param period=833.333n
.param frame={5*period}
.param instant={3*period}

* Inputs
* After a first frame at 0.9 V, which is not judged, frames alternate a DC
* input and a ramp that crosses the same level at the sampling instant, at
* 0.1, 0.5 and 0.9 V on VINP (VINN mirrors it about 0.5 V). Each ramp starts
* 1 us before the instant, nine time constants of the slowest sampling path,
* and runs until the bottom switches open. The slope of 0.1 V/us turns 1 ns
* of delay into 0.1 mV and keeps the top plates within about 10 mV of Vcm
* at slow.
.param slope=0.1meg lead=1u run={lead+period/2}
.param level1=0.1 level2=0.5 level3=0.9
.param start1={2*frame+instant-lead} start2={4*frame+instant-lead} start3={6*frame+instant-lead}
vinp_s vinp_s 0 pwl(0 {level3}
+ {frame} {level3} {frame+1n} {level1}
+ {2*frame} {level1} {2*frame+1n} {level1-slope*lead}
+ {start1} {level1-slope*lead} {start1+run} {level1+slope*(run-lead)}
+ {3*frame} {level1+slope*(run-lead)} {3*frame+1n} {level2}
+ {4*frame} {level2} {4*frame+1n} {level2-slope*lead}
+ {start2} {level2-slope*lead} {start2+run} {level2+slope*(run-lead)}
+ {5*frame} {level2+slope*(run-lead)} {5*frame+1n} {level3}
+ {6*frame} {level3} {6*frame+1n} {level3-slope*lead}
+ {start3} {level3-slope*lead} {start3+run} {level3+slope*(run-lead)})
bvinn_s vinn_s 0 v=1.0-v(vinp_s)
rvinp vinp_s vinp 1k
rvinn vinn_s vinn 1k

* Switch controls
vtop top_s 0 pulse({vdd} 0 {instant} 1n 1n {frame-instant-2n} {frame})
vtopb top_b_s 0 pulse(0 {vdd} {instant} 1n 1n {frame-instant-2n} {frame})
vbp bp_s 0 pulse({vdd} 0 {instant+period/2} 1n 1n {frame-instant-period/2-2n} {frame})
vbpb bp_b_s 0 pulse(0 {vdd} {instant+period/2} 1n 1n {frame-instant-period/2-2n} {frame})
vdrv drv_s 0 pulse(0 {vdd} {instant+period} 1n 1n {frame-instant-period-2n} {frame})
vdrvb drv_b_s 0 pulse({vdd} 0 {instant+period} 1n 1n {frame-instant-period-2n} {frame})
rtop top_s top_i 50
rtopb top_b_s top_b_i 50
rbp bp_s bp_i 50
rbpb bp_b_s bp_b_i 50
rdrv drv_s drv_i 50
rdrvb drv_b_s drv_b_i 50

* Driven codes
* The drivers take the plates with each level's own code (50, 255 and 460),
* so the top plates are read within a few mV of Vcm. With the first trial
* code they would sit 0.37 V from Vcm at 0.1 and 0.9 V, where their leakage
* at fast and 70 C depends on the frames before and moves them by up to
* 0.4 mV while they are read.
.param code1=50 code2=255 code3=460
.func bit_of(code, bit) {floor(code/pow(2, bit)) - 2*floor(code/pow(2, bit+1))}
.subckt code_bit out bit=0 inverted=0
vcode code 0 pwl(0 {vdd*abs(inverted-bit_of(code3, bit))}
+ {frame} {vdd*abs(inverted-bit_of(code3, bit))} {frame+1n} {vdd*abs(inverted-bit_of(code1, bit))}
+ {3*frame} {vdd*abs(inverted-bit_of(code1, bit))} {3*frame+1n} {vdd*abs(inverted-bit_of(code2, bit))}
+ {5*frame} {vdd*abs(inverted-bit_of(code2, bit))} {5*frame+1n} {vdd*abs(inverted-bit_of(code3, bit))})
rcode code out 50
.ends code_bit
* A low input drives a p-side plate to VREF.
xdp8 dp8_i code_bit bit=8 inverted=1
xdp7 dp7_i code_bit bit=7 inverted=1
xdp6 dp6_i code_bit bit=6 inverted=1
xdp5 dp5_i code_bit bit=5 inverted=1
xdp4 dp4_i code_bit bit=4 inverted=1
xdp3 dp3_i code_bit bit=3 inverted=1
xdp2 dp2_i code_bit bit=2 inverted=1
xdp1 dp1_i code_bit bit=1 inverted=1
xdp0 dp0_i code_bit bit=0 inverted=1
xdn8 dn8_i code_bit bit=8 inverted=0
xdn7 dn7_i code_bit bit=7 inverted=0
xdn6 dn6_i code_bit bit=6 inverted=0
xdn5 dn5_i code_bit bit=5 inverted=0
xdn4 dn4_i code_bit bit=4 inverted=0
xdn3 dn3_i code_bit bit=3 inverted=0
xdn2 dn2_i code_bit bit=2 inverted=0
xdn1 dn1_i code_bit bit=1 inverted=0
xdn0 dn0_i code_bit bit=0 inverted=0

* Static controls
* The comparator stays in reset and the Vcm generator runs.
vhigh high_s 0 {vdd}
vlow low_s 0 0
rhigh high_s high 50
rlow low_s low 50

* Analog core
xcore vinp vinn vref avdd dvdd 0
+ top_i top_b_i bp_i bp_b_i drv_i drv_b_i
+ dp8_i dp7_i dp6_i dp5_i dp4_i dp3_i dp2_i dp1_i dp0_i
+ dn8_i dn7_i dn6_i dn5_i dn4_i dn3_i dn2_i dn1_i dn0_i
+ low low high cmp sar_core

* Load the decision with the controller's input pin
ccmp cmp 0 5f

.control
save v(vinp) v(vinn) v(xcore.top_en) v(xcore.topp) v(xcore.topn) v(xcore.vcm)
tran 2n 29.2u
set wr_singlescale
set wr_vecnames
wrdata aperture.txt v(vinp) v(vinn) v(xcore.top_en) v(xcore.topp) v(xcore.topn) v(xcore.vcm)
.endc

.end

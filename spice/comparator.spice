StrongARM comparator with SR latch

.subckt comparator INP INN CLK Q QB AVDD VSS

* clocked tail
* Keep the tail weak. The pair then stays in weak inversion, so its gain before the
* latch fires divides the latch offset by about ten.
XTAIL TAIL CLKI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak tail, 3.2 ns decision at slow

* input pair
XINP FP INP TAIL VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 16 um2 for 1.4 mV pair sigma
XINN FN INN TAIL VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u $ 16 um2 for 1.4 mV pair sigma

* cross-coupled latch
XLNP XP XN FP VSS sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.6 um2, 0.4 mV at the input
XLNN XN XP FN VSS sg13_lv_nmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.6 um2, 0.4 mV at the input
XLPP XP XN AVDD AVDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fires late, 0.1 mV at the input
XLPN XN XP AVDD AVDD sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ fires late, 0.1 mV at the input

* precharge switches
XRXP XP CLKI AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, resets in a few ns
XRXN XN CLKI AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, resets in a few ns
XRFP FP CLKI AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, resets in a few ns
XRFN FN CLKI AVDD AVDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, resets in a few ns

* output inverters
* The SR latch loads XP and XN differently in its two states. Driven directly it gave a
* hysteresis larger than 2 mV, so it is isolated by these inverters.
XSPP SP XP AVDD AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off in reset, long for low leakage
XSPN SP XP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch node
XSNP SN XN AVDD AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ off in reset, long for low leakage
XSNN SN XN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small load on the latch node

* NOR SR latch
* In this kit a minimum-length nmos leaks least and a pmos leaks less as it gets
* longer, so the off devices in power-down are sized that way.
XQN1 Q SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XQN2 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XQP1 QS SN AVDD AVDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long stacked pair, low leakage
XQP2 Q QB QS AVDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long stacked pair, low leakage
XBN1 QB SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XBN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XBP1 QBS SP AVDD AVDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long stacked pair, low leakage
XBP2 QB Q QBS AVDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long stacked pair, low leakage

* self-timed reset
* The pair sits in strong inversion once the latch has decided, with one gate on a
* top plate far from Vcm, and its gate current then drains that plate for the rest
* of the clock's high half (0.7 LSB at fast, 70 C). DONE_B falls once either output
* inverter has fired, STOP latches it until CLK falls, and CLKI resets the latch
* a few gate delays after the decision. The SR latch keeps the decision meanwhile.
XDNP1 DNS SP AVDD AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked and long for low leakage
XDNP2 DONE_B SN DNS AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked and long for low leakage
XDNN1 DONE_B SP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XDNN2 DONE_B SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least

* hold the reset until CLK falls
* NAND SR latch: CLK low sets RUN, DONE_B low clears it.
XRNP1 RUN CLK AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
XRNP2 RUN STOP AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
XRNN1 RUN CLK RNS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XRNN2 RNS STOP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XHNP1 STOP DONE_B AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
XHNP2 STOP RUN AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
XHNN1 STOP DONE_B HNS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XHNN2 HNS RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least

* gate the clock
XCNP1 CLKI_B CLK AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
XCNP2 CLKI_B RUN AVDD AVDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for low leakage
XCNN1 CLKI_B CLK CNS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XCNN2 CNS RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow, minimum length leaks least
XCIP CLKI CLKI_B AVDD AVDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long, it leaks most of the block in power-down at minimum length
XCIN CLKI CLKI_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the tail and four precharge gates

.ends

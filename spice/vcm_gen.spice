* Vcm generator

* Follower core
* The inverting input has its own port so that the loop can be broken in the
* stability testbench. vcm_gen below ties it to VCM.
.subckt vcm_core VREF AVDD VSS PD PD_B FEEDBACK VCM

* Divide VREF by two
* 2 x 1 Mohm of rhigh (10 runs of 34 um) draws 0.5 uA and keeps MID 0.5 V.
* The switch is a pmos because PD sits above VREF in power-down, so it is
* off with a positive gate drive. Any nmos switch here leaks nanoamps at ff, 70 C.
* Its 1u/0.13u on-resistance of a few kohm moves MID by about 1 mV.
XMDIV DIVHIGH PD VREF VREF sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XRTOP DIVHIGH MID VSS rhigh w=0.5u l=34u b=9
XRBOTTOM MID VSS VSS rhigh w=0.5u l=34u b=9

* Bias diode fed from rhigh
* Resistor-fed, so it needs no start-up circuit.
* Two 2u/2u units at about 0.8 uA (typical) through 1.0 Mohm of rhigh (9 runs of 34 um).
* The diode is a pmos so that it mirrors straight into the pmos tail.
XMBIAS1 BIAS BIAS AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMBIAS2 BIAS BIAS AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XRBIAS BIAS BIASLOW VSS rhigh w=0.5u l=34u b=8
* Minimum length, because long lv nmos devices leak more when off.
XMBIASOFF BIASLOW PD_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Pull the bias gate to AVDD in power-down to turn the tail fully off.
XMBIASUP BIAS PD_B AVDD AVDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Tail
* Three units against the diode's two, about 1.2 uA at typical and 0.68 uA at
* slow and 0 C, where rhigh is 30 % higher and the diode needs more voltage.
XMTAIL1 TAIL BIAS AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMTAIL2 TAIL BIAS AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMTAIL3 TAIL BIAS AVDD AVDD sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* Input pair
* At the 0.5 V input an nmos pair would also leave its tail 0.23 V at slow,
* 0 C, 1.08 V. The pmos pair leaves 0.14 V and is kept for its better matching,
* its own well on its source and a pmos tail that leaks little in power-down.
* 4u/2u in weak inversion gives 0.8 mV of offset sigma per device.
XMPLUS MIRROR MID TAIL TAIL sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMMINUS VCM FEEDBACK TAIL TAIL sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* Mirror load
* A narrow long device whose gate sits near 0.45 V, close to the 0.5 V output.
* Both halves then see nearly the same drain voltages, which cuts the systematic
* offset from 6 mV to under 2 mV. Short enough to keep its pole above 20 MHz.
XMLOADD MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMLOAD VCM MIRROR VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Clamp VCM in power-down
XMCLAMP VCM PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Decoupling
* 0.49 pF keeps the top switches' charge at the sampling instant under 1 mV on
* VCM and the phase margin above 70 degrees with no array attached. With the
* 2.4 pF of the arrays it still charges from a 0.6 uA tail within 3 us.
XCDEC VCM VSS cap_cmim w=18u l=18u
.ends vcm_core

.subckt vcm_gen VREF AVDD VSS PD PD_B VCM
XCORE VREF AVDD VSS PD PD_B VCM VCM vcm_core
.ends vcm_gen

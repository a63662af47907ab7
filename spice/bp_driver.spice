* Bottom-plate driver

.subckt bp_driver A EN EN_B Y VREF VSS

* Pull up to VREF
* The nwell sits on VREF, the only supply of the cell. A and EN_B swing to vdd, above VREF,
* which only turns these devices off harder. The pmos sees only VREF of gate drive, so it is
* six times the nmos width to give about the same on-resistance. Matched strength matters when the
* comparator fires: its common-mode kick reaches the bottom plates through the floating top
* plates, and a weaker pull-up let plates at VREF move 40 % more than plates at VSS, which
* turned the kick into a differential error of about 3 mV.
XMP1 P A VREF VREF sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP2 Y EN_B P VREF sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* Pull down to VSS
XMN2 Y EN N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bp_driver

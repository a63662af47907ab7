* Bottom-plate driver

.subckt bp_driver A EN EN_B Y VREF VSS

* Pull up to VREF
* The nwell sits on VREF, the only supply of the cell. A and EN_B swing to vdd, above VREF,
* which only turns these devices off harder. With 2u each the bit-8 plate settles to 0.1 LSB
* in about 12 ns at ss and 0 C against the 100 ns allowed. The margin covers wiring, VREF's
* source impedance and the kickback of the other plates through the floating top plate.
XMP1 P A VREF VREF sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 Y EN_B P VREF sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Pull down to VSS
* Half the pmos width matches the pull-up's strength, since the nmos sees the full vdd.
XMN2 Y EN N VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 N A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bp_driver

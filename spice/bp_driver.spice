* Bottom-plate driver

.subckt bp_driver A EN EN_B Y VREF VSS n=1

* Fingers
* n fingers of the devices below, each finger one driver for up to 32 units.
* One device of n fingers draws one mismatch, which a driver does not need.

* Pull up to VREF
* The nwell sits on VREF, the only supply of the cell. A and EN_B swing to vdd, above VREF,
* which only turns these devices off harder. The pmos sees only VREF of gate drive, so it is
* six times the nmos width to give about the same on-resistance. Matched strength matters when the
* comparator fires: its common-mode kick reaches the bottom plates through the floating top
* plates, and a weaker pull-up let plates at VREF move 40 % more than plates at VSS, which
* turned the kick into a differential error of about 3 mV.
XMP1 P A VREF VREF sg13_lv_pmos w={n*6u} l=0.13u ng={n} as={n*2.04p} ad={n*2.04p} ps={n*12.68u} pd={n*12.68u}
XMP2 Y EN_B P VREF sg13_lv_pmos w={n*6u} l=0.13u ng={n} as={n*2.04p} ad={n*2.04p} ps={n*12.68u} pd={n*12.68u}

* Pull down to VSS
XMN2 Y EN N VSS sg13_lv_nmos w={n*1u} l=0.13u ng={n} as={n*0.34p} ad={n*0.34p} ps={n*2.68u} pd={n*2.68u}
XMN1 N A VSS VSS sg13_lv_nmos w={n*1u} l=0.13u ng={n} as={n*0.34p} ad={n*0.34p} ps={n*2.68u} pd={n*2.68u}

.ends bp_driver

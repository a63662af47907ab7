* Bottom-plate sampling switch

.subckt bp_switch IN OUT EN EN_B AVDD VSS n=1

* Fingers
* n fingers of the devices below, each finger one switch for up to 32 units.
* One device of n fingers draws one mismatch, which a switch does not need.

* Pass the lower input range
* Two nmos are stacked because one lv nmos of this strength leaks about 0.3 nA from the
* input pin at ff and 70 C. The stack cuts that to 0.12 nA and still carries 0 to 0.4 V.
XMN1 IN EN MID VSS sg13_lv_nmos w={n*0.6u} l=0.13u ng={n} as={n*0.204p} ad={n*0.204p} ps={n*1.88u} pd={n*1.88u}
XMN2 MID EN OUT VSS sg13_lv_nmos w={n*0.6u} l=0.13u ng={n} as={n*0.204p} ad={n*0.204p} ps={n*1.88u} pd={n*1.88u}

* Pass the upper range and the dead zone
* Near 0.45 V at ss, 0 C and 1.08 V both devices are close to threshold. The pmos width sets
* the worst Ron there to about 55 kohm, so 32 units (75 fF at wcs) stay under 5 ns.
* L = 0.25u has a lower threshold than minimum length (reverse short-channel effect)
* and gives more current for the same width and junction leakage.
XMP1 IN EN_B OUT AVDD sg13_lv_pmos w={n*6u} l=0.25u ng={n} as={n*2.04p} ad={n*2.04p} ps={n*12.68u} pd={n*12.68u}

.ends bp_switch

* Top-plate switch to Vcm

.subckt top_switch TOP VCM EN EN_B AVDD VSS

* Pass from below Vcm
* Two nmos are stacked to halve the leakage of the open switch at ff and 70 C. A top plate
* held 0.5 V below Vcm during a conversion otherwise gains about 0.15 mV a cycle.
XMN1 VCM EN MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 MID EN TOP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Pass from above Vcm
* Sized for Ron below 90 kohm at 0.5 V, ss, 0 C and 1.08 V, so 1.2 pF settles to 0.39 mV
* well within 1.25 us. It is kept no larger because its channel charge lands on the top plate.
XMP1 VCM EN_B TOP AVDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends top_switch

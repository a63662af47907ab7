* Comparator netlist for the model's pair parser
.subckt comparator INP INN CLK Q QB AVDD VSS
X1 fp INP tail VSS sg13_lv_nmos w=4u l=0.5u
X3 tail INN fn VSS sg13_lv_nmos w=4u l=0.5u
X4 tail INP fp VSS sg13_lv_nmos w=4u l=0.5u
X6 fn INN tail VSS sg13_lv_nmos w=4u l=0.5u
X7 xp xn fp VSS sg13_lv_nmos w=4u l=0.4u
X8 dummy VSS tail VSS sg13_lv_nmos w=4u l=0.5u
.ends
.subckt other INP INN
X9 a INP b VSS sg13_lv_nmos w=1u l=1u
.ends

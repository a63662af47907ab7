* Rate pins at 0: a conversion every frame

vrate2 rate2_s 0 0
vrate1 rate1_s 0 0
vrate0 rate0_s 0 0

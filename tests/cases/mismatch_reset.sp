Mismatch draw across reset

* Run by hand with the kit's .spiceinit beside it, once as it is and once
* with the .option line removed. Each print is the drain current of one
* mismatch sample, printed again after a reset and after alterparam.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=2
.temp 27
.param vg=0.5
vd d 0 0.6
vg g 0 {vg}
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u

.control
op
print -i(vd)
reset
op
print -i(vd)
alterparam vg=0.5
reset
op
print -i(vd)
.endc

.end

* Bench inputs

* Split the differential input about 0.5 V and feed it through 1 kohm
bvinp vinp_s 0 v={0.5}+v(vdiff_s)/2
bvinn vinn_s 0 v={0.5}-v(vdiff_s)/2
rvinp vinp_s vinp 1k
rvinn vinn_s vinn 1k

* Core with two wire loads on one top plate
.subckt sar_core TOPP TOPN VSS
cw_topp TOPP VSS 40f
cw_topn TOPN VSS 40f
cw_topp_extra TOPP VSS 10f
.ends

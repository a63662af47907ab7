* Core with top-plate wire loads for the model's parser
.subckt sar_core TOPP TOPN VSS
cw_topp TOPP VSS 40f
cw_topn TOPN VSS 0.05p
cw_vcm VCM VSS 30f
.ends

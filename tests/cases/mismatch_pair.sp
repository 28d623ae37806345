mismatch pair: two equal nfets whose difference is only their mismatch draw
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_COMBINED/continuous/parameters_fet_tt.spice
.include PDK_COMBINED/continuous/parameters_res_nom.spice
.include PDK_COMBINED/continuous/parameters_cap_nom.spice
.include PDK_COMBINED/continuous/models_global.spice
.include PDK_COMBINED/continuous/models_fet.spice
.include PDK_COMBINED/corners/tt.spice
.option seed=SEED
.param gate=0.7
vgate g 0 {gate}
vdrain d 0 0.9
vone d one 0
vtwo d two 0
xone one g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtwo two g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end

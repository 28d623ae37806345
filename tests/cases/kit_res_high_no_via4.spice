.param sw_sky130_fd_pr__res_generic_m1_rs = {0.124+corner_factor*0.01899999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m2_rs = {0.124+corner_factor*0.01899999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m3_rs = {0.046+corner_factor*0.006999999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.006999999999999999} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)
.param sw_sky130_fd_pr__res_generic_m5_rs = {0.0275+corner_factor*0.0045000000000000005}
.param sw_m3_dw = {0.0+corner_factor*-6.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.6e-08,1)
.param sw_rcvia = {4.5+corner_factor*7.35} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.26,1))
.param sw_rcvia2 = {3.41+corner_factor*3.213} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcvia3 = {3.41+corner_factor*3.213} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.21,1))
.param sw_rcl1 = {9.3+corner_factor*9.309999999999999} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.39,1))

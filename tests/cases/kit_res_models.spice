.param   tc1sky130_fd_pr__res_generic_m1=   3.179e-3
.param   tc2sky130_fd_pr__res_generic_m1=   3.094e-7
.param   tc1sky130_fd_pr__res_generic_m2=   3.161e-3
.param   tc2sky130_fd_pr__res_generic_m2=  -7.272e-7
.param   tc1sky130_fd_pr__res_generic_m3=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m3=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m4=   3.424e-3
.param   tc2sky130_fd_pr__res_generic_m4=  -7.739e-7
.param   tc1sky130_fd_pr__res_generic_m5=   3.500e-3
.param   tc2sky130_fd_pr__res_generic_m5=  -7.500e-7
.param   tc1rcl1=  1.067e-3
.param   tc2rcl1= -5.324e-6
.param   tc1rvia=  1.081e-3
.param   tc2rvia= -1.903e-7
.param   tc1rvia2= 2.366e-3
.param   tc2rvia2=-1.025e-5
.param   tc1rvia3= 2.366e-3
.param   tc2rvia3=-1.025e-5
.param   tc1rvia4= 1.77e-03
.param   tc2rvia4= -1.60e-07

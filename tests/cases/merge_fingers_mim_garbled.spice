* a MIM unit without its length
.subckt cap top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 w=14.04
.ends cap

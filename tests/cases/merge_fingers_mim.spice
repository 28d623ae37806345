* small extracted netlist with MIM units
.subckt cap top bot g
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=11.8 w=14.04
X1 bot top sky130_fd_pr__cap_mim_m3_2 l=11.8 w=14.04
X2 top bot sky130_fd_pr__cap_mim_m3_1 l=11.8 w=14.04
X3 top bot sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X4 bot g bot bot sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X5 bot top sky130_fd_pr__cap_mim_m3_2 l=11.8 w=14.04
X6 bot g bot bot sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
C0 top bot 1p
.ends cap

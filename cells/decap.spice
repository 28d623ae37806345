* decoupling of the regulated rail and the pre-drivers' rail
.subckt decap vss vreg vpd

* decap on vreg, 292 pF mim stacked over 750 pF mos
xdecap_m1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=270 l=270
xdecap_m2 vreg vss sky130_fd_pr__cap_mim_m3_2 w=270 l=270
xdecap_mos vss vreg vss vss sky130_fd_pr__nfet_01v8 w=22000 l=4 nf=4400 ad=3190 as=3190.73 pd=23276 ps=23281.16

* pre-driver rail
* 4.8 ohm and 210 pF, about 1 ns
xvpd_r vreg vpd sky130_fd_pr__res_generic_po w=20 l=2
xvpd_mos vss vpd vss vss sky130_fd_pr__nfet_01v8 w=5000 l=5 nf=1000 ad=725 as=726.45 pd=5290 ps=5300.58
.ends decap

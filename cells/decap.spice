* decoupling of the regulated rail and the pre-drivers' rail
.subckt decap vss vreg vpd

* decap on vreg, 292 pF mim stacked over 750 pF mos
* The drawn cell holds one unit of each MIM, 440 cells in all. The second MIM sits on the
* first one's top contact, so the first has its top plate on vss and the second on vreg.
* The MOS is drawn as 10 um fingers, five to a cell.
xdecap_m1 vss vreg sky130_fd_pr__cap_mim_m3_1 w=14.04 l=11.8 m=440
xdecap_m2 vreg vss sky130_fd_pr__cap_mim_m3_2 w=14.04 l=11.8 m=440
xdecap_mos vss vreg vss vss sky130_fd_pr__nfet_01v8 w=22000 l=4 nf=2200 ad=3190 as=3190.73 pd=22638 ps=22648.58

* pre-driver rail
* 4.8 ohm and 210 pF, about 1 ns
* The MOS is drawn as 12.5 um fingers, four to a cell, 100 cells.
xvpd_r vreg vpd sky130_fd_pr__res_generic_po w=20 l=2
xvpd_mos vss vpd vss vss sky130_fd_pr__nfet_01v8 w=5000 l=5 nf=400 ad=725 as=726.45 pd=5116 ps=5126.58
.ends decap

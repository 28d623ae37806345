* pass device of the rail regulator, its mirror diode, power-down and rail discharge
.subckt ldo_pass vdd vss en gate_drv gate vreg

* enable buffers
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_buf_n en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_buf_p en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode of the pass mirror, 1:10
* At 1:20 the pole of the pass gate sat near the inner loop's crossover at every load.
* 1:10 doubles it, for 0.6 mA more at 12 mA.
xgate_d gate_drv gate_drv vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=200 ad=232 as=234.32 pd=1658 ps=1674.58

* pass device
* 16 mm at L 0.5 keeps vdsat near 0.13 V at 14 mA, ss, 125 C
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=16000 l=0.5 nf=2000 ad=2320 as=2322.32 pd=16580 ps=16596.58

* power-down
xoff_gd gate_drv en_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_g gate en_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail discharge, about 1 mA from 1.2 V
* The resistor is the kit's fixed-width 5.73 um model, the name that Magic extracts.
xdis_n dis en_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdis_r vreg dis vss sky130_fd_pr__res_high_po_5p73 l=17.4
.ends ldo_pass

* constant-gm current reference, two 10 uA sinks
.subckt bias vdd vss en ibias1 ibias2

* enable inverter
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror, W/L 40 for vsg near 1.1 V at 10 uA
xmp_d pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp_o ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* nmos core, 1:4 with the source resistor on the wide side
xmn_d ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_k1 pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_k2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_k3 pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_k4 pg ng ns vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets 10.2 uA at tt, with the extracted seeds of ss_cold and ff_hot centred in 5.4 to 19.9 uA
xrs ns vss vss sky130_fd_pr__res_high_po_0p69 l=17.0

* output sinks, copies of the diode
xout1 ibias1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout2 ibias2 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ng decap, 1.3 pF at tt: the drawn mirror couples about 14 fF of vdd and pg into ng, which
* without it cost the regulator up to 2 dB of rejection at 10 MHz
xdec_ng vss ng vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

* start-up
* su compares currents about 20 times apart, so it does not follow the supply: xsu_p sources at most
* 2.4 uA (fast pmos, -40 C, 1.98 V), and xsu_n can sink 1.6 times the reference in each finger, 20 uA
* or more at the least reference. Once the reference runs, su stays within 10 mV of vss, half a volt
* under xsu_kick's threshold, ripple included. With no current ng is low and xsu_p lifts su to vdd.
xsu_p su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_n su ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsu_kick pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xoff_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ng ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_su su en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies at the ends of the matched rows and beside the resistor
xdum_n1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum_n2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdum_p1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdum_p2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdum_r1 vss vss vss sky130_fd_pr__res_high_po_0p69 l=17.0
xdum_r2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=17.0
.ends bias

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
* sets 10 uA at tt
xrs ns vss vss sky130_fd_pr__res_high_po_0p69 l=17.5

* output sinks, copies of the diode
xout1 ibias1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout2 ibias2 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ng decap, 1.3 pF at tt: the drawn mirror couples about 14 fF of vdd and pg into ng, which
* without it cost the regulator up to 2 dB of rejection at 10 MHz
xdec_ng vss ng vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

* start-up
* the long pmos keeps the sense node high until ng rises, then draws under 1 uA
xsu_p su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_n su ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
xdum_r1 vss vss vss sky130_fd_pr__res_high_po_0p69 l=17.5
xdum_r2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=17.5
.ends bias

* constant-gm current reference, two 10 uA sinks
.subckt bias vdd vss en ibias1 ibias2

* enable inverter
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos mirror
* xmp_o's drain follows vdd and xmp_d's does not, and the loop triples any mirror error, so L is
* 4 um (at 1 um the current rose 10% from 1.62 to 1.98 V). The models give the pfet its best output
* resistance at L 4 um and a worse one again at 5 to 8 um. W/L 20 keeps pg at 0.39 V or more at ss,
* -40 C, 1.62 V, and the eightfold area cuts the mirror's share of mismatch.
xmp_d pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
xmp_o ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32

* nmos core, 1:4 with the source resistor on the wide side
* L 4 um against the k devices' drains following vdd (on pg), W/L 2 as before
xmn_d ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_k1 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_k2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_k3 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_k4 pg ng ns vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 10.0 uA at tt; centres the extracted seeds of the current's two ends over the ranges in 5.4 to 19.9 uA
xrs ns vss vss sky130_fd_pr__res_high_po_0p69 l=17.1

* output sinks, copies of the diode
* Their drains follow vdd through the regulator's diodes; at L 4 um that adds 2% to the current
* from 1.62 to 1.98 V, and at ss, -40 C, 1.62 V ibias2 still sits 0.35 V up with 0.12 V of vdsat.
xout1 ibias1 ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout2 ibias2 ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ng decap, 1.3 pF at tt: the drawn mirror couples vdd and pg into ng (14 fF at L 1 um, 26 fF at
* L 4 um), which without it cost the regulator up to 2 dB of rejection at 10 MHz
xdec_ng vss ng vss vss sky130_fd_pr__nfet_01v8 w=30 l=5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48

* start-up
* su compares currents 5 times or more apart, so it does not follow the supply: xsu_p sources at most
* 2.4 uA (fast pmos, -40 C, 1.98 V), and each finger of xsu_n can sink about the reference when cold
* (1.0 to 1.15 times, 1.4 at tt), 11 uA or more for both at the least reference. Once the reference
* runs, su stays within 10 mV of vss, half a volt under xsu_kick's threshold, ripple included. With
* no current ng is low and xsu_p lifts su to vdd.
xsu_p su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_n su ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsu_kick pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xoff_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ng ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_su su en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummies at the ends of the matched rows and beside the resistor
xdum_n1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum_n2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdum_p1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdum_p2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdum_r1 vss vss vss sky130_fd_pr__res_high_po_0p69 l=17.1
xdum_r2 vss vss vss sky130_fd_pr__res_high_po_0p69 l=17.1
.ends bias

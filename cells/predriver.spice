* Predriver for one unit slice

.subckt predriver vpd vss in out

* input stage
* minimum n, under 10 fF on the flop
xn1 a in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* wide p lifts the threshold toward the middle of the 1.8 V input swing
xp1 a in vpd vpd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.3 as=1.3 pd=9.58 ps=9.58

* second stage
* n set against xp1 and xp2 so that both input edges see the same delay over corners
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.59 as=1.59 pd=11.6 ps=11.6
* fanout 5 from the input stage
xp2 b a vpd vpd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.2 ps=31.7

* output stage
* fanout 3.5 into the unit gate (0.45 pF), 130 ps edges
xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
* p about 4x n for equal rise and fall at the unit gate
xp3 out b vpd vpd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.9 pd=106 ps=116

* wire estimates
cwin in vss 2f
cwa a vss 1f
cwb b vss 2f
cwout out vss 10f

.ends predriver

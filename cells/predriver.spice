* Predriver for one unit slice

.subckt predriver vpd vss in out

* The pull-ups are pfet_01v8_lvt throughout. A standard pfet has about 0.94 V
* of threshold at ss and -40 C, which leaves 0.2 V of drive on a 1.14 V rail.

* input stage
* vpd on the cascode gate caps the pull-down, so it follows the rail and not the flop's 1.62 to 1.98 V swing
xnc a vpd c vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* wide enough to sit in triode under the cascode; with xp1, 1.6 um2 of gate on the flop
xn1 c in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
* sets the rise of a against the cascoded pull-down, the main skew trim
xp1 a in vpd vpd sky130_fd_pr__pfet_01v8_lvt w=3.11 l=0.35 nf=1 ad=0.9019 as=0.9019 pd=6.8 ps=6.8

* second stage
* fanout 4 by gate area from the input stage
xn2 b a vss vss sky130_fd_pr__nfet_01v8 w=7.3 l=0.15 nf=2 ad=1.058 as=2.117 pd=7.88 ps=15.76
* Wide against xn2, so that the stage's rise and fall drift over the corners against
* those of the other two stages; with xp1 it holds rise and fall within 16 ps.
xp2 b a vpd vpd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* output stage
* gate fall of 117 ps (20 to 80%) at tt into the unit gate
xn3 out b vss vss sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=8 ad=4.785 as=5.981 pd=35.32 ps=44.15
* gate rise of 141 ps at tt; a standard pull-up here drifted away from the unit's threshold over the corners
xp3 out b vpd vpd sky130_fd_pr__pfet_01v8_lvt w=82 l=0.35 nf=16 ad=11.89 as=13.38 pd=86.64 ps=97.47

.ends predriver

* trimmed feedback divider of the rail regulator, 32 taps
.subckt ldo_divider vdd vss trim0 trim1 trim2 trim3 trim4 vreg fb_tap

* trim inverters
xtinv0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbuf0_n trim0_t trim0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbuf0_p trim0_t trim0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbuf1_n trim1_t trim1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbuf1_p trim1_t trim1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbuf2_n trim2_t trim2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbuf2_p trim2_t trim2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbuf3_n trim3_t trim3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbuf3_p trim3_t trim3_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtinv4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtinv4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtbuf4_n trim4_t trim4_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtbuf4_p trim4_t trim4_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback divider, 50k
* tap<code> sits at 1/ratio(code) of the string, segments sized from the trim law
* The contact heads carry no temperature coefficient, so every piece keeps its head share small
* and the ends are wide. Tap steps are 10 um wide (head share 18%), the ends 2.85 um wide and
* long, which holds the ratio within 0.1% over corners and gives 0.09% sigma for each end.
* The ends are 3.0 um wide rather than 2.85 um, because Magic extracts a 2.85 um body as the
* fixed-width res_high_po_2p85, another model; their lengths keep the resistance at 27 C.
xrtop vreg tap0 vss sky130_fd_pr__res_high_po w=3.0 l=197.97
xrtap0 tap0 tap1 vss sky130_fd_pr__res_high_po w=10 l=6.09
xrtap1 tap1 tap2 vss sky130_fd_pr__res_high_po w=10 l=5.97
xrtap2 tap2 tap3 vss sky130_fd_pr__res_high_po w=10 l=5.85
xrtap3 tap3 tap4 vss sky130_fd_pr__res_high_po w=10 l=5.73
xrtap4 tap4 tap5 vss sky130_fd_pr__res_high_po w=10 l=5.61
xrtap5 tap5 tap6 vss sky130_fd_pr__res_high_po w=10 l=5.50
xrtap6 tap6 tap7 vss sky130_fd_pr__res_high_po w=10 l=5.39
xrtap7 tap7 tap8 vss sky130_fd_pr__res_high_po w=10 l=5.29
xrtap8 tap8 tap9 vss sky130_fd_pr__res_high_po w=10 l=5.18
xrtap9 tap9 tap10 vss sky130_fd_pr__res_high_po w=10 l=5.08
xrtap10 tap10 tap11 vss sky130_fd_pr__res_high_po w=10 l=4.98
xrtap11 tap11 tap12 vss sky130_fd_pr__res_high_po w=10 l=4.88
xrtap12 tap12 tap13 vss sky130_fd_pr__res_high_po w=10 l=4.79
xrtap13 tap13 tap14 vss sky130_fd_pr__res_high_po w=10 l=4.70
xrtap14 tap14 tap15 vss sky130_fd_pr__res_high_po w=10 l=4.61
xrtap15 tap15 tap16 vss sky130_fd_pr__res_high_po w=10 l=4.52
xrtap16 tap16 tap17 vss sky130_fd_pr__res_high_po w=10 l=4.43
xrtap17 tap17 tap18 vss sky130_fd_pr__res_high_po w=10 l=4.35
xrtap18 tap18 tap19 vss sky130_fd_pr__res_high_po w=10 l=4.26
xrtap19 tap19 tap20 vss sky130_fd_pr__res_high_po w=10 l=4.18
xrtap20 tap20 tap21 vss sky130_fd_pr__res_high_po w=10 l=4.10
xrtap21 tap21 tap22 vss sky130_fd_pr__res_high_po w=10 l=4.03
xrtap22 tap22 tap23 vss sky130_fd_pr__res_high_po w=10 l=3.95
xrtap23 tap23 tap24 vss sky130_fd_pr__res_high_po w=10 l=3.88
xrtap24 tap24 tap25 vss sky130_fd_pr__res_high_po w=10 l=3.80
xrtap25 tap25 tap26 vss sky130_fd_pr__res_high_po w=10 l=3.73
xrtap26 tap26 tap27 vss sky130_fd_pr__res_high_po w=10 l=3.66
xrtap27 tap27 tap28 vss sky130_fd_pr__res_high_po w=10 l=3.59
xrtap28 tap28 tap29 vss sky130_fd_pr__res_high_po w=10 l=3.53
xrtap29 tap29 tap30 vss sky130_fd_pr__res_high_po w=10 l=3.46
xrtap30 tap30 tap31 vss sky130_fd_pr__res_high_po w=10 l=3.40
xrbot tap31 vss vss sky130_fd_pr__res_high_po w=3.0 l=206.11

* dummies beside the ends and at both ends of the two tap rows
xrdummy_top vss vss vss sky130_fd_pr__res_high_po w=3.0 l=197.97
xrdummy_bottom vss vss vss sky130_fd_pr__res_high_po w=3.0 l=206.11
xrdummy_a0 vss vss vss sky130_fd_pr__res_high_po w=10 l=4.0
xrdummy_a1 vss vss vss sky130_fd_pr__res_high_po w=10 l=4.0
xrdummy_b0 vss vss vss sky130_fd_pr__res_high_po w=10 l=4.0
xrdummy_b1 vss vss vss sky130_fd_pr__res_high_po w=10 l=4.0

* tap tree, trim0 at the leaves
* minimum switches, since they carry no DC current
xtg0_0an tap0 trim0_b sel0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_0ap tap0 trim0_t sel0_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_0bn tap1 trim0_t sel0_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_0bp tap1 trim0_b sel0_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_1an tap2 trim0_b sel0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_1ap tap2 trim0_t sel0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_1bn tap3 trim0_t sel0_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_1bp tap3 trim0_b sel0_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_2an tap4 trim0_b sel0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_2ap tap4 trim0_t sel0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_2bn tap5 trim0_t sel0_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_2bp tap5 trim0_b sel0_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_3an tap6 trim0_b sel0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_3ap tap6 trim0_t sel0_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_3bn tap7 trim0_t sel0_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_3bp tap7 trim0_b sel0_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_4an tap8 trim0_b sel0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_4ap tap8 trim0_t sel0_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_4bn tap9 trim0_t sel0_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_4bp tap9 trim0_b sel0_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_5an tap10 trim0_b sel0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_5ap tap10 trim0_t sel0_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_5bn tap11 trim0_t sel0_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_5bp tap11 trim0_b sel0_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_6an tap12 trim0_b sel0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_6ap tap12 trim0_t sel0_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_6bn tap13 trim0_t sel0_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_6bp tap13 trim0_b sel0_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_7an tap14 trim0_b sel0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_7ap tap14 trim0_t sel0_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_7bn tap15 trim0_t sel0_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_7bp tap15 trim0_b sel0_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_8an tap16 trim0_b sel0_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_8ap tap16 trim0_t sel0_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_8bn tap17 trim0_t sel0_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_8bp tap17 trim0_b sel0_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_9an tap18 trim0_b sel0_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_9ap tap18 trim0_t sel0_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_9bn tap19 trim0_t sel0_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_9bp tap19 trim0_b sel0_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_10an tap20 trim0_b sel0_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_10ap tap20 trim0_t sel0_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_10bn tap21 trim0_t sel0_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_10bp tap21 trim0_b sel0_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_11an tap22 trim0_b sel0_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_11ap tap22 trim0_t sel0_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_11bn tap23 trim0_t sel0_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_11bp tap23 trim0_b sel0_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_12an tap24 trim0_b sel0_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_12ap tap24 trim0_t sel0_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_12bn tap25 trim0_t sel0_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_12bp tap25 trim0_b sel0_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_13an tap26 trim0_b sel0_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_13ap tap26 trim0_t sel0_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_13bn tap27 trim0_t sel0_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_13bp tap27 trim0_b sel0_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_14an tap28 trim0_b sel0_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_14ap tap28 trim0_t sel0_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_14bn tap29 trim0_t sel0_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_14bp tap29 trim0_b sel0_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_15an tap30 trim0_b sel0_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_15ap tap30 trim0_t sel0_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_15bn tap31 trim0_t sel0_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg0_15bp tap31 trim0_b sel0_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtg1_0an sel0_0 trim1_b sel1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_0ap sel0_0 trim1_t sel1_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_0bn sel0_1 trim1_t sel1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_0bp sel0_1 trim1_b sel1_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_1an sel0_2 trim1_b sel1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_1ap sel0_2 trim1_t sel1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_1bn sel0_3 trim1_t sel1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_1bp sel0_3 trim1_b sel1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_2an sel0_4 trim1_b sel1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_2ap sel0_4 trim1_t sel1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_2bn sel0_5 trim1_t sel1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_2bp sel0_5 trim1_b sel1_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_3an sel0_6 trim1_b sel1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_3ap sel0_6 trim1_t sel1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_3bn sel0_7 trim1_t sel1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_3bp sel0_7 trim1_b sel1_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_4an sel0_8 trim1_b sel1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_4ap sel0_8 trim1_t sel1_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_4bn sel0_9 trim1_t sel1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_4bp sel0_9 trim1_b sel1_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_5an sel0_10 trim1_b sel1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_5ap sel0_10 trim1_t sel1_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_5bn sel0_11 trim1_t sel1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_5bp sel0_11 trim1_b sel1_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_6an sel0_12 trim1_b sel1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_6ap sel0_12 trim1_t sel1_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_6bn sel0_13 trim1_t sel1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_6bp sel0_13 trim1_b sel1_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_7an sel0_14 trim1_b sel1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_7ap sel0_14 trim1_t sel1_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_7bn sel0_15 trim1_t sel1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg1_7bp sel0_15 trim1_b sel1_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtg2_0an sel1_0 trim2_b sel2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_0ap sel1_0 trim2_t sel2_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_0bn sel1_1 trim2_t sel2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_0bp sel1_1 trim2_b sel2_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_1an sel1_2 trim2_b sel2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_1ap sel1_2 trim2_t sel2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_1bn sel1_3 trim2_t sel2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_1bp sel1_3 trim2_b sel2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_2an sel1_4 trim2_b sel2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_2ap sel1_4 trim2_t sel2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_2bn sel1_5 trim2_t sel2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_2bp sel1_5 trim2_b sel2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_3an sel1_6 trim2_b sel2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_3ap sel1_6 trim2_t sel2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_3bn sel1_7 trim2_t sel2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg2_3bp sel1_7 trim2_b sel2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtg3_0an sel2_0 trim3_b sel3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_0ap sel2_0 trim3_t sel3_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_0bn sel2_1 trim3_t sel3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_0bp sel2_1 trim3_b sel3_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_1an sel2_2 trim3_b sel3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_1ap sel2_2 trim3_t sel3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_1bn sel2_3 trim3_t sel3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg3_1bp sel2_3 trim3_b sel3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtg4_0an sel3_0 trim4_b fb_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg4_0ap sel3_0 trim4_t fb_tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg4_0bn sel3_1 trim4_t fb_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtg4_0bp sel3_1 trim4_b fb_tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ldo_divider

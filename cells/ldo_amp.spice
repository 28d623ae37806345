* two-stage error amplifier of the rail regulator
.subckt ldo_amp vdd vss en vref ibias1 ibias2 fb_amp gate_drv vreg

* enable buffers
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_buf_n en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_buf_p en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias mirrors
xbias1_d ibias1 ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 30 uA tail, 3:1, so the pair's gm and slew keep up with the 10.4 pF Cc
* still about 0.3 V of vsd at ss cold
xtail tail ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16
xbias2_d ibias2 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* 20 uA tops of the folded legs, L 4 so that o1 sees about 10 Mohm
* Their mismatch goes straight to the input, 0.3 mV sigma each at this area.
xboost_d md ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xboost_o o1 ibias2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
* one dummy finger at each end of the tops, every terminal on vdd
xboost_dummy_l vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xboost_dummy_r vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* cascode bias, 0.84 V at ss cold to 0.99 V at ff hot, keeps 0.15 V or more on the mirror
* The ibias2 line carries the large gates of the folded legs and settles last after enable,
* so the cascodes take their bias from the faster ibias1 line.
xcas_p vcas ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcas_n vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* first stage, folded into a cascoded nmos mirror
* The pair drains sit on the cascode sources nd and no, which stay within a few mV of each
* other, so the rail no longer moves with o1 over load and corner.
* lvt pair, because a standard-vt pair leaves the tail in triode at ss cold
* 240 um2 each, about 0.7 mV sigma of vt, the largest offset term left
xin_ref nd vref tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
xin_fb no fb_amp tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
* one dummy finger at each end of the pair, every terminal on tail
xin_dummy_l tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xin_dummy_r tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
* 35 uA per side, L 4 for matching, kept small because md carries their gates
xload_d nd md vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xload_o no md vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* one dummy finger at each end of the loads, every terminal on vss
xload_dummy_l vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_dummy_r vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
* short cascodes, so the poles at nd and no stay near 100 MHz
xcasc_d md vcas nd vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcasc_o o1 vcas no vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* compensation
* Cc returns to md, never to o1, because the path from o1 to vreg is non-inverting.
* 10.4 pF, outer crossover 0.9 to 2.0 MHz at 4 mA, about half the inner loop's crossover,
* which is lowest at light load
* top plate on md, so that the bottom plate's capacitance to the substrate lands on vreg
xcc md vreg sky130_fd_pr__cap_mim_m3_1 w=72 l=72
* 3.1k and 16.7 pF from o1 to vss, zero near 3 MHz
* The 3.1k sets the gain of the inner loop through Cc, which crosses over at 8 to 19 MHz
* at 14 mA. The resistor sits on the o1 side, so that the start-up current into c1z leaves no
* step on o1 when it stops.
xc1_r o1 c1z vss sky130_fd_pr__res_high_po w=0.69 l=5.5
xc1 c1z vss sky130_fd_pr__cap_mim_m3_1 w=91.3 l=91.3

* start-up aid
* After every enable, and while the rail is below about 0.6 V, until the second stage
* conducts, 80 uA charges c1z and 40 uA charges md through Cc, so the folded legs are biased
* before the rail moves. The aid stops when o1 turns the second stage on, before the pass gate has
* fallen, and the rail then rises at the slew that Cc sets without falling back.
xlow_p low_rail vreg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlow_n low_rail vreg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drive_off falls when a 1/160 copy of xdrive outsinks xdsense_p, at 200 to 250 uA in xdrive
* (2.0 to 2.5 mA of load) without mismatch
* Released at 50 uA, the rail took 0.1 us longer to settle at ss cold.
xdsense_p drive_off ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsense_n drive_off o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* armed is set while en is low and cleared once drive_off falls, so the aid also fires when en
* returns to a rail that still holds more than the detector's trip point. In regulation only
* the detector can fire it again.
xarm_set armed_b en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm_clear armed_b drive_off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm_inv_n armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xarm_inv_p armed armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak keeper, L 2, so either switch overrides it
xarm_keep_n armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xarm_keep_p armed_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* rail_ok is low only while drive_off is high and low_rail or armed is high
xok_p rail_ok_p low_rail vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_p3 rail_ok armed rail_ok_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_p2 rail_ok drive_off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xok_n rail_ok low_rail ok_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_n3 rail_ok armed ok_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xok_n2 ok_mid drive_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick kick ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
* W 8, because at 4 um the switch, not xkick, set the charge current at ss cold
* L 1, because a minimum switch leaks 0.1 uA at ff hot, 0.4 mV of offset
xkick_sw c1z rail_ok kick vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 uA, so that md is up before c1z reaches the second stage's threshold
xkick_md kick_md ibias1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
xkick_md_sw md rail_ok kick_md vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
* 80 um, so that it runs in strong inversion at heavy load, where its gm grows with about the
* square root of the current. At 200 um the inner loop through Cc had 49 degrees and 8.8 dB
* at 14 mA, -40 C and 1.98 V.
xdrive gate_drv o1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* power-down
xoff_b1 ibias1 en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_b2 ibias2 en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_md md en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_o1 o1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L 1, so that its leakage is small against the 0.5 uA of xdsense_p
xoff_do drive_off en_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ldo_amp

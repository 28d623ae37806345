* Output stage: twelve unit slices, two balance units

.subckt dac_array vreg vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 bal0 bal1 outp outn

* The inverters are n 70 um and p 370 um for 19.2 and 19.5 ohm with a 1.2 V gate,
* and each unit resistor is two 560 ohm segments in parallel, so a unit is 300 ohm.

* unit p0, 19 ohm each way, 280 ohm of poly
xmn_p0 up0 p0 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_p0 up0 p0 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_p0a up0 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_p0b up0 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit p1, 19 ohm each way, 280 ohm of poly
xmn_p1 up1 p1 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_p1 up1 p1 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_p1a up1 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_p1b up1 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit p2, 19 ohm each way, 280 ohm of poly
xmn_p2 up2 p2 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_p2 up2 p2 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_p2a up2 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_p2b up2 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit p3, 19 ohm each way, 280 ohm of poly
xmn_p3 up3 p3 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_p3 up3 p3 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_p3a up3 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_p3b up3 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit p4, 19 ohm each way, 280 ohm of poly
xmn_p4 up4 p4 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_p4 up4 p4 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_p4a up4 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_p4b up4 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit p5, 19 ohm each way, 280 ohm of poly
xmn_p5 up5 p5 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_p5 up5 p5 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_p5a up5 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_p5b up5 outp vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit n0, 19 ohm each way, 280 ohm of poly
xmn_n0 un0 n0 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_n0 un0 n0 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_n0a un0 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_n0b un0 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit n1, 19 ohm each way, 280 ohm of poly
xmn_n1 un1 n1 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_n1 un1 n1 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_n1a un1 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_n1b un1 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit n2, 19 ohm each way, 280 ohm of poly
xmn_n2 un2 n2 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_n2 un2 n2 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_n2a un2 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_n2b un2 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit n3, 19 ohm each way, 280 ohm of poly
xmn_n3 un3 n3 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_n3 un3 n3 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_n3a un3 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_n3b un3 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit n4, 19 ohm each way, 280 ohm of poly
xmn_n4 un4 n4 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_n4 un4 n4 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_n4a un4 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_n4b un4 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* unit n5, 19 ohm each way, 280 ohm of poly
xmn_n5 un5 n5 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_n5 un5 n5 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_n5a un5 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_n5b un5 outn vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* balance 0, 2.7 mA: unit inverter into 560 ohm || 3 x 560 ohm
xmn_b0 ub0 bal0 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_b0 ub0 bal0 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_b0a ub0 vss vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_b0b ub0 b0x vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_b0c b0x b0y vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_b0d b0y vss vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* balance 1, 3.3 mA: unit inverter into 560 ohm || 1.5 x 560 ohm
xmn_b1 ub1 bal1 vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.1 as=11.6 pd=74.1 ps=84.6
xmp_b1 ub1 bal1 vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=64 ad=53.6 as=55.3 pd=389 ps=401
xr_b1a ub1 vss vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_b1b ub1 b1x vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_b1c b1x vss vss sky130_fd_pr__res_high_po w=5.73 l=8.625
xr_b1d b1x vss vss sky130_fd_pr__res_high_po w=5.73 l=8.625

* wire estimates, output routing and rail strap
cwop outp vss 30f
cwon outn vss 30f
cwreg vreg vss 100f

.ends dac_array

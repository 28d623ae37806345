shaper_logic at 500 MHz with 125 Mb/s PRBS data
.include build/logic/shaper_logic.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* clock, through a kit buffer as at the macro level
vclock clock_drive 0 pulse(0 {vdd} 0.95n 100p 100p 0.9n 2n)
rclock clock_drive clock_in 50
xclock clock_in vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reset, released at 10 ns
vreset reset_drive 0 pwl(0 0 9.95n 0 10.05n {vdd})
rreset reset_drive rst_n 50

* data
* PRBS-7 at 8 ns a bit from 20 ns, changing midway between rising clk edges.
* The last 48 symbols (PRBS-5 from 532 ns) change at every clock edge to reach
* the eight register states that 125 Mb/s data never makes.
vdata data_drive 0 pwl(
+ 0n 0 67.95n 0 68.05n {vdd} 75.95n {vdd} 76.05n 0 115.95n 0 116.05n {vdd} 131.95n {vdd}
+ 132.05n 0 163.95n 0 164.05n {vdd} 171.95n {vdd} 172.05n 0 179.95n 0 180.05n {vdd}
+ 187.95n {vdd} 188.05n 0 211.95n 0 212.05n {vdd} 243.95n {vdd} 244.05n 0 259.95n 0
+ 260.05n {vdd} 267.95n {vdd} 268.05n 0 291.95n 0 292.05n {vdd} 299.95n {vdd} 300.05n 0
+ 307.95n 0 308.05n {vdd} 323.95n {vdd} 324.05n 0 339.95n 0 340.05n {vdd} 363.95n {vdd}
+ 364.05n 0 371.95n 0 372.05n {vdd} 379.95n {vdd} 380.05n 0 387.95n 0 388.05n {vdd}
+ 395.95n {vdd} 396.05n 0 411.95n 0 412.05n {vdd} 451.95n {vdd} 452.05n 0 459.95n 0
+ 460.05n {vdd} 467.95n {vdd} 468.05n 0 499.95n 0 500.05n {vdd} 523.95n {vdd} 524.05n 0
+ 537.95n 0 538.05n {vdd} 541.95n {vdd} 542.05n 0 543.95n 0 544.05n {vdd} 549.95n {vdd}
+ 550.05n 0 551.95n 0 552.05n {vdd} 553.95n {vdd} 554.05n 0 555.95n 0 556.05n {vdd}
+ 557.95n {vdd} 558.05n 0 565.95n 0 566.05n {vdd} 567.95n {vdd} 568.05n 0 571.95n 0
+ 572.05n {vdd} 573.95n {vdd} 574.05n 0 575.95n 0 576.05n {vdd} 579.95n {vdd} 580.05n 0
+ 583.95n 0 584.05n {vdd} 593.95n {vdd} 594.05n 0 599.95n 0 600.05n {vdd} 603.95n {vdd}
+ 604.05n 0 605.95n 0 606.05n {vdd} 611.95n {vdd} 612.05n 0 613.95n 0 614.05n {vdd}
+ 615.95n {vdd} 616.05n 0 617.95n 0 618.05n {vdd} 619.95n {vdd} 620.05n 0
+ )
rdata data_drive data 50

* logic under test, pre-driver inputs as loads
xlogic vdd vss clk rst_n data unit_p0 unit_p1 unit_p2 unit_p3 unit_p4 unit_p5
+ unit_n0 unit_n1 unit_n2 unit_n3 unit_n4 unit_n5 bal0 bal1 shaper_logic
cp0 unit_p0 vss 10f
cp1 unit_p1 vss 10f
cp2 unit_p2 vss 10f
cp3 unit_p3 vss 10f
cp4 unit_p4 vss 10f
cp5 unit_p5 vss 10f
cn0 unit_n0 vss 10f
cn1 unit_n1 vss 10f
cn2 unit_n2 vss 10f
cn3 unit_n3 vss 10f
cn4 unit_n4 vss 10f
cn5 unit_n5 vss 10f
cb0 bal0 vss 10f
cb1 bal1 vss 10f

.tran 50p 632n

.control
save v(clk) v(data) v(rst_n) v(unit_p0) v(unit_p1) v(unit_p2) v(unit_p3) v(unit_p4)
+ v(unit_p5) v(unit_n0) v(unit_n1) v(unit_n2) v(unit_n3) v(unit_n4) v(unit_n5)
+ v(bal0) v(bal1)
run
wrdata logic_tt.txt v(clk) v(data) v(rst_n) v(unit_p0) v(unit_p1) v(unit_p2) v(unit_p3)
+ v(unit_p4) v(unit_p5) v(unit_n0) v(unit_n1) v(unit_n2) v(unit_n3) v(unit_n4) v(unit_n5)
+ v(bal0) v(bal1)
.endc
.end

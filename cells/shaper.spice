* shaper: synthesised logic and the analog level

.include build/logic/shaper_logic.spice
.include cells/shaper_analog.spice

.subckt shaper vdd vss clk rst_n data en vref trim0 trim1 trim2 trim3 trim4 outp outn vreg

* clock root, one buffer for 22 flops
xclock clk vss vss vdd vdd clock_tree sky130_fd_sc_hd__clkbuf_16
cwire_clock clock_tree vss 30f

xlogic vdd vss clock_tree rst_n data logic_p0 logic_p1 logic_p2 logic_p3 logic_p4 logic_p5 logic_n0 logic_n1 logic_n2 logic_n3 logic_n4 logic_n5 logic_bal0 logic_bal1 shaper_logic

xanalog vdd vss en vref trim0 trim1 trim2 trim3 trim4 logic_p0 logic_p1 logic_p2 logic_p3 logic_p4 logic_p5 logic_n0 logic_n1 logic_n2 logic_n3 logic_n4 logic_n5 logic_bal0 logic_bal1 outp outn vreg shaper_analog
.ends shaper

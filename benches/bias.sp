bias: the two sink currents into the regulator's diode loads

vdd vdd 0 {vdd}
ven en 0 {vdd}

xdut vdd 0 en ibias1 ibias2 bias

* the diodes that take each current in ldo_amp, through ammeters
xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
vsense1 load1 ibias1 0
vsense2 load2 ibias2 0

.control
set num_threads=1
op
let ibias1_ua = 1e6 * i(vsense1)
let ibias2_ua = 1e6 * i(vsense2)
let mismatch_pct = 100 * (ibias1_ua - ibias2_ua) / ibias1_ua
print ibias1_ua ibias2_ua mismatch_pct
.endc
.end

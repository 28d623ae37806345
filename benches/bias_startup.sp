bias_startup: the bias alone with its loads, started from zero current by a slow supply ramp

* supply ramps from 0 over 100 us, as in the startup bench; op takes the DC value, for comparison
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
ren vdd en 1k

xdut vdd 0 en ibias1 ibias2 bias

* the diodes that take each current in ldo_amp, through ammeters
xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
vsense1 load1 ibias1 0
vsense2 load2 ibias2 0

.control
set num_threads=1
op
let op_ibias1_ua = 1e6 * i(vsense1)
print op_ibias1_ua
save vdd xdut.su vsense1#branch vsense2#branch
tran 50n 130u 0 100n
let last = length(time) - 1
let ramp1 = 1e6 * i(vsense1)
let ramp2 = 1e6 * i(vsense2)
let sense = v(xdut.su)
let startup_ibias1_ua = ramp1[last]
let startup_ibias2_ua = ramp2[last]
let startup_su_mv = 1000 * sense[last]
* a reference that did not start stays near zero current, 100%
let startup_error_pct = 100 * abs(startup_ibias1_ua - op1.op_ibias1_ua) / op1.op_ibias1_ua
print startup_ibias1_ua startup_ibias2_ua startup_su_mv startup_error_pct
.endc
.end

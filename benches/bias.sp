bias: the two sink currents into the regulator's diode loads, and the start-up margin under supply ripple

* the corner's supply with 50 mV pp at 10 MHz on it; op takes its DC value, en follows it
vdd vdd 0 sin({vdd} 0.025 10meg)
ven en vdd 0

xdut vdd 0 en ibias1 ibias2 bias

* the diodes that take each current in ldo_amp, through ammeters
xload1 load1 load1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload2 load2 load2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
vsense1 load1 ibias1 0
vsense2 load2 ibias2 0

* copy of the start-up device xsu_kick (W 1 um, L 1 um) on its own terminal voltages, for its threshold;
* extraction renames the drawn device, so it can't be probed
ekick_gate kick_gate 0 xdut.su 0 1
ekick_drain kick_drain 0 xdut.pg 0 1
xkick_copy kick_drain kick_gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let ibias1_ua = 1e6 * i(vsense1)
let ibias2_ua = 1e6 * i(vsense2)
let mismatch_pct = 100 * (ibias1_ua - ibias2_ua) / ibias1_ua
print ibias1_ua ibias2_ua mismatch_pct

* ripple from the operating point; 2 us to settle, then ten whole periods
save xdut.su xdut.ng xdut.pg @m.xkick_copy.msky130_fd_pr__nfet_01v8[vth]
tran 1n 3u 0 1n
meas tran su_top max v(xdut.su) from=2u to=3u
meas tran su_bottom min v(xdut.su) from=2u to=3u
meas tran ng_top max v(xdut.ng) from=2u to=3u
meas tran ng_bottom min v(xdut.ng) from=2u to=3u
let kick_vth = @m.xkick_copy.msky130_fd_pr__nfet_01v8[vth]
meas tran kick_vth_least min kick_vth from=2u to=3u
let su_peak_mv = 1000 * su_top
let su_ripple_mvpp = 1000 * (su_top - su_bottom)
let kick_vth_mv = 1000 * kick_vth_least
let su_margin_mv = kick_vth_mv - su_peak_mv
let ng_ripple_mvpp = 1000 * (ng_top - ng_bottom)
print su_peak_mv su_ripple_mvpp kick_vth_mv su_margin_mv ng_ripple_mvpp
.endc
.end

ldo_amp: error amplifier closed around fixture copies of the pass leaf and divider

* supply, reference and bias
vdd vdd 0 {vdd}
vref vref 0 0.6
ven en 0 {vdd}
* the bias leaf's two 10 uA sinks, ideal, so the figure is the amplifier's own
ibias1 ibias1 0 10u
ibias2 ibias2 0 10u

xamp vdd 0 en vref ibias1 ibias2 fb gate_drv vreg ldo_amp
xpass vdd 0 en gate_drv gate vreg fixture_pass
* the pass gate's wiring, as the regulator's level file carries it
rgate_tie gate_drv gate sky130_fd_pr__res_generic_m5 w=2 l=39
xdivider vreg fb 0 fixture_string

* load
iload vreg 0 12m
cload vreg 0 20p

* copy of the schematic pass leaf
.subckt fixture_pass vdd vss en gate_drv gate vreg

* enable buffers
xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_buf_n en_on en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_buf_p en_on en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode of the pass mirror, 1:10
* At 1:20 the pole of the pass gate sat near the inner loop's crossover at every load.
* 1:10 doubles it, for 0.6 mA more at 12 mA.
xgate_d gate_drv gate_drv vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=200 ad=232 as=234.32 pd=1658 ps=1674.58

* pass device
* 16 mm at L 0.5 keeps vdsat near 0.13 V at 14 mA, ss, 125 C
xpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=16000 l=0.5 nf=2000 ad=2320 as=2322.32 pd=16580 ps=16596.58

* power-down
xoff_gd gate_drv en_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoff_g gate en_on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail discharge, about 1 mA from 1.2 V
xdis_n dis en_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdis_r vreg dis vss sky130_fd_pr__res_high_po w=5.73 l=17.4

.ends fixture_pass

* copy of the schematic divider's string, tapped at code 16, where the switch tree carries no current
.subckt fixture_string vreg fb vss
xrtop vreg tap0 vss sky130_fd_pr__res_high_po w=2.85 l=188.01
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
xrtap15 tap15 fb vss sky130_fd_pr__res_high_po w=10 l=4.52
xrtap16 fb tap17 vss sky130_fd_pr__res_high_po w=10 l=4.43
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
xrbot tap31 vss vss sky130_fd_pr__res_high_po w=2.85 l=195.74
.ends fixture_string

.control
save vreg fb vref gate_drv
op
* the rail must be near 1.2 V, or the loop is not closed and the figure fails
let offset_mv = 1000 * (v(fb) - v(vref))
let rail_error_pct = 100 * (v(fb) - v(vref)) / v(vref)
let vreg_v = v(vreg)
if abs(v(vreg) - 1.2) > 0.036
  let offset_mv = 100
end
print vreg_v rail_error_pct offset_mv
.endc
.end

* ldo loop gain at the pass gate and at the feedback tap

* supply, reference and controls
vdd vdd 0 dc {vdd} ac 0
vref_src vref_src 0 0.6
rref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
.param bit0 = {trim - 2*floor(trim/2)}
.param bit1 = {floor(trim/2) - 2*floor(trim/4)}
.param bit2 = {floor(trim/4) - 2*floor(trim/8)}
.param bit3 = {floor(trim/8) - 2*floor(trim/16)}
.param bit4 = {floor(trim/16) - 2*floor(trim/32)}
vt0 t0_src 0 {vdd*bit0}
vt1 t1_src 0 {vdd*bit1}
vt2 t2_src 0 {vdd*bit2}
vt3 t3_src 0 {vdd*bit3}
vt4 t4_src 0 {vdd*bit4}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k
rt4 t4_src trim4 1k

* blocks
.include cells/ldo.spice
xbias vdd 0 en ibias1 ibias2 bias
xldo vdd 0 en vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 fb_tap fb_amp gate_drv gate vreg vpd ldo

* probes, voltage source from the driving side to the loaded side
vprobe_gate gate gate_drv dc 0 ac 0
iprobe_gate 0 gate dc 0 ac 0
vprobe_fb fb_amp fb_tap dc 0 ac 0
iprobe_fb 0 fb_amp dc 0 ac 0

* expected rail for the code in use
vexpected expected 0 {0.6*2*(1 + 0.0075*(trim - 16))}

* load, current sink beside the slices' capacitance
iload vreg 0 dc {iload}
cload vreg 0 20p

* copy of the pass device at a twentieth of its width on its own terminal voltages, for
* its margin out of triode; extraction renames the drawn device, so it can't be probed
epass_source pass_source 0 xldo.vdd_pass 0 1
epass_gate pass_gate 0 xldo.gate_pass 0 1
epass_drain pass_drain 0 xldo.vreg_pass 0 1
xpass_copy pass_drain pass_gate pass_source pass_source sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=116 pd=829 ps=829

.control
save vdd vreg expected xldo.xamp.rail_ok pass_source pass_drain gate gate_drv fb_tap fb_amp i(vprobe_gate) i(vprobe_fb) @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
op
let rail_error_pct = 100 * abs(v(vreg) - v(expected)) / v(expected)
let pass_margin_mv = 1000 * (v(pass_source) - v(pass_drain) - abs(@m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]))
* start-up aid's switch gate, high while the aid is off
let aid_gate_pct = 100 * v(xldo.xamp.rail_ok) / v(vdd)
print rail_error_pct pass_margin_mv aid_gate_pct
print rail_error_pct pass_margin_mv > op.txt
set wr_singlescale
set wr_vecnames

alter @vprobe_gate[acmag] = 1
ac dec 20 10 2g
wrdata lg_gate_v.txt v(gate_drv) v(gate) i(vprobe_gate)
alter @vprobe_gate[acmag] = 0
alter @iprobe_gate[acmag] = 1
ac dec 20 10 2g
wrdata lg_gate_i.txt v(gate_drv) v(gate) i(vprobe_gate)
alter @iprobe_gate[acmag] = 0

alter @vprobe_fb[acmag] = 1
ac dec 20 10 2g
wrdata lg_fb_v.txt v(fb_tap) v(fb_amp) i(vprobe_fb)
alter @vprobe_fb[acmag] = 0
alter @iprobe_fb[acmag] = 1
ac dec 20 10 2g
wrdata lg_fb_i.txt v(fb_tap) v(fb_amp) i(vprobe_fb)
alter @iprobe_fb[acmag] = 0

alter @vdd[acmag] = 1
ac dec 20 10 2g
wrdata psrr.txt v(vreg)
.endc
.end

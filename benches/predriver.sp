predriver: rise and fall delay of one pre-driver into one unit's gate

* rails at the trimmed level of the corner
vpd vpd 0 {rail}
vreg vreg 0 {rail}
vmid mid 0 {rail/2}

* input through a kit buffer on vdd in place of the retiming flop's output stage, then the input wire estimate
vlogic vdd 0 {vdd}
vsource source 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 10n {vdd} 10.1n 0)
rsource source drive 50
xdriver drive 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
cwin in 0 15f

xdut vpd 0 in gate predriver
* output wire estimate of shaper_analog
cwout gate 0 5f

* one unit: its inverter and its two resistor segments, from cells/dac_array.spice, into the output's mid-rail
xmn gate_u gate 0 0 sky130_fd_pr__nfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.1 ps=84.7
xmp gate_u gate vreg vreg sky130_fd_pr__pfet_01v8 w=370 l=0.15 nf=40 ad=53.65 as=56.33 pd=381.6 ps=400.7
xra gate_u mid 0 sky130_fd_pr__res_high_po_5p73 l=8.625
xrb mid gate_u 0 sky130_fd_pr__res_high_po_5p73 l=8.625

.control
set num_threads=1
save v(in) v(gate)
tran 2p 13n
let half = vecmax(v(in)) / 2
let gate_half = vecmax(v(gate)) / 2
let gate_low = 0.4 * gate_half
let gate_high = 1.6 * gate_half
* second cycle, after the first has set every node
meas tran fall_s trig v(in) val=$&half rise=2 targ v(gate) val=$&gate_half fall=2
meas tran rise_s trig v(in) val=$&half fall=2 targ v(gate) val=$&gate_half rise=2
meas tran fall_edge_s trig v(gate) val=$&gate_high fall=2 targ v(gate) val=$&gate_low fall=2
meas tran rise_edge_s trig v(gate) val=$&gate_low rise=2 targ v(gate) val=$&gate_high rise=2
let in_low = 0.4 * half
let in_high = 1.6 * half
meas tran in_rise_s trig v(in) val=$&in_low rise=2 targ v(in) val=$&in_high rise=2
meas tran in_fall_s trig v(in) val=$&in_high fall=2 targ v(in) val=$&in_low fall=2
let rise_ps = 1e12 * rise_s
let fall_ps = 1e12 * fall_s
let difference_ps = rise_ps - fall_ps
let skew_ps = abs(difference_ps)
let delay_ps = rise_ps
if fall_ps > rise_ps
  let delay_ps = fall_ps
end
let gate_rise_ps = 1e12 * rise_edge_s
let gate_fall_ps = 1e12 * fall_edge_s
let input_rise_ps = 1e12 * in_rise_s
let input_fall_ps = 1e12 * in_fall_s
print rise_ps fall_ps difference_ps skew_ps delay_ps gate_rise_ps gate_fall_ps input_rise_ps input_fall_ps
.endc
.end

* bias and ldo start-up on a slow supply ramp, en tied high, shaper_analog at the reset code

.include cells/shaper_analog.spice

* supply ramps from 0 over 100 us
vdd vdd 0 pwl(0 0 100u {vdd})
vref_src vref_src 0 0.6
rref vref_src vref 1k
ren vdd en 1k

* default trim code 16
rt0 0 trim0 1k
rt1 0 trim1 1k
rt2 0 trim2 1k
rt3 0 trim3 1k
rt4 vdd trim4 1k

* reset code from flops on the ramping supply: p low, n and balance high
rp0 0 p0 50
rp1 0 p1 50
rp2 0 p2 50
rp3 0 p3 50
rp4 0 p4 50
rp5 0 p5 50
rn0 vdd n0 50
rn1 vdd n1 50
rn2 vdd n2 50
rn3 vdd n3 50
rn4 vdd n4 50
rn5 vdd n5 50
rbal0 vdd bal0 50
rbal1 vdd bal1 50

* macro analog part
xana vdd 0 en vref trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 bal0 bal1 outp outn vreg shaper_analog

* line load
rline outp outn 100
cline_p outp 0 1p
cline_n outn 0 1p

* copy of the pass device at a twentieth of its width on its own terminal voltages, for
* its margin out of triode; extraction renames the drawn device, so it can't be probed
epass_source pass_source 0 xana.xldo.vdd_pass 0 1
epass_gate pass_gate 0 xana.xldo.gate_pass 0 1
epass_drain pass_drain 0 xana.xldo.vreg_pass 0 1
xpass_copy pass_drain pass_gate pass_source pass_source sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=116 pd=829 ps=829

* KLU gives the same waveform to 1 nV in about 60% of Sparse's time; it breaks .noise
.options klu

.control
save vdd vreg pass_source pass_drain @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 130u 0 50n
let last = length(vreg) - 1
let vdsat = @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_mv = 1000 * (pass_source[last] - pass_drain[last] - abs(vdsat[last]))
let rail_error_pct = 100 * abs(vreg[last] - 1.2) / 1.2
let vreg_error_pct = rail_error_pct
if pass_margin_mv <= 0
  echo "pass device in triode at the end of the ramp"
  let vreg_error_pct = 99
end
print pass_margin_mv rail_error_pct vreg_error_pct
.endc
.end

* ldo rail settling after enable and after en returns to a partly discharged rail, shaper_analog
* held at the reset code

.include cells/shaper_analog.spice

* supply, reference and controls
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 1k
* en rises at 0.5 us onto a discharged rail. Once the rail has settled it goes low for 0.05 to
* 1.0 us in 0.05 us steps, each return followed by 2.6 us high, so it comes back to a rail that
* holds anything from nearly all its charge to less than the low-rail detector's trip point.
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd}
+ 4.00u {vdd} 4.001u 0 4.05u 0 4.051u {vdd}
+ 6.65u {vdd} 6.651u 0 6.75u 0 6.751u {vdd}
+ 9.35u {vdd} 9.351u 0 9.50u 0 9.501u {vdd}
+ 12.10u {vdd} 12.101u 0 12.30u 0 12.301u {vdd}
+ 14.90u {vdd} 14.901u 0 15.15u 0 15.151u {vdd}
+ 17.75u {vdd} 17.751u 0 18.05u 0 18.051u {vdd}
+ 20.65u {vdd} 20.651u 0 21.00u 0 21.001u {vdd}
+ 23.60u {vdd} 23.601u 0 24.00u 0 24.001u {vdd}
+ 26.60u {vdd} 26.601u 0 27.05u 0 27.051u {vdd}
+ 29.65u {vdd} 29.651u 0 30.15u 0 30.151u {vdd}
+ 32.75u {vdd} 32.751u 0 33.30u 0 33.301u {vdd}
+ 35.90u {vdd} 35.901u 0 36.50u 0 36.501u {vdd}
+ 39.10u {vdd} 39.101u 0 39.75u 0 39.751u {vdd}
+ 42.35u {vdd} 42.351u 0 43.05u 0 43.051u {vdd}
+ 45.65u {vdd} 45.651u 0 46.40u 0 46.401u {vdd}
+ 49.00u {vdd} 49.001u 0 49.80u 0 49.801u {vdd}
+ 52.40u {vdd} 52.401u 0 53.25u 0 53.251u {vdd}
+ 55.85u {vdd} 55.851u 0 56.75u 0 56.751u {vdd}
+ 59.35u {vdd} 59.351u 0 60.30u 0 60.301u {vdd}
+ 62.90u {vdd} 62.901u 0 63.90u 0 63.901u {vdd})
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

* reset code: p low, n and balance high
vunit_high unit_high 0 {vdd}
vunit_low unit_low 0 0
rp0 unit_low p0 50
rp1 unit_low p1 50
rp2 unit_low p2 50
rp3 unit_low p3 50
rp4 unit_low p4 50
rp5 unit_low p5 50
rn0 unit_high n0 50
rn1 unit_high n1 50
rn2 unit_high n2 50
rn3 unit_high n3 50
rn4 unit_high n4 50
rn5 unit_high n5 50
rbal0 unit_high bal0 50
rbal1 unit_high bal1 50

* macro analog part
xana vdd 0 en vref trim0 trim1 trim2 trim3 trim4 p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 bal0 bal1 outp outn vreg shaper_analog

* line load
rline outp outn 100
cline_p outp 0 1p
cline_n outn 0 1p

* expected rail for the code in use
vexpected expected 0 {0.6*2*(1 + 0.0075*(trim - 16))}

* copy of the pass device at a twentieth of its width on its own terminal voltages, for
* its margin out of triode; extraction renames the drawn device, so it can't be probed
epass_source pass_source 0 xana.xldo.vdd_pass 0 1
epass_gate pass_gate 0 xana.xldo.gate_pass 0 1
epass_drain pass_drain 0 xana.xldo.vreg_pass 0 1
xpass_copy pass_drain pass_gate pass_source pass_source sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=116 pd=829 ps=829

* KLU gives the same waveform to 1 nV in about 60% of Sparse's time; it breaks .noise
.options klu

.control
save vdd vreg pass_source pass_drain en expected @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 66.5u 0 5n
let last = length(vreg) - 1
let rail_error_pct = 100 * abs(vreg[last] - expected[last]) / expected[last]
let vdsat = @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_mv = 1000 * (pass_source[last] - pass_drain[last] - abs(vdsat[last]))
let vdd_final = vdd[last]
print rail_error_pct pass_margin_mv
echo "rail_error_pct = $&rail_error_pct" > op.txt
echo "pass_margin_mv = $&pass_margin_mv" >> op.txt
echo "vdd = $&vdd_final" >> op.txt
set wr_singlescale
set wr_vecnames
wrdata vreg.txt vreg en
.endc
.end

* ldo rail settling after enable, 12 mA load

* supply, reference and controls
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rref vref_src vref 1k
ven en_src 0 pulse(0 {vdd} 0.5u 100p 100p 1 2)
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

* blocks, loop closed as in the level above
xbias vdd 0 en ibias1 ibias2 bias
xldo vdd 0 en vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 fb fb gate gate vreg vpd ldo

* expected rail for the code in use
vexpected expected 0 {0.6*2*(1 + 0.0075*(trim - 16))}

* dac stand-in, 100 ohm and 20 pF
rload vreg 0 100
cload vreg 0 20p

.control
save vdd vreg en expected @m.xldo.xpass.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 6.5u 0 5n
let last = length(vreg) - 1
let rail_error_pct = 100 * abs(vreg[last] - expected[last]) / expected[last]
let vdsat = @m.xldo.xpass.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_mv = 1000 * (vdd[last] - vreg[last] - abs(vdsat[last]))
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

* bias and ldo start-up on a slow supply ramp, en tied high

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

* blocks
xbias vdd 0 en ibias1 ibias2 bias
xldo vdd 0 en vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 fb fb gate gate vreg vpd ldo

* dac stand-in, 100 ohm and 20 pF
rload vreg 0 100
cload vreg 0 20p

.control
save vdd vreg @m.xldo.xpass.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 130u 0 50n
let last = length(vreg) - 1
let vdsat = @m.xldo.xpass.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_mv = 1000 * (vdd[last] - vreg[last] - abs(vdsat[last]))
let rail_error_pct = 100 * abs(vreg[last] - 1.2) / 1.2
let vreg_error_pct = rail_error_pct
if pass_margin_mv <= 0
  echo "pass device in triode at the end of the ramp"
  let vreg_error_pct = 99
end
print pass_margin_mv rail_error_pct vreg_error_pct
.endc
.end

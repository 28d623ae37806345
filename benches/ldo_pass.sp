ldo_pass: pass device margin at 14 mA, rail 1.30 V, supply at the ripple's trough

* supply 25 mV low and the highest trimmed rail, each through 0.1 ohm of strap
* The layout bounds its straps below 0.05 ohm a side, and capacitance-only extraction leaves them out.
vsupply supply 0 {vdd - 0.025}
rsupply supply vdd 0.1
vrail rail 0 1.30
rrail vreg rail 0.1

* enabled, joined gates driven as the second stage would
ven en 0 {vdd}
vgate gate 0 0.8
xdut vdd 0 en gate gate vreg ldo_pass

.control
save supply rail vdd vreg gate i(vrail) @m.xdut.xpass.msky130_fd_pr__pfet_01v8[vdsat]
dc vgate 0 1.5 2m
meas dc gate_v find v(gate) when i(vrail)=14m
if gate_v < 0.1
  echo "no gate voltage gives 14 mA"
  let gate_v = 0
end
alter vgate dc = $&gate_v
op
let pass_ma = 1000 * i(vrail)
let source_gate_v = v(vdd) - v(gate)
let vdsat_mv = 1000 * abs(@m.xdut.xpass.msky130_fd_pr__pfet_01v8[vdsat])
let pass_margin_mv = 1000 * (v(supply) - v(rail)) - vdsat_mv
if abs(pass_ma - 14) > 0.1
  let pass_margin_mv = -1000
end
print pass_ma source_gate_v vdsat_mv pass_margin_mv
.endc
.end

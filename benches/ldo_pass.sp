ldo_pass: pass device margin at 14 mA, rail 1.30 V, supply at the ripple's trough

* Capacitance-only extraction leaves the leaf's straps out, so they sit outside it here. The
* values are the layout's print at 125 C and res high, to the far finger (make layout).
.param rstrap_vdd = 0.1025
.param rstrap_vreg = 0.0739

* supply 25 mV low through the package, the highest trimmed rail held at the vreg pin
vsupply supply 0 {vdd - 0.025}
rpackage supply vdd_pin 0.2
rstrap_vdd vdd_pin vdd {rstrap_vdd}
vrail vreg_pin 0 1.30
rstrap_vreg vreg vreg_pin {rstrap_vreg}

* enabled, joined gates driven as the second stage would
ven en 0 {vdd}
vgate gate 0 0.8
xdut vdd 0 en gate gate vreg ldo_pass

.control
save supply vdd_pin vreg_pin vdd vreg gate i(vrail) @m.xdut.xpass.msky130_fd_pr__pfet_01v8[vdsat]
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
let strap_drop_mv = 1000 * (v(supply) - v(vreg_pin) - v(vdd) + v(vreg))

* margin at the device's own terminals, inside the package and the straps
let pass_margin_mv = 1000 * (v(vdd) - v(vreg)) - vdsat_mv
if abs(pass_ma - 14) > 0.1
  let pass_margin_mv = -1000
end
print pass_ma source_gate_v vdsat_mv strap_drop_mv pass_margin_mv
.endc
.end

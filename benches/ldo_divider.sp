ldo_divider: ratio of the feedback divider alone at codes 0, 16 and 31

* supply and trim inputs; vreg is held at the rail that each code should give
vdd vdd 0 {vdd}
vrail vreg 0 1.2
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
bt0 trim0 0 v = v(vdd) * v(s0)
bt1 trim1 0 v = v(vdd) * v(s1)
bt2 trim2 0 v = v(vdd) * v(s2)
bt3 trim3 0 v = v(vdd) * v(s3)
bt4 trim4 0 v = v(vdd) * v(s4)

xdivider vdd 0 trim0 trim1 trim2 trim3 trim4 vreg fb_tap ldo_divider

.control
set num_threads=1
compose codes values 0 16 31
let errors = vector(3)
let k = 0
while k < 3
  let code = codes[k]
  let ideal = 2 * (1 + 0.0075 * (code - 16))
  let rail = 0.6 * ideal
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let bit3 = floor(code / 8) % 2
  let bit4 = floor(code / 16) % 2
  alter vs0 dc = $&bit0
  alter vs1 dc = $&bit1
  alter vs2 dc = $&bit2
  alter vs3 dc = $&bit3
  alter vs4 dc = $&bit4
  alter vrail dc = $&rail
  op
  let errors[k] = 100 * (v(vreg) / v(fb_tap) - ideal) / ideal
  destroy
  let k = k + 1
end
let error_code0_pct = errors[0]
let error_code16_pct = errors[1]
let error_code31_pct = errors[2]
let ratio_error_pct = vecmax(abs(errors))
print error_code0_pct error_code16_pct error_code31_pct ratio_error_pct
.endc
.end

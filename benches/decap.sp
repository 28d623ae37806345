decap: capacitance on vreg and on vpd at 10 MHz, both rails at 1.2 V

* the same AC on both rails, so the feed resistor carries none
vrail vreg 0 dc 1.2 ac 1
vpred vpd 0 dc 1.2 ac 1
xdut 0 vreg vpd decap

.control
ac lin 1 10meg 10meg
let vreg_cap_pf = -1e12 * imag(i(vrail)) / (2 * pi * 10e6)
let vpd_cap_pf = -1e12 * imag(i(vpred)) / (2 * pi * 10e6)
print vreg_cap_pf vpd_cap_pf
.endc
.end

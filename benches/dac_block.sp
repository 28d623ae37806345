dac_block: predrivers and dac_array at the five codes

* rails
vrail rail 0 1.2
rrail rail vreg 0.2
creg vreg 0 1n
vpdsrc pdrail 0 1.2
rpd pdrail vpd 2
cpd vpd 0 1n

* inputs from the retiming flops, 1 kohm source, 100 ps edges
* codes 0, 1, 3, 5, 6 held 5 ns each, then 0 and 6 again for the skew
vsp0 sp0 0 pwl(0n 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
vsp1 sp1 0 pwl(0n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
vsp2 sp2 0 pwl(0n 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
vsp3 sp3 0 pwl(0n 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
vsp4 sp4 0 pwl(0n 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
vsp5 sp5 0 pwl(0n 0 10n 0 10.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd})
vsn0 sn0 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vsn1 sn1 0 pwl(0n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vsn2 sn2 0 pwl(0n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vsn3 sn3 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vsn4 sn4 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vsn5 sn5 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0)
vsbal0 sbal0 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd})
vsbal1 sbal1 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd})

rsp0 sp0 p0 1k
rsp1 sp1 p1 1k
rsp2 sp2 p2 1k
rsp3 sp3 p3 1k
rsp4 sp4 p4 1k
rsp5 sp5 p5 1k
rsn0 sn0 n0 1k
rsn1 sn1 n1 1k
rsn2 sn2 n2 1k
rsn3 sn3 n3 1k
rsn4 sn4 n4 1k
rsn5 sn5 n5 1k
rsbal0 sbal0 bal0 1k
rsbal1 sbal1 bal1 1k

* predrivers
xpd_p0 vpd 0 p0 gp0 predriver
xpd_p1 vpd 0 p1 gp1 predriver
xpd_p2 vpd 0 p2 gp2 predriver
xpd_p3 vpd 0 p3 gp3 predriver
xpd_p4 vpd 0 p4 gp4 predriver
xpd_p5 vpd 0 p5 gp5 predriver
xpd_n0 vpd 0 n0 gn0 predriver
xpd_n1 vpd 0 n1 gn1 predriver
xpd_n2 vpd 0 n2 gn2 predriver
xpd_n3 vpd 0 n3 gn3 predriver
xpd_n4 vpd 0 n4 gn4 predriver
xpd_n5 vpd 0 n5 gn5 predriver
xpd_bal0 vpd 0 bal0 gbal0 predriver
xpd_bal1 vpd 0 bal1 gbal1 predriver

* output stage and load
xdac vreg 0 gp0 gp1 gp2 gp3 gp4 gp5 gn0 gn1 gn2 gn3 gn4 gn5 gbal0 gbal1 outp outn dac_array
rload outp outn 100
clp outp 0 1p
cln outn 0 1p

.control
save v(outp) v(outn) v(vreg) i(vrail) i(vpdsrc) v(gp0)
+ v(xdac.up0) v(xdac.up1) v(xdac.up2) v(xdac.up3) v(xdac.up4) v(xdac.up5)
+ v(xdac.un0) v(xdac.un1) v(xdac.un2) v(xdac.un3) v(xdac.un4) v(xdac.un5)
tran 2p 35n

* held levels, last 1.5 ns of each code
meas tran outp_k0 avg v(outp) from=3.4n to=4.9n
meas tran outn_k0 avg v(outn) from=3.4n to=4.9n
meas tran outp_k1 avg v(outp) from=8.4n to=9.9n
meas tran outn_k1 avg v(outn) from=8.4n to=9.9n
meas tran outp_k3 avg v(outp) from=13.4n to=14.9n
meas tran outn_k3 avg v(outn) from=13.4n to=14.9n
meas tran outp_k5 avg v(outp) from=18.4n to=19.9n
meas tran outn_k5 avg v(outn) from=18.4n to=19.9n
meas tran outp_k6 avg v(outp) from=23.4n to=24.9n
meas tran outn_k6 avg v(outn) from=23.4n to=24.9n
let level_k0 = outp_k0 - outn_k0
let level_k1 = outp_k1 - outn_k1
let level_k3 = outp_k3 - outn_k3
let level_k5 = outp_k5 - outn_k5
let level_k6 = outp_k6 - outn_k6
let swing_vpp = level_k6 - level_k0
let error_k1 = 100 * (level_k1 - level_k0 - swing_vpp / 6) / swing_vpp
let error_k3 = 100 * (level_k3 - level_k0 - swing_vpp / 2) / swing_vpp
let error_k5 = 100 * (level_k5 - level_k0 - 5 * swing_vpp / 6) / swing_vpp
compose errors values error_k1 error_k3 error_k5
let level_error_pct = vecmax(abs(errors))

* rail current at each code
meas tran irail_k0 avg i(vrail) from=3.4n to=4.9n
meas tran irail_k1 avg i(vrail) from=8.4n to=9.9n
meas tran irail_k3 avg i(vrail) from=13.4n to=14.9n
meas tran irail_k5 avg i(vrail) from=18.4n to=19.9n
meas tran irail_k6 avg i(vrail) from=23.4n to=24.9n
let rail_ma_k0 = -1000 * irail_k0
let rail_ma_k1 = -1000 * irail_k1
let rail_ma_k3 = -1000 * irail_k3
let rail_ma_k5 = -1000 * irail_k5
let rail_ma_k6 = -1000 * irail_k6

* unit inverter resistance at full scale, where every unit carries a sixth of the load current
meas tran vreg6 avg v(vreg) from=23.4n to=24.9n
meas tran up0 avg v(xdac.up0) from=23.4n to=24.9n
meas tran up1 avg v(xdac.up1) from=23.4n to=24.9n
meas tran up2 avg v(xdac.up2) from=23.4n to=24.9n
meas tran up3 avg v(xdac.up3) from=23.4n to=24.9n
meas tran up4 avg v(xdac.up4) from=23.4n to=24.9n
meas tran up5 avg v(xdac.up5) from=23.4n to=24.9n
meas tran un0 avg v(xdac.un0) from=23.4n to=24.9n
meas tran un1 avg v(xdac.un1) from=23.4n to=24.9n
meas tran un2 avg v(xdac.un2) from=23.4n to=24.9n
meas tran un3 avg v(xdac.un3) from=23.4n to=24.9n
meas tran un4 avg v(xdac.un4) from=23.4n to=24.9n
meas tran un5 avg v(xdac.un5) from=23.4n to=24.9n
let unit_current = level_k6 / 600
let ron_up_ohm = (vreg6 - (up0 + up1 + up2 + up3 + up4 + up5) / 6) / unit_current
let ron_down_ohm = ((un0 + un1 + un2 + un3 + un4 + un5) / 6) / unit_current

* predriver charge over one data transition (codes 0 to 6), leakage removed
meas tran ipd_idle avg i(vpdsrc) from=1n to=4.5n
meas tran qpd integ i(vpdsrc) from=4.5n to=24.5n
let predriver_charge_pc = -1e12 * (qpd - ipd_idle * 20n)

* edges at a unit gate, 20 to 80% of the predriver rail
meas tran gate_rise trig v(gp0) val=0.24 rise=1 td=25n targ v(gp0) val=0.96 rise=1 td=25n
meas tran gate_fall trig v(gp0) val=0.96 fall=1 td=30n targ v(gp0) val=0.24 fall=1 td=30n
let gate_rise_ps = 1e12 * gate_rise
let gate_fall_ps = 1e12 * gate_fall

* unit switching times from the flop edge, full-scale steps both ways
meas tran tp0f when v(xdac.up0)=0.6 fall=1 td=25n
meas tran tp1f when v(xdac.up1)=0.6 fall=1 td=25n
meas tran tp2f when v(xdac.up2)=0.6 fall=1 td=25n
meas tran tp3f when v(xdac.up3)=0.6 fall=1 td=25n
meas tran tp4f when v(xdac.up4)=0.6 fall=1 td=25n
meas tran tp5f when v(xdac.up5)=0.6 fall=1 td=25n
meas tran tn0r when v(xdac.un0)=0.6 rise=1 td=25n
meas tran tn1r when v(xdac.un1)=0.6 rise=1 td=25n
meas tran tn2r when v(xdac.un2)=0.6 rise=1 td=25n
meas tran tn3r when v(xdac.un3)=0.6 rise=1 td=25n
meas tran tn4r when v(xdac.un4)=0.6 rise=1 td=25n
meas tran tn5r when v(xdac.un5)=0.6 rise=1 td=25n
meas tran tp0r when v(xdac.up0)=0.6 rise=1 td=30n
meas tran tp1r when v(xdac.up1)=0.6 rise=1 td=30n
meas tran tp2r when v(xdac.up2)=0.6 rise=1 td=30n
meas tran tp3r when v(xdac.up3)=0.6 rise=1 td=30n
meas tran tp4r when v(xdac.up4)=0.6 rise=1 td=30n
meas tran tp5r when v(xdac.up5)=0.6 rise=1 td=30n
meas tran tn0f when v(xdac.un0)=0.6 fall=1 td=30n
meas tran tn1f when v(xdac.un1)=0.6 fall=1 td=30n
meas tran tn2f when v(xdac.un2)=0.6 fall=1 td=30n
meas tran tn3f when v(xdac.un3)=0.6 fall=1 td=30n
meas tran tn4f when v(xdac.un4)=0.6 fall=1 td=30n
meas tran tn5f when v(xdac.un5)=0.6 fall=1 td=30n
compose down values tp0f tp1f tp2f tp3f tp4f tp5f tn0r tn1r tn2r tn3r tn4r tn5r
compose up values tp0r tp1r tp2r tp3r tp4r tp5r tn0f tn1f tn2f tn3f tn4f tn5f
* slowest unit after the midpoint of the flop edge at 25 ns
let unit_delay_ps = 1e12 * (vecmax(down) - 25.05n)
let skew_ps = 1e12 * max(vecmax(down) - vecmin(down), vecmax(up) - vecmin(up))

print level_k0 level_k1 level_k3 level_k5 level_k6
print error_k1 error_k3 error_k5 level_error_pct swing_vpp
print rail_ma_k0 rail_ma_k1 rail_ma_k3 rail_ma_k5 rail_ma_k6
print ron_up_ohm ron_down_ohm predriver_charge_pc
print gate_rise_ps gate_fall_ps unit_delay_ps skew_ps
.endc

.end

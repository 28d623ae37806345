prbs9 bench: whole shaper at tt, first 128 bits of PRBS-9 at trim code 16
.include cells/shaper.spice
.include benches/prbs9_stimulus.spice

* supply through the package estimate
vsupply supply 0 {vdd}
rpackage supply vdd 0.2

* clock, first rising edge at 1 ns
vclock clock_source 0 pulse(0 {vdd} 0.95n 100p 100p 0.9n 2n)
rclock clock_source clk 50

* reset released midway between edges, after six clocks
vreset reset_source 0 pwl(0 0 13.95n 0 14.05n {vdd})
rreset reset_source rst_n 50
rdata data_source data 50

ven en_source 0 {vdd}
ren en_source en 1k
vvref vref_source 0 0.6
rvref vref_source vref 1k

* trim code 16
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim_high trim4 1k

xdut vdd 0 clk rst_n data en vref trim0 trim1 trim2 trim3 trim4 outp outn vreg shaper

* differential load
rload outp outn 100
cloadp outp 0 1p
cloadn outn 0 1p

* copy of the pass device at a twentieth of its width on its own terminal voltages, for
* its margin out of triode; extraction renames the drawn device, so it can't be probed
epass_source pass_source 0 xdut.xanalog.xldo.vdd_pass 0 1
epass_gate pass_gate 0 xdut.xanalog.xldo.gate_pass 0 1
epass_drain pass_drain 0 xdut.xanalog.xldo.vreg_pass 0 1
xpass_copy pass_drain pass_gate pass_source pass_source sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=100 ad=116 as=116 pd=829 ps=829

* KLU gives the same waveform to 1 nV in about 60% of Sparse's time; it breaks .noise
.options klu

.control
save v(outp) v(outn) v(vreg) v(pass_source) v(pass_drain) v(xdut.xanalog.vpd) i(vsupply) @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat]
tran 50p 1066n 0 100p
wrdata prbs9.txt v(outp)-v(outn) v(vreg) i(vsupply) v(pass_source)-v(pass_drain) @m.xpass_copy.msky130_fd_pr__pfet_01v8[vdsat] v(xdut.xanalog.vpd)
.endc
.end

* shaper_analog: bias, rail regulator, fourteen pre-drivers and the output array

.include cells/ldo.spice

.subckt shaper_analog vdd vss en vref trim0 trim1 trim2 trim3 trim4
+ p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 bal0 bal1 outp outn vreg

* reference and regulator
xbias vdd vss_bias en ibias1 ibias2 bias
* fb_tap/fb_amp and gate_drv/gate are the loop breaks, closed here
xldo vdd vss en vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 fb fb gate gate vreg vpd ldo

* one pre-driver a unit
xpre_p0 vpd vss_array p0 drive_p0 predriver
xpre_p1 vpd vss_array p1 drive_p1 predriver
xpre_p2 vpd vss_array p2 drive_p2 predriver
xpre_p3 vpd vss_array p3 drive_p3 predriver
xpre_p4 vpd vss_array p4 drive_p4 predriver
xpre_p5 vpd vss_array p5 drive_p5 predriver
xpre_n0 vpd vss_array n0 drive_n0 predriver
xpre_n1 vpd vss_array n1 drive_n1 predriver
xpre_n2 vpd vss_array n2 drive_n2 predriver
xpre_n3 vpd vss_array n3 drive_n3 predriver
xpre_n4 vpd vss_array n4 drive_n4 predriver
xpre_n5 vpd vss_array n5 drive_n5 predriver
xpre_bal0 vpd vss_array bal0 drive_bal0 predriver
xpre_bal1 vpd vss_array bal1 drive_bal1 predriver

* output array
xdac vreg vss_array drive_p0 drive_p1 drive_p2 drive_p3 drive_p4 drive_p5 drive_n0 drive_n1 drive_n2 drive_n3 drive_n4 drive_n5 drive_bal0 drive_bal1 outp outn dac_array

* returns to the vss pin on met4, the array's (with its pre-drivers) from its three feed
* points, each 60 um long and 16 um wide, carried here in parallel
rfeed_vss_array vss_array vss sky130_fd_pr__res_generic_m4 w=48 l=60
rfeed_vss_bias vss_bias vss sky130_fd_pr__res_generic_m4 w=2 l=150

* wire estimates: 150 um of met2 from the logic to each pre-driver
cwire_p0 p0 vss 15f
cwire_p1 p1 vss 15f
cwire_p2 p2 vss 15f
cwire_p3 p3 vss 15f
cwire_p4 p4 vss 15f
cwire_p5 p5 vss 15f
cwire_n0 n0 vss 15f
cwire_n1 n1 vss 15f
cwire_n2 n2 vss 15f
cwire_n3 n3 vss 15f
cwire_n4 n4 vss 15f
cwire_n5 n5 vss 15f
cwire_bal0 bal0 vss 15f
cwire_bal1 bal1 vss 15f
* 60 um of 0.3 um met2 from each pre-driver down to its unit's gate pin, the same for all fourteen
cwire_drive_p0 drive_p0 vss 5f
cwire_drive_p1 drive_p1 vss 5f
cwire_drive_p2 drive_p2 vss 5f
cwire_drive_p3 drive_p3 vss 5f
cwire_drive_p4 drive_p4 vss 5f
cwire_drive_p5 drive_p5 vss 5f
cwire_drive_n0 drive_n0 vss 5f
cwire_drive_n1 drive_n1 vss 5f
cwire_drive_n2 drive_n2 vss 5f
cwire_drive_n3 drive_n3 vss 5f
cwire_drive_n4 drive_n4 vss 5f
cwire_drive_n5 drive_n5 vss 5f
cwire_drive_bal0 drive_bal0 vss 5f
cwire_drive_bal1 drive_bal1 vss 5f
* output routes to the pads, 300 um of met3
cwire_outp outp vss 40f
cwire_outn outn vss 40f
* vref route from its pin
cwire_vref vref vss 20f
.ends shaper_analog

* rail regulator for the shaper slices, about 1.2 V from vref 0.6 V
* The leaves are separate cells, so each can be drawn and extracted alone.
* The leaves are extracted with capacitance only, so the straps between them are carried here
* as the kit's metal resistors, sized from the routes that the assembly will draw.
.subckt ldo vdd vss en vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 fb_tap fb_amp gate_drv gate vreg vpd
xamp vdd vss_amp en vref ibias1 ibias2 fb_amp gate_drv vreg_plate ldo_amp
xdivider vdd vss_divider trim0 trim1 trim2 trim3 trim4 vreg_sense fb_tap ldo_divider
xpass vdd_pass vss en gate_drv gate_pass vreg_pass ldo_pass
xdecap vss_decap vreg_decap vpd decap

* pass gate wiring, 0.553 ohm typical, the effective resistance that the pass leaf's script prints
* for its gate bus and lines
rgate_tie gate gate_pass sky130_fd_pr__res_generic_m5 w=2 l=39

* the pass leaf's own straps from its plates to the fingers, the mean that its script prints
* (0.0435 ohm on vdd, 0.0325 ohm on vreg, typical)
rstrap_vdd_pass vdd_plate vdd_pass sky130_fd_pr__res_generic_m4 w=40 l=37
rstrap_vreg_pass vreg_pass vreg_plate sky130_fd_pr__res_generic_m4 w=40 l=27.7

* supply to the pass device's source plate, 40 um of met5 40 um wide
rfeed_vdd_pass vdd vdd_plate sky130_fd_pr__res_generic_m5 w=40 l=40

* vreg from the drain plate to the array's three feed points, each 60 um of met5 16 um wide,
* carried here in parallel. Every mV dropped here comes out of the pass device's margin,
* so it stays under 0.07 ohm hot.
rfeed_vreg_array vreg_plate vreg sky130_fd_pr__res_generic_m5 w=48 l=60
* from the array's feed to the decap beside it, 40 um of met5 40 um wide
rfeed_vreg_decap vreg vreg_decap sky130_fd_pr__res_generic_m5 w=40 l=40
* divider's top sensed where vreg enters the array, 150 um of 1 um met4
rsense_vreg vreg vreg_sense sky130_fd_pr__res_generic_m4 w=1 l=150

* returns to the vss pin on met4
rfeed_vss_decap vss_decap vss sky130_fd_pr__res_generic_m4 w=40 l=40
rfeed_vss_amp vss_amp vss sky130_fd_pr__res_generic_m4 w=4 l=100
rfeed_vss_divider vss_divider vss sky130_fd_pr__res_generic_m4 w=2 l=150
.ends ldo

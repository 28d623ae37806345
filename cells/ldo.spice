* rail regulator for the shaper slices, about 1.2 V from vref 0.6 V
* The leaves are separate cells, so each can be drawn and extracted alone.
.subckt ldo vdd vss en vref trim0 trim1 trim2 trim3 trim4 ibias1 ibias2 fb_tap fb_amp gate_drv gate vreg vpd
xamp vdd vss en vref ibias1 ibias2 fb_amp gate_drv vreg ldo_amp
xdivider vdd vss trim0 trim1 trim2 trim3 trim4 vreg fb_tap ldo_divider
xpass vdd vss en gate_drv gate vreg ldo_pass
xdecap vss vreg vpd decap
.ends ldo

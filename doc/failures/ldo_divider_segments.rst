Wide divider segments load the feedback node
============================================

Divider segments 20 um wide put enough substrate capacitance on the tap to cost phase margin and 4 dB of supply rejection at 10 MHz. A feed-forward capacitor on fb_tap made the inner loop worse (26 degrees at ss_cold).

Fix: 10 um tap segments with 2.85 um top and bottom resistors and no feed-forward capacitor. The narrow ends had also moved the ratio by 0.27% with the poly width corner, because the kit's contact heads carry no temperature coefficient. That is now 0.07% or less.

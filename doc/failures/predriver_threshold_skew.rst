Pre-driver skew from a low input threshold
==========================================

The first pre-driver stage runs on vpd (about 1.2 V) but its input swings to 1.8 V. With a minimum pfet (n 0.5 um, p 2 um) its switching threshold sat low, so a rising input was seen early and a falling one late. The P and N units of a side then switched 237 ps apart in the dac block bench at tt.

Fix: the first-stage pfet was widened to 4.5 um, which moves the threshold towards the middle of the input swing, and the second-stage nfet was sized against it. The skew is 11 ps at tt, 7 ps at ss_cold and 14 ps at ff_hot with a 1.2 V rail (dac_block bench, schematic).

Supply coupling in the drawn amplifier
======================================

The first extraction of the error amplifier cost the whole regulator 1.4 degrees of phase margin and 2.7 dB of supply rejection at 10 MHz in the stability bench at tt (60.98 to 59.6 degrees, 30.05 to 27.34 dB, worst load and code). Two things caused most of it:

- The met3 trunks were placed in alphabetical order, which put fb_amp between en_on and ibias1 and o1 beside rail_ok over 150 um. Both neighbours follow vdd, and the extraction gave 8.8 fF from ibias1 and 5.6 fF from en_on onto fb_amp, which sees the divider's 12 kOhm. The channel tracks had the same problem, for example o1 beside vcas (14 fF).
- Met4 covered the whole top plate of each MIM capacitor. Magic counts met4 over the bottom plate as coupling, as if the top plate between them were absent, and added 400 fF across Cc (4.4%) and 740 fF across C1.

Fix: the tracks of every channel and the trunks follow one order. The drive's nets come first, then the nets that follow vdd, then those that nfets hold low, and the quiet inputs and first-stage nodes last, so fb_amp and o1 only run beside quiet nets. Trunks now span only their own connections. Met4 covers only the via3 strip along each top plate's edge. The same bench then gave 59.9 degrees and 28.05 dB (59.96 degrees and 27.99 dB once the loads and tops had their dummies) against the schematic's 60.98 degrees and 30.05 dB. Removing the remaining couplings to nets that follow vdd from that netlist by hand gave back 0.9 dB of the 2 dB, so the rest comes from the wiring capacitance of the first stage's nodes to ground.

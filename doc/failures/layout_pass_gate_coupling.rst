Supply rejection lost to the pass gate's coupling to vreg
=========================================================

The drawn pass device costs 2.1 to 3.5 dB of the regulator's rejection at 10 MHz. Runs of the stability bench at tt on the extracted core gave 26.6 to 27.9 dB over the nine loads and codes, and 29.6 to 30.2 dB with the pass device on its schematic. Moving one extracted coupling at a time onto vdd and vss, in a copy of the leaf's netlist used only for these runs, put 1.6 to 2.5 dB on the 1.28 pF from gate to vreg and 0.3 to 0.4 dB on the 2.6 pF from vdd to vreg. Moving all of them gave the schematic's figures, so the couplings account for the whole loss and the device's extracted junctions for none of it. A picofarad from the gate to vreg costs about ten times the rejection of one from vdd.

Taking the vdd plate off the vreg lanes reduced vdd to vreg from 3.33 to 2.60 pF, which gave back 0.1 dB. Gate to vreg hardly moved (1.265 to 1.281 pF). Most of it lies in the finger cell. Drawing the cell without the li1 and met1 straps of the gate bars took 0.23 pF of it away. The drains cross those straps on met2 on their way to the drain buses, and the met1 strap runs 0.33 um from the met1 drain bus. The rest sits between the gate poly and the drain contacts along every finger.

Not mended. The next step is a finger cell with its gate bars on the source side, so that the sources, which follow vdd, cross the bars and the drains reach their buses without crossing any gate metal.

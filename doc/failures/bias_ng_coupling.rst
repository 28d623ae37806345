Supply rejection lost through the drawn bias
============================================

With the bias drawn and extracted, the stability bench at tt gave the same margins as with its schematic, but the regulator's rejection of vdd at 10 MHz fell by 0.4 to 2.1 dB (27.4 dB against 29.3 dB at 14 mA and code 31). The ripple bench at tt, 30 seeds, went from 0.66 to 0.79 mV pp at the output (1.23 to 1.45 mV pp on the rail) to 0.92 to 0.98 mV pp (1.70 to 1.81 mV pp on the rail).

The extraction gives ng, the gate line of the two sinks, 6.8 fF to vdd and 7.2 fF to pg, which follows vdd, mostly from the gate and drain strips inside the mirror and the pair. The schematic's wire estimate put 10 fF on ng to vss only. vdd ripple then reaches the sinks' gates and modulates both output currents. Moving those two capacitors to vss in a copy of the extracted netlist gave the schematic's rejection back, and moving pg's coupling to vdd over to vss made it worse, so ng was the path. Keeping the PMOS side's ng track off the n-well and away from pg gained only 0.1 dB.

Fix: a 1.3 pF NMOS capacitor from ng to vss (W 30 um, L 5 um, six fingers below the resistor). With an ideal 1 pF the rejection came to 31.2 to 33.2 dB, and 3 pF gave less (30.8 to 31.7 dB). With the drawn decap the stability bench at tt gives 31.2 to 33.1 dB and the same margins.

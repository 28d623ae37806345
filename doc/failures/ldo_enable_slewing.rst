Enable settling limited by slewing
==================================

After enable, the first stage's output slewed its compensation network at the tail current, so the rail took 5 us to settle. A start-up aid that feeds 80 uA into that node while the rail is below about 0.7 V brought it to 1.5 to 1.8 us at tt, but ss_hot and ss_cold stayed at 2.0 to 2.8 us against the 2 us limit.

Fix: the series capacitor on the first stage's output went from 40 pF to 20 pF and the tail from 10 uA to 20 uA. The enable bench, now loaded with the analog level at the reset code, gives 0.5 to 1.4 us at every corner. Raising the series resistor to 6 kOhm instead took the margin at 14 mA to 8 degrees and was dropped.

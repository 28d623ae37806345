Inner loop unstable with the capacitor on the mirror diode
==========================================================

With the compensation capacitor from vreg to the diode side of the first stage's mirror and only 5 uA in that diode, the pole at the mirror node sat at a few MHz while the inner loop still had over 30 dB of gain. The gate probe of the stability bench read -44 degrees at 27 MHz at tt.

Fix: 40 uA (now 20 uA with the cascoded first stage) is injected into each side of the mirror, which lowers the impedance where the capacitor lands, and a series 20 pF and 3 kOhm network on the first stage's output sets the outer crossover.

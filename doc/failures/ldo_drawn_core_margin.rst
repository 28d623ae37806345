Phase margin lost to the drawn core
===================================

With every leaf of the regulator drawn and extracted, the stability bench at ff_hot gave 53.76 degrees at 4 mA and code 0 (gate break), against 56.5 on the schematic and the plan's 55. No single leaf held the loss. Putting one leaf back on its schematic at a time gave back 0.76 degrees for the amplifier, 1.0 for the pass device and 1.1 for the bias, decap and divider together, so it is the sum of the wiring capacitance that each leaf adds on the inner loop's nodes (the pass gate's 1.27 pF to vreg among them).

Fix: the series resistor of the first stage's RC went from 2.5 to 2.75 kOhm (res_high_po l 4.2 to 4.62 um), which moves the zero from 3.8 to 3.5 MHz. On the extracted core this gives 56.09 degrees at ff_hot (4 mA, code 0) and 56.28 at ss_cold (14 mA, code 0). A larger step, 3.0 kOhm, gave 57.03 at ff_hot but took ss_cold at 14 mA down to 53.52, because the inner loop crosses over higher at heavy load, so 2.75 kOhm balances the two ends. Settling at ss_cold, code 31, stayed at 1.54 us. These are runs of the stability and enable benches on the extracted netlists before the change was drawn; the CI run gives the figures of the drawn change.

Supply rejection lost to the drawn core
---------------------------------------

The drawn core also lets more supply ripple onto the rail. The worst output ripple over 30 mismatch seeds went from 1.12 mV pp on the schematic core (CI run of commit d27863b) to 1.95 mV pp on the extracted core (ss_cold, CI run of commit 197a44d), and at the crossings from 1.26 to 1.71 mV pp (ss_cold_low_passives). Runs of the stability and ripple benches at tt with one leaf drawn at a time put about 2.1 dB of the rejection at 10 MHz on the amplifier, about 1.8 dB on the pass device and up to 2 dB on the bias until ng got its own decap.

Three changes were drawn after that, each with its own note:

- The pass device's vdd plate moved off the vreg lanes (vdd to vreg 3.33 to 2.60 pF), which gave back about 0.1 dB, and its finger cell was redrawn with the gate bars on the source side (gate to vreg 1.28 to 0.84 pF), which gave back 0.3 to 0.8 dB (see "Supply rejection lost to the pass gate's coupling to vreg").
- The amplifier's first-stage nodes got vss tracks between them and every net that follows vdd. This gave back nothing measurable (28.59 against 28.62 dB at tt), because the coupling that remains lies between nets of the same transistor, where a shield can't reach (see "Inner loop short of margin at -40 C and 1.98 V").
- The amplifier's second stage, Cc and zero resistor were resized for the inner loop's margin at -40 C and 1.98 V, which gave back 0.6 to 2.3 dB at the locked corners except ss_cold_high_supply.

Part of the 1.95 mV pp at ss_cold may not have been coupling at all. The lowest-current seeds there sat where the old start-up branch turned back on (see "Bias start-up branch firing on supply ripple"), but the old seeds were not run again to show it. With the bias mended and every change above, the nominal ripple at ss_cold is 1.05 mV pp (``signoff sim`` of the extracted core, no mismatch). The CI figures with mismatch are in the README.

Phase margin lost to the drawn core
===================================

With every leaf of the regulator drawn and extracted, the stability bench at ff_hot gave 53.76 degrees at 4 mA and code 0 (gate break), against 56.5 on the schematic and the plan's 55. No single leaf held the loss. Putting one leaf back on its schematic at a time gave back 0.76 degrees for the amplifier, 1.0 for the pass device and 1.1 for the bias, decap and divider together, so it is the sum of the wiring capacitance that each leaf adds on the inner loop's nodes (the pass gate's 1.27 pF to vreg among them).

Fix: the series resistor of the first stage's RC went from 2.5 to 2.75 kOhm (res_high_po l 4.2 to 4.62 um), which moves the zero from 3.8 to 3.5 MHz. On the extracted core this gives 56.09 degrees at ff_hot (4 mA, code 0) and 56.28 at ss_cold (14 mA, code 0). A larger step, 3.0 kOhm, gave 57.03 at ff_hot but took ss_cold at 14 mA down to 53.52, because the inner loop crosses over higher at heavy load, so 2.75 kOhm balances the two ends. Settling at ss_cold, code 31, stayed at 1.54 us. These are runs of the stability and enable benches on the extracted netlists before the change was drawn; the CI run gives the figures of the drawn change.

Supply rejection lost to the drawn core (not mended)
----------------------------------------------------

The drawn core also lets more supply ripple onto the rail. The worst output ripple over 30 mismatch seeds went from 1.12 mV pp on the schematic core (CI run of commit d27863b) to 1.95 mV pp on the extracted core (ss_cold, CI run of commit 197a44d), and at the crossings from 1.26 to 1.71 mV pp (ss_cold_low_passives). The specification's 3 mV pp still holds; the plan's 1 mV pp was already missed before. Runs of the stability and ripple benches at tt with one leaf drawn at a time put about 2.1 dB of the rejection at 10 MHz on the amplifier (its first-stage nodes see nets that follow vdd, and fb_amp had run between supply-carrying tracks until the tracks were reordered), about 1.8 dB on the pass device (1.27 pF from its gate, which follows vdd, to vreg, and 3.3 pF from vdd to vreg over the plates), and up to 2 dB on the bias until ng got its own decap. Shielding the amplifier's first-stage nodes with a vss track and moving the pass device's vdd plate off the vreg lanes are the next steps; neither is drawn.

Slow settling when en returns to a charged rail
===============================================

The start-up aid fired only while the low-rail detector saw the rail below its trip point (about 0.55 to 0.58 V at ss_cold) and the second stage did not yet conduct. Power-down pulls o1 and md to vss, so when en came back while the rail still held more than the trip point, the aid stayed off. md sat near 0 V for about 0.4 us, o1 climbed at about 0.7 V/us on the folded legs' current into c1z, and the rail waited near its held level for about 1 us before it rose. The enable bench only enabled once from a discharged rail, and the startup bench ramps the supply with en tied high, so neither returned en to a charged rail.

With en taken low for 0.05 to 1.0 us after the rail had settled, the extracted core at ss_cold settled in 2.10 to 2.23 us after 0.15 to 0.65 us low (worst 2.227 us at code 31 after 0.6 us low, rail at 0.592 V when en returned), against 2 us. Returns after 0.7 us or more, with the rail below the trip point, settled in 1.50 to 1.87 us.

Fix: a latch (armed) is set while en is low and cleared once drive_off falls, that is once the second stage conducts about 200 to 250 uA (2.0 to 2.5 mA of load, a DC sweep of the extracted stability bench without mismatch). The aid now fires while drive_off is high and either the rail is low or armed is set, so it runs after every enable whatever charge the rail holds, and in regulation only the detector can fire it again. At ss_cold the same returns now settle in 0.47 to 1.53 us. The enable bench keeps the twenty returns of en, and settle_us is the worst of the first enable and every return. The stability bench prints the aid's switch gate at 4, 9 and 14 mA (aid_gate_pct), which is held at 90% of vdd or more at every corner and crossing.

Inner loop short of margin at -40 C and 1.98 V
==============================================

With every leaf drawn and extracted, the pass gate's wiring carried as 2 Ohm and the feeds between the leaves as the kit's metal resistors, the stability bench (``signoff sim``) gave 49.0 degrees and 8.8 dB at ss_cold_high_supply, 14 mA, code 0. The inner loop through Cc (gate break) crossed over there at 24.0 MHz, against 15.8 MHz at ss_cold, where it had 55.6 degrees and 9.6 dB. At the other end of the load range the outer loop (divider break) had 56.2 degrees at ff_hot and 54.8 at ff_hot_low_supply, both at 4 mA and code 0.

The inner loop's gain above the first stage's zero goes with the second stage's gm. The 200 um drive sat near weak inversion, so its gm grew almost as fast as the load current, and heavy load set the inner loop's crossover. At 4 mA the same loop crossed over at only 4 to 9 MHz, about twice the outer crossover, so the outer loop lost phase there. A larger zero resistor or a smaller Cc only moves the shortfall from one end to the other (see "Phase margin lost to the drawn core").

Fix
---

- The drive went from 200 to 80 um. It now runs in strong inversion at heavy load, so its gm grows with about the square root of the current, and the inner loop crosses over at 8 to 19 MHz at 14 mA.
- Cc went from 9.1 to 10.4 pF (67.4 to 72 um square). This lowers the outer crossover to 0.9 to 2.0 MHz at 4 mA and raises the inner loop's gain at light load.
- The zero resistor went from 2.75 to 3.1 kOhm (l 4.62 to 5.5 um), which puts the zero near 3 MHz and gives back margin at 4 mA.
- The lower outer crossover slows the rail after enable. So the start-up aid now lets go when the drive carries about 80 uA (a 1/160 copy, 0.5 um wide) instead of 50 uA, which saves about 0.1 us at ss_cold.

The stability bench before and after, on the extracted core, worst point over 4, 9 and 14 mA and codes 0, 16 and 31:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin before
     - Phase margin after
     - Gain margin before / after
     - Rejection at 10 MHz before / after
   * - ss_cold_high_supply
     - 49.02 (14 mA, code 0, 24.0 MHz)
     - 64.69 (14 mA, code 0, 19.4 MHz)
     - 8.82 / 11.91 dB
     - 31.29 / 29.30 dB
   * - ss_cold
     - 55.61 (14 mA, code 0, 15.8 MHz)
     - 68.58 (14 mA, code 0, 12.1 MHz)
     - 9.56 / 12.72 dB
     - 25.10 / 25.72 dB
   * - ss_hot
     - 63.98 (14 mA, code 0, 12.0 MHz)
     - 66.81 (4 mA, code 0, 1.23 MHz)
     - 12.40 / 15.88 dB
     - 23.55 / 24.72 dB
   * - ff_hot
     - 56.16 (4 mA, code 0, 2.28 MHz)
     - 59.42 (4 mA, code 0, 2.00 MHz)
     - 14.25 / 17.65 dB
     - 25.38 / 27.67 dB
   * - tt
     - 60.29 (14 mA, code 0, 14.7 MHz)
     - 69.17 (4 mA, code 0, 1.52 MHz)
     - 11.61 / 14.86 dB
     - 26.45 / 28.62 dB
   * - ff_hot_low_supply
     - 54.75 (4 mA, code 0, 2.16 MHz)
     - 57.98 (4 mA, code 0, 1.89 MHz)
     - 14.68 / 17.61 dB
     - 23.67 / 24.86 dB
   * - ss_cold_low_passives
     - 58.29 (4 mA, code 0, 2.29 MHz)
     - 60.87 (4 mA, code 0, 2.00 MHz)
     - 12.13 / 15.33 dB
     - 24.12 / 25.07 dB
   * - ff_hot_high_passives
     - 58.99 (14 mA, code 0, 13.7 MHz)
     - 70.57 (14 mA, code 0, 10.6 MHz)
     - 11.45 / 14.72 dB
     - 24.62 / 26.30 dB

The figures after are ``signoff sim ... stability`` runs of the drawn change (``signoff/shaper.toml`` for the locked corners, ``signoff/crossings.toml`` for the crossings). The figures before are ``signoff sim`` runs at ss_cold_high_supply, ss_cold, ff_hot, tt and ff_hot_low_supply, and at the other three corners ngspice runs of the decks that signoff wrote, which gave the same figures as ``signoff sim`` wherever both were run. Each rejection is the worst point of its corner. It rose by 0.6 to 2.3 dB everywhere except at ss_cold_high_supply, where it fell by 2.0 dB and is still the best of any corner. The enable bench gives 1.49, 1.56 and 1.65 us at ss_cold for codes 0, 16 and 31 (1.42, 1.46 and 1.54 us before), 0.52 to 0.75 us at ss_cold_high_supply, and at most 1.23 us at ss_hot, 1.07 us at tt and 0.60 us at ff_hot. Its largest fall of the rail after enable went from 6.3 to 4.4 mV at ss_cold_high_supply, code 31. The startup bench gives 0.025 to 0.081% at the five locked corners.

Trials
------

The sizes were chosen by running the stability and enable decks that signoff writes directly in ngspice, with sizes edited in the amplifier's extracted netlist, then drawn. A 120 um drive alone gave 62.7 degrees at ss_cold_high_supply but 53.0 at ff_hot_low_supply. A 22.5 uA tail with a 120 um drive gave at least 58.1 degrees everywhere, but 1.75 us of settling at ss_cold, code 31, with the later release and 2.0 us without it. An 11.6 pF Cc (76 um) with the 80 um drive gave 62 degrees at ff_hot_low_supply but 1.95 us of settling, with the aid letting go at 20 uA.

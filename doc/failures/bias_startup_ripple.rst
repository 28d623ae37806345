Bias start-up branch firing on supply ripple
============================================

At -40 C and 1.98 V the ripple row failed. The ripple bench without mismatch (extracted) gave 4.88 mV pp at the output at ss with high passives (ss_cold_high_supply), against the specification's 3 mV pp, while every locked corner and crossing had shown 1.95 mV pp at most.

The cause was the bias's start-up branch. Its sense node su was set by two currents of about the same size. A pfet of 1 by 8 um with the whole supply on its gate pulled su up, and an nfet of 1 by 1 um on ng, which sinks less than half the reference current, pulled it down. The pull-up grows about 2.7 times from 1.62 to 1.98 V and is strongest when cold, so at -40 C and 1.98 V it won. su then sat at about 0.6 V and swung about 0.8 V pp with the ripple, and the start-up device (xsu_kick) pulled pg down on every ripple peak. The reference ran at 10.7 to 14.9 uA there (the mended bias gives 6.7 to 11.4 uA with a 3% shorter resistor), and ng carried up to 61 mV pp. At the locked corners su sat at 0.13 to 0.16 V, so nothing showed there.

The bias bench now prints the start-up margin: the threshold of a copy of the start-up device on its own terminal voltages, less the peak of su over ten ripple periods (50 mV pp at 10 MHz on vdd, after 2 us). We ran it (extracted, no mismatch) on the landed bias and on the mended one at -40 C and 1.98 V over process and passives, and at the three corners of the bias's earlier rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - su peak, landed
     - margin, landed
     - ng ripple, landed
     - su peak, mended
     - margin, mended
     - ng ripple, mended
   * - tt, 1.8 V, 27 C
     - 158 mV
     - 457 mV
     - 2.0 mV pp
     - 3.0 mV
     - 612 mV
     - 2.0 mV pp
   * - ss_cold, 1.62 V, -40 C, high passives
     - 161 mV
     - 532 mV
     - 2.2 mV pp
     - 2.1 mV
     - 690 mV
     - 2.1 mV pp
   * - ff_hot, 1.98 V, 125 C, low passives
     - 133 mV
     - 380 mV
     - 2.0 mV pp
     - 3.7 mV
     - 509 mV
     - 2.0 mV pp
   * - tt, -40 C, 1.98 V
     - 931 mV
     - -259 mV
     - 39.3 mV pp
     - 4.8 mV
     - 667 mV
     - 1.9 mV pp
   * - ss, -40 C, 1.98 V, high passives
     - 1016 mV
     - -324 mV
     - 50.9 mV pp
     - 5.1 mV
     - 687 mV
     - 2.0 mV pp
   * - ss, -40 C, 1.98 V, low passives
     - 751 mV
     - -59 mV
     - 9.7 mV pp
     - 3.5 mV
     - 689 mV
     - 1.9 mV pp
   * - ff, -40 C, 1.98 V, low passives
     - 783 mV
     - -131 mV
     - 17.8 mV pp
     - 4.3 mV
     - 647 mV
     - 1.8 mV pp
   * - ff, -40 C, 1.98 V, high passives
     - 978 mV
     - -326 mV
     - 51.9 mV pp
     - 6.4 mV
     - 645 mV
     - 1.9 mV pp
   * - sf, -40 C, 1.98 V, high passives
     - 901 mV
     - -265 mV
     - 41.4 mV pp
     - 5.1 mV
     - 630 mV
     - 1.9 mV pp
   * - sf, -40 C, 1.98 V, low passives
     - 710 mV
     - -74 mV
     - 11.1 mV pp
     - 3.5 mV
     - 632 mV
     - 1.9 mV pp
   * - fs, -40 C, 1.98 V, high passives
     - 1088 mV
     - -379 mV
     - 61.0 mV pp
     - 6.3 mV
     - 702 mV
     - 1.9 mV pp
   * - fs, -40 C, 1.98 V, low passives
     - 920 mV
     - -212 mV
     - 30.0 mV pp
     - 4.2 mV
     - 704 mV
     - 1.9 mV pp

These are nominal figures. Over 30 mismatch seeds at each of these corners (the bias's configuration) su peaks at 7.4 mV at most and the margin is at least 500 mV, at ff_hot.

The branch now compares currents of very different sizes. The pull-up is 0.42 by 8 um and sources at most 2.4 uA (fs or ff, -40 C, 1.98 V). The pull-down is two fingers of 4 by 0.5 um on ng, and each sinks at least 1.6 times the reference current in saturation. Where the reference is least (high resistors, -40 C) that is 20 uA or more, so the pull-down stays in triode and holds su within a few millivolts of vss. Its level no longer follows the supply, because the ratio of the two currents stays near 20 or more. Over both passives, every process, -40, 27 and 125 C and 1.62, 1.8 and 1.98 V (90 points, schematic) su peaked at 6.4 mV under the ripple and the margin was at least 491 mV.

A stronger pull-down releases the start-up device at a lower reference current, so start-up from zero current was shown again. The bias alone with its loads, on a 100 us supply ramp from 0 V (a second deck of the bias's configuration), reaches its operating point to within 1e-5 % at all twelve corners of that configuration (extracted) and at 60 points of process, passives, temperature and 1.62 or 1.98 V (schematic). With the start-up device removed, the same deck stays at zero current and reads 100 %. The startup bench of the whole analog part (extracted, one run at a time) gave a rail error of 0.0127 % at tt, 0.0143 % at ss_cold, 0.0124 % at ss_hot, 0.0087 % at ff_hot and 0.0090 % at ss_cold_high_supply, against 1 %.

With the start-up device off, the lowest mismatch seeds at ss_cold are no longer propped up by it. On the schematic's seeds ibias2 fell to 5.06 uA there, so the source resistor was shortened from 17.5 to 17.0 um. That centres the extracted seeds of ss_cold and ff_hot in the 5.4 to 19.9 uA range (5.77 to 18.94 uA), but the schematic's seeds still reach 5.27 uA at ss_cold. The range holds about two sigma of mismatch at each end, so it rests on the particular seeds.

The ripple bench without mismatch (extracted), before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_mvpp, landed
     - ripple_mvpp, mended
     - rail ripple, landed
     - rail ripple, mended
   * - ss_cold_high_supply
     - 4.883
     - 0.827
     - 9.28 mV pp
     - 1.57 mV pp
   * - tt
     - 1.053
     - 1.060
     - 1.95 mV pp
     - 1.96 mV pp

At tt the ripple rose by 0.006 mV pp, because the sinks now carry 4% more current.

Bias current spread at the ends of the ranges
=============================================

The bias's current rows failed at the two corners where the reference current is least and greatest over the specification's ranges. The bias bench (extracted, 30 seeds) gave 5.31 uA at ff, -40 C, 1.62 V with high passives and 21.07 uA at ss, 125 C, 1.98 V with low passives, against 5.4 to 19.9 uA. The range allows a ratio of 3.69 between its ends and the seeds spread 3.97.

Cause
-----

The current followed the supply. Without mismatch (extracted) it rose 10.2% from 1.62 to 1.98 V at ff, -40 C with high passives. The drain of the mirror's output side (xmp_o, on ng) and the drains of the k devices and the sinks follow vdd, while the diodes' drains do not. An error in the PMOS mirror's ratio is tripled by the loop (the reference moves by twice the ratio's error and the sinks copy the ratio once more), so the mirror's channel-length modulation at L 1 um dominated. The same small mirror (W 40 um, L 1 um) also gave the largest share of mismatch, about 7% of the current (one sigma) at the low end.

A cascode does not fit. At ss, -40 C, 1.62 V pg sits at 0.46 V and ng at 0.77 V (schematic). A PMOS cascode on xmp_o would need its gate about two source-gate voltages under vdd, which is below vss. An NMOS cascode on the k devices with its gate on ng would leave them in triode. Holding the drains of the mirror's two sides at the same voltage needs one of these.

Fix
---

Longer devices. We swept the PMOS mirror's L at W/L 30 with the NMOS at L 4 um (schematic, ff, -40 C, high passives, no mismatch). The rise from 1.62 to 1.98 V is least at L 4 um and grows again beyond it, because the models give the pfet a lower output resistance at longer L.

.. list-table::
   :header-rows: 1

   * - PMOS L
     - 2 um
     - 3 um
     - 4 um
     - 5 um
     - 6 um
     - 8 um
   * - rise of ibias1, 1.62 to 1.98 V
     - 5.9%
     - 5.4%
     - 5.2%
     - 7.1%
     - 8.3%
     - 9.9%

The NMOS gains less past L 4 um (5.2% at 4 um, 4.7% at 5 um and 4.3% at 8 um, with the PMOS at W 120 um and L 4 um). The bias now has:

- xmp_d and xmp_o at W 80 um and L 4 um, four fingers of 20 um each. W/L 20 keeps pg at 0.39 V or more at ss, -40 C, 1.62 V.
- xmn_d, xmn_k1 to xmn_k4, xout1 and xout2 at W 8 um and L 4 um, the same W/L as before.
- the source resistor at 17.1 um (17.0 um before), which centres the seeds of both ends in the range.

The 20 um PMOS fingers put the bottom of the row 21 um from the rail's n-tap, past the latch-up distance (LU.3, 15 um), so a second n-tap runs under the row. The cell grew from 66.37 by 37.90 um to 89.12 by 53.20 um.

Results
-------

Supply sensitivity, extracted, no mismatch (the bias bench with ``--samples 0 --at vdd=1.62,1.8,1.98``), ibias1:

.. list-table::
   :header-rows: 1

   * - Corner
     - before, 1.62 V
     - before, 1.98 V
     - rise
     - after, 1.62 V
     - after, 1.98 V
     - rise
   * - tt, 27 C
     - 9.80 uA
     - 10.61 uA
     - 8.2%
     - 9.80 uA
     - 10.21 uA
     - 4.1%
   * - ff, -40 C, high passives
     - 6.09 uA
     - 6.71 uA
     - 10.2%
     - 6.20 uA
     - 6.52 uA
     - 5.2%
   * - ss, 125 C, low passives
     - 17.52 uA
     - 18.83 uA
     - 7.5%
     - 17.30 uA
     - 17.93 uA
     - 3.7%

Over the bias's fourteen corners with 30 seeds each (``signoff sim signoff/bias.toml bias``, extracted) the sinks now run from 5.80 to 18.64 uA, with 7.5% left at the low end and 6.8% at the high end. The seed-to-seed sigma fell from 7.1% to 3.2% of the current at the low end. The schematic's seeds at the same two corners give 5.76 to 18.66 uA. A schematic sweep of 90 points (every process, both passives, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V, no mismatch) still puts the least current at ff, -40 C, 1.62 V with high passives (6.21 uA) and the greatest at ss, 125 C, 1.98 V with low passives (17.85 uA).

The larger core lowered ng by about 25 mV, so each finger of the start-up pull-down now sinks 1.0 to 1.15 times the reference when cold, against 1.6 before. su peaks at 9.7 mV under the ripple and the start-up margin is at least 500 mV (at ff_hot), as before. The bias_startup deck reaches its operating point to within 3e-5 % at all fourteen corners (extracted).

The whole analog part's startup bench (extracted, one run a corner), and the enable and ripple benches:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Figure
     - Before
     - After
   * - startup, tt
     - rail error
     - 0.0127 %
     - 0.0060 %
   * - startup, ss_cold
     - rail error
     - 0.0143 %
     - 0.0081 %
   * - startup, ss_hot
     - rail error
     - 0.0124 %
     - 0.0029 %
   * - startup, ff_hot
     - rail error
     - 0.0087 %
     - 0.0021 %
   * - startup, ss_cold_high_supply
     - rail error
     - 0.0090 %
     - 0.0033 %
   * - enable, tt, codes 0, 16 and 31
     - settling
     - not run
     - 0.78 to 0.91 us
   * - enable, ss_cold_high_supply, codes 0, 16 and 31
     - settling
     - not run
     - 1.07 to 1.19 us
   * - ripple, ss_cold_high_supply, no mismatch
     - ripple_mvpp
     - 0.827 mV pp
     - 0.901 mV pp
   * - ripple, ss_cold_high_supply, no mismatch
     - rail ripple
     - 1.57 mV pp
     - 1.71 mV pp

The limits are 1% for the rail error, 2 us for settling and 3 mV pp for ripple_mvpp. The output ripple holds no start-up switching: its second harmonic is 0.0055 mV pp and its third 0.0001 mV pp, against 0.901 mV pp at 10 MHz. It rose by 9%. The drawn ng now couples 26 fF to vdd and pg (14 fF before), though ng's own ripple in the bias bench fell from 2.0 to 1.6 mV pp at this corner. The cause of the rise was not traced. The stability bench was not run again, and the ripple bench was run without mismatch only.

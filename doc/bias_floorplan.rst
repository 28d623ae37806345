Floorplan of the bias
=====================

The bias (``bias``) is a constant-gm reference. A PMOS mirror on vdd sits over an NMOS pair of 1 to 4 with the source resistor on the wide side, two copies of the NMOS diode sink 10 uA each from the regulator (ibias1 and ibias2), and a start-up branch and power-down switches complete it. It is drawn by ``layout/bias.py``. The current is set by the resistor and by the matching of the pair and of the mirror, so those parts get the layout's care, and the rest is small logic beside them.

The cell is 89.12 um by 53.20 um (4741 um2 as drawn; signoff counts 4759 um2 with the n-well's overhang). The mirror and the NMOS core are long devices (L 4 um), because the current must hold still over the supply range (see Rows), and they take most of it.

Placement
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Placement
   * - NMOS core
     - xmn_d, xmn_k1 to xmn_k4, xout1, xout2 (W 8 um, L 4 um each) and two dummies
     - one unit cell in an array of nine along one row, in the order ``X k1 k2 o1 d o2 k3 k4 X``, so that the four k devices have their centroid on the diode and each sink sits next to it
   * - PMOS mirror
     - xmp_d and xmp_o (W 80 um, L 4 um, 4 fingers of 20 um each) and two dummies
     - one finger cell in an array of ten, ``X A B B A A B B A X`` (A the diode, B the output), with both centroids at the middle
   * - source resistor
     - xrs, res_high_po 0.69 um wide, l 17.1 um, and a dummy segment on each side
     - one segment cell in an array of three below the NMOS row, all along x; the dummies are tied to vss
   * - enable, start-up, power-down
     - eight small devices, the start-up pull-down drawn as two fingers
     - to the right of the matched rows, NMOS in the NMOS row and PMOS in the PMOS row
   * - ng decap
     - xdec_ng, NMOS W 30 um, L 5 um, 1.3 pF at tt
     - one cell in an array of six below the resistor, on its own vss strip, its gate row joined to ng on met2 at the left edge

Every device of the matched rows has the same neighbours on both sides. The dummies are listed in the schematic as tied-off instances (gate, source and drain on their rail), since LVS matches the layout as drawn.

Magic extracts a 0.69 um p+ poly segment as the fixed-width model ``sky130_fd_pr__res_high_po_0p69`` with l equal to the drawn body plus 0.16 um. So the schematic names that model and the body is drawn 16.94 um long. At every corner the schematic gives the same currents with it as with the generic model at w 0.69 um.

Routing
-------

The decap was added once the drawn bias was in the regulator (see the last section). Sources run down to the vss rail and up to the vdd rail on met1, except the k devices' sources, which stop on a met2 track (ns). The resistor's ns head is under the diode, the centre of the k sources, so both outer k devices see the same strap. Gates and drains meet on seven met2 tracks in the channel between the rows. The NMOS gate track (ng) is the lowest and the PMOS gate track (pg) the highest, over the n-well. The PMOS side's ng track is kept off the n-well and one free track away from pg, because ng should see only vss, as in the schematic. The small devices use the middle tracks for en, en_b and su.

The PMOS fingers are 20 um tall, so their lower ends lie 21 um from the n-tap under the vdd rail, past the kit's latch-up distance of 15 um (LU.3). A second n-tap therefore runs the whole width under the PMOS row, between the gate pads and the pg track. It is strapped on li1 only, because every PMOS drain and gate crosses it on met1, and it takes vdd through both PMOS dummies and a met1 strap at the right edge.

Every branch carries 10 to 20 uA, so minimum-width metal is enough for current. The script prints the ns strap from each outer k source to the resistor:

.. list-table::
   :header-rows: 1

   * - Path
     - Run and cuts
     - Resistance
   * - xmn_k1 source to the resistor's head
     - 16.5 um of 0.4 um met2, a via at each end
     - 14.2 ohm
   * - xmn_k4 source to the resistor's head
     - the same
     - 14.2 ohm

The resistor is about 8.8 kOhm (17.1 um at 491 ohm/um and 390 ohm of ends). The current goes as the inverse square of the source resistance, so 14 ohm in series moves it by about 0.3%, the same for all four k devices. ``tests/test_leaf_layouts.py`` checks the printed figure against a hand figure.

Start-up
--------

With no reference current ng is at vss, so the start-up pull-down (xsu_n) is off and the pull-up (xsu_p) lifts su to vdd. The start-up device (xsu_kick) then pulls pg down until the reference runs. Once it runs, xsu_n must hold su well below xsu_kick's threshold at every corner and under supply ripple. The two currents are therefore sized far apart. xsu_p (0.42 by 8 um, gate on en_b) sources at most 2.4 uA, at fast PMOS, -40 C and 1.98 V. xsu_n (two fingers of 4 by 0.5 um on ng) sinks 1.0 to 1.15 times the reference current in each finger when cold (1.4 times at tt), 11 uA or more where the reference is least. So xsu_n stays in triode and su sits a few millivolts above vss. Each finger sank 1.6 times the reference with the earlier L 2 um core, whose ng sat about 25 mV higher.

The first branch had a 1 by 8 um pull-up against one 1 by 1 um pull-down, two currents of about the same size. At -40 C and 1.98 V su rose to 0.6 V and the start-up device fed pg on every ripple peak, which failed the ripple row (see the failure note on the start-up branch firing on supply ripple). That branch also turned back on below about 5.4 uA at ss_cold and held the lowest mismatch seeds there. The mended branch releases far below any operating current, so the seeds now fall where mismatch puts them.

The bias bench prints the margin: the threshold of a copy of xsu_kick on its own terminal voltages, less the peak of su over ten periods of 50 mV pp at 10 MHz on vdd, after 2 us of settling. It also prints ng's ripple, the bias's own rejection. A second deck (bias_startup) ramps vdd from 0 V over 100 us and compares the final current with the operating point, to show that the reference leaves its zero-current state by itself.

Rows
----

``benches/bias.sp`` enables the bias on the corner's vdd and loads each output with the PMOS diode that it drives in ``ldo_amp`` (xbias1_d, W 20 um and L 1 um, and xbias2_d, W 40 um and L 4 um). It prints the two currents, then runs the ripple transient. Every row runs at tt, ss_cold and ff_hot, at nine corners at -40 C and 1.98 V (tt, and ss, ff, sf and fs with high and with low passives), where the pull-up is strongest, and at the two ends of the reference current over the specification's ranges (ff, -40 C, 1.62 V with high passives and ss, 125 C, 1.98 V with low passives). Mismatch matters here: the seeds spread the current by about 3% (one sigma), and the error lies in the shared core, so it moves both outputs together.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - bias_ibias1, bias_ibias2
     - each sink current, 30 seeds
     - 5.4 to 19.9 uA
   * - bias_startup_margin
     - su_margin_mv, 30 seeds
     - at least 300 mV
   * - bias_ng_ripple
     - ng_ripple_mvpp, 30 seeds
     - at most 5 mV pp
   * - bias_startup
     - startup_error_pct, nominal
     - at most 1%

The current limits come from the regulator. We ran its enable and stability benches (schematic) with the bias's resistor scaled so that the current stood at each end of the range. At ss_cold and 5.43 uA the rail settled in 1.85 us against the row's 2 us, and the phase margin was 57.2 degrees. At ff_hot and 19.96 uA the phase margin was 55.9 degrees (56.5 degrees at the nominal current). So both currents must stay between 5.4 and 19.9 uA.

The range allows a ratio of 3.69 between its ends. Without mismatch, process, passives, temperature and supply take 2.87 of it (schematic, 3.01 with the earlier core), and mismatch must fit in the rest at both ends. This sets the core's sizes. The output side of the PMOS mirror and the k devices have their drains on nodes that follow vdd, while the diodes do not. The loop triples an error in the mirror's ratio, so with the mirror at L 1 um the current rose 10% from 1.62 to 1.98 V, and the small mirror gave 7% of mismatch (one sigma) at the low end. A cascode does not fit at 1.62 V, because the PMOS threshold is near 1 V. So the mirror is at L 4 um, where the models give the pfet its best output resistance (it gets worse again at 5 to 8 um), and the NMOS core and sinks are at L 4 um too. The supply's effect halved (see the failure note on the bias current spread at the ends of the ranges):

.. list-table::
   :header-rows: 1

   * - Corner (extracted, no mismatch)
     - ibias1 at 1.62 V
     - ibias1 at 1.98 V
     - rise, L 1 um mirror
   * - tt, 27 C
     - 9.80 uA
     - 10.21 uA (4.1%)
     - 8.2%
   * - ff, -40 C, high passives
     - 6.20 uA
     - 6.52 uA (5.2%)
     - 10.2%
   * - ss, 125 C, low passives
     - 17.30 uA
     - 17.93 uA (3.7%)
     - 7.5%

The resistor (17.1 um) centres the seeds of the two ends in the range. From ``signoff sim signoff/bias.toml bias`` (extracted layout, 30 seeds at each corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias1 over the seeds
     - ibias2 over the seeds
     - ibias1 less ibias2, sigma
     - su peak
     - margin
     - ng ripple
   * - tt, 1.8 V, 27 C
     - 9.53 to 10.48 uA (sigma 0.26 uA)
     - 9.57 to 10.45 uA
     - 0.8%
     - 3.7 mV
     - 603 mV
     - 1.66 mV pp
   * - ss_cold, 1.62 V, -40 C
     - 6.20 to 6.97 uA (sigma 0.20 uA)
     - 6.23 to 6.95 uA
     - 1.1%
     - 3.0 mV
     - 681 mV
     - 1.80 mV pp
   * - ff_hot, 1.98 V, 125 C
     - 15.81 to 17.07 uA (sigma 0.36 uA)
     - 15.79 to 17.01 uA
     - 0.5%
     - 4.2 mV
     - 500 mV
     - 1.65 mV pp
   * - tt, -40 C, 1.98 V
     - 7.68 to 8.60 uA
     - 7.73 to 8.59 uA
     - 1.0%
     - 6.9 mV
     - 657 mV
     - 1.55 mV pp
   * - ss, -40 C, 1.98 V, high passives
     - 6.53 to 7.33 uA
     - 6.58 to 7.32 uA
     - 1.1%
     - 7.7 mV
     - 677 mV
     - 1.59 mV pp
   * - ss, -40 C, 1.98 V, low passives
     - 10.24 to 11.40 uA
     - 10.29 to 11.38 uA
     - 0.9%
     - 4.9 mV
     - 680 mV
     - 1.59 mV pp
   * - ff, -40 C, 1.98 V, low passives
     - 9.51 to 10.62 uA
     - 9.57 to 10.59 uA
     - 0.9%
     - 5.9 mV
     - 638 mV
     - 1.51 mV pp
   * - ff, -40 C, 1.98 V, high passives
     - 6.12 to 6.87 uA
     - 6.16 to 6.87 uA
     - 1.1%
     - 9.4 mV
     - 634 mV
     - 1.52 mV pp
   * - sf, -40 C, 1.98 V, high passives
     - 6.21 to 6.99 uA
     - 6.26 to 6.98 uA
     - 1.1%
     - 7.3 mV
     - 620 mV
     - 1.57 mV pp
   * - sf, -40 C, 1.98 V, low passives
     - 9.70 to 10.83 uA
     - 9.76 to 10.81 uA
     - 0.9%
     - 4.7 mV
     - 623 mV
     - 1.55 mV pp
   * - fs, -40 C, 1.98 V, high passives
     - 6.43 to 7.21 uA
     - 6.47 to 7.21 uA
     - 1.1%
     - 9.7 mV
     - 691 mV
     - 1.54 mV pp
   * - fs, -40 C, 1.98 V, low passives
     - 10.04 to 11.18 uA
     - 10.09 to 11.16 uA
     - 0.9%
     - 6.0 mV
     - 694 mV
     - 1.54 mV pp
   * - ff, -40 C, 1.62 V, high passives
     - 5.80 to 6.54 uA (sigma 0.20 uA)
     - 5.84 to 6.53 uA
     - 1.1%
     - 3.8 mV
     - 640 mV
     - 1.67 mV pp
   * - ss, 125 C, 1.98 V, low passives
     - 17.29 to 18.64 uA (sigma 0.39 uA)
     - 17.23 to 18.55 uA
     - 0.5%
     - 3.2 mV
     - 541 mV
     - 1.75 mV pp

So both sinks stay between 5.80 and 18.64 uA, with 7.5% left at the low end and 6.8% at the high end. After the 100 us ramp every corner reaches its operating point to within 3e-5 %.

Without mismatch the extracted netlist gives 10.02 uA at tt, 6.60 uA at ss_cold and 16.42 uA at ff_hot on ibias1 (ibias2 about 0.3% lower, because its diode load holds its drain at another voltage). The schematic gives 10.02, 6.56 and 16.49 uA. The schematic's seeds, which draw the mismatch differently, run from 5.76 to 18.66 uA at the two ends.

Of 90 points of the specification's ranges (every process, both passives, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V, schematic, no mismatch), the current is least at ff, -40 C, 1.62 V with high passives (6.21 uA) and greatest at ss, 125 C, 1.98 V with low passives (17.85 uA). These are the last two corners of the rows.

At ss, -40 C, 1.62 V the sinks keep their headroom. ibias2's drain sits 0.35 V above vss under the regulator's W 40 um, L 4 um diode, against 0.12 V of saturation voltage, and pg leaves the k devices 0.33 V (schematic).

In the regulator
----------------

The figures in the first table and the two paragraphs after it were run with the earlier core (mirror at L 1 um, NMOS at L 2 um) and were not repeated with the L 4 um core. One run of the stability bench at tt (``signoff sim signoff/shaper.toml stability --corner tt``) with the bias's schematic, and once with a scratch copy of the configuration that gives the bias its layout keys. The first column is the schematic before the decap was added.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, no decap
     - Extracted, no decap
     - Schematic
     - Extracted
   * - phase margin, lowest of nine (14 mA, code 0)
     - 60.98 degrees
     - 60.98 degrees
     - 60.98 degrees
     - 60.98 degrees
   * - phase margin, highest of nine (4 mA, code 31)
     - 68.96 degrees
     - 68.96 degrees
     - 68.96 degrees
     - 68.96 degrees
   * - gain margin, lowest (14 mA, code 0)
     - 12.30 dB
     - 12.30 dB
     - 12.30 dB
     - 12.30 dB
   * - rejection of vdd at 10 MHz, over the nine
     - 29.31 to 31.83 dB
     - 27.43 to 31.43 dB
     - 30.85 to 31.81 dB
     - 31.24 to 33.08 dB

The margins do not move, because the currents at tt do not. The rejection did. The drawn ng net couples to vdd (6.8 fF) and to pg (7.2 fF), mostly through the gate and drain strips inside the devices. The schematic's estimate had 10 fF to vss only, so vdd ripple reached the sinks' gates. The 1.3 pF decap on ng takes that back (see the failure note on supply rejection through the drawn bias).

The ripple bench at tt (30 seeds, the specification's row) gave 0.66 to 0.79 mV pp at the output and 1.23 to 1.45 mV pp on the rail with the schematic bias before the decap, 0.92 to 0.98 and 1.70 to 1.81 mV pp with the drawn bias before the decap, and 0.55 to 0.71 and 1.01 to 1.30 mV pp with the drawn bias and its decap. With the decap the enable bench at ss_cold (schematic) settles in 1.46 to 1.57 us, against 1.50 to 1.61 us before.

With the L 4 um core the drawn ng couples 10.9 fF to vdd and 15.4 fF to pg. The regulator's benches were run once each with the extracted bias, one at a time:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - Result
     - Limit
   * - startup
     - tt, ss_cold, ss_hot, ff_hot, ss_cold_high_supply
     - rail error after the ramp
     - 0.0060, 0.0081, 0.0029, 0.0021 and 0.0033 %
     - 1%
   * - enable (codes 0, 16 and 31)
     - tt
     - settling
     - 0.78 to 0.91 us
     - 2 us
   * - enable (codes 0, 16 and 31)
     - ss_cold_high_supply
     - settling
     - 1.07 to 1.19 us
     - 2 us
   * - ripple, no mismatch
     - ss_cold_high_supply
     - ripple_mvpp (second and third harmonics)
     - 0.901 mV pp (0.0055 and 0.0001 mV pp)
     - 3 mV pp

The ripple was 0.827 mV pp with the earlier core, and the rail's ripple rose from 1.57 to 1.71 mV pp. The other corners of the regulator's benches, its stability bench and its ripple bench with mismatch were not run with this core. Density and antenna rules were not run.

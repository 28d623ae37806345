Floorplan of the bias
=====================

The bias (``bias``) is a constant-gm reference. A PMOS mirror on vdd sits over an NMOS pair of 1 to 4 with the source resistor on the wide side, two copies of the NMOS diode sink 10 uA each from the regulator (ibias1 and ibias2), and a start-up branch and power-down switches complete it. It is drawn by ``layout/bias.py``. The current is set by the resistor and by the matching of the pair and of the mirror, so those parts get the layout's care, and the rest is small logic beside them.

The cell is 66.37 um by 37.90 um (2515 um2 as drawn; signoff counts 2529 um2 with the n-well's overhang).

Placement
---------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Placement
   * - NMOS core
     - xmn_d, xmn_k1 to xmn_k4, xout1, xout2 (W 4 um, L 2 um each) and two dummies
     - one unit cell in an array of nine along one row, in the order ``X k1 k2 o1 d o2 k3 k4 X``, so that the four k devices have their centroid on the diode and each sink sits next to it
   * - PMOS mirror
     - xmp_d and xmp_o (W 40 um, L 1 um, 4 fingers of 10 um each) and two dummies
     - one finger cell in an array of ten, ``X A B B A A B B A X`` (A the diode, B the output), with both centroids at the middle
   * - source resistor
     - xrs, res_high_po 0.69 um wide, l 17.0 um, and a dummy segment on each side
     - one segment cell in an array of three below the NMOS row, all along x; the dummies are tied to vss
   * - enable, start-up, power-down
     - eight small devices, the start-up pull-down drawn as two fingers
     - to the right of the matched rows, NMOS in the NMOS row and PMOS in the PMOS row
   * - ng decap
     - xdec_ng, NMOS W 30 um, L 5 um, 1.3 pF at tt
     - one cell in an array of six below the resistor, on its own vss strip, its gate row joined to ng on met2 at the left edge

Every device of the matched rows has the same neighbours on both sides. The dummies are listed in the schematic as tied-off instances (gate, source and drain on their rail), since LVS matches the layout as drawn.

Magic extracts a 0.69 um p+ poly segment as the fixed-width model ``sky130_fd_pr__res_high_po_0p69`` with l equal to the drawn body plus 0.16 um. So the schematic names that model and the body is drawn 16.84 um long. At every corner the schematic gives the same currents with it as with the generic model at w 0.69 um.

Routing
-------

The decap was added once the drawn bias was in the regulator (see the last section). Sources run down to the vss rail and up to the vdd rail on met1, except the k devices' sources, which stop on a met2 track (ns). The resistor's ns head is under the diode, the centre of the k sources, so both outer k devices see the same strap. Gates and drains meet on seven met2 tracks in the channel between the rows. The NMOS gate track (ng) is the lowest and the PMOS gate track (pg) the highest, over the n-well. The PMOS side's ng track is kept off the n-well and one free track away from pg, because ng should see only vss, as in the schematic. The small devices use the middle tracks for en, en_b and su.

Every branch carries 10 to 20 uA, so minimum-width metal is enough for current. The script prints the ns strap from each outer k source to the resistor:

.. list-table::
   :header-rows: 1

   * - Path
     - Run and cuts
     - Resistance
   * - xmn_k1 source to the resistor's head
     - 10.5 um of 0.4 um met2, a via at each end
     - 12.3 ohm
   * - xmn_k4 source to the resistor's head
     - the same
     - 12.3 ohm

The resistor is about 8.7 kOhm (17.0 um at 491 ohm/um and 390 ohm of ends). The current goes as the inverse square of the source resistance, so 12 ohm in series moves it by about 0.3%, the same for all four k devices. ``tests/test_leaf_layouts.py`` checks the printed figure against a hand figure.

Start-up
--------

With no reference current ng is at vss, so the start-up pull-down (xsu_n) is off and the pull-up (xsu_p) lifts su to vdd. The start-up device (xsu_kick) then pulls pg down until the reference runs. Once it runs, xsu_n must hold su well below xsu_kick's threshold at every corner and under supply ripple. The two currents are therefore sized far apart. xsu_p (0.42 by 8 um, gate on en_b) sources at most 2.4 uA, at fast PMOS, -40 C and 1.98 V. xsu_n (two fingers of 4 by 0.5 um on ng) sinks at least 1.6 times the reference current in each finger, 20 uA or more where the reference is least. So xsu_n stays in triode and su sits a few millivolts above vss.

The first branch had a 1 by 8 um pull-up against one 1 by 1 um pull-down, two currents of about the same size. At -40 C and 1.98 V su rose to 0.6 V and the start-up device fed pg on every ripple peak, which failed the ripple row (see the failure note on the start-up branch firing on supply ripple). That branch also turned back on below about 5.4 uA at ss_cold and held the lowest mismatch seeds there. The mended branch releases far below any operating current, so the seeds now fall where mismatch puts them.

The bias bench prints the margin: the threshold of a copy of xsu_kick on its own terminal voltages, less the peak of su over ten periods of 50 mV pp at 10 MHz on vdd, after 2 us of settling. It also prints ng's ripple, the bias's own rejection. A second deck (bias_startup) ramps vdd from 0 V over 100 us and compares the final current with the operating point, to show that the reference leaves its zero-current state by itself.

Rows
----

``benches/bias.sp`` enables the bias on the corner's vdd and loads each output with the PMOS diode that it drives in ``ldo_amp`` (xbias1_d, W 20 um and L 1 um, and xbias2_d, W 40 um and L 4 um). It prints the two currents, then runs the ripple transient. Every row runs at tt, ss_cold and ff_hot and at nine corners at -40 C and 1.98 V (tt, and ss, ff, sf and fs with high and with low passives), where the pull-up is strongest and the reference least. Mismatch matters here: the seeds spread the current by 6 to 8% (one sigma), and the error lies in the shared core, so it moves both outputs together.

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

Once the start-up branch stopped holding the low seeds, the schematic's seeds at ss_cold reached 5.06 uA with the 17.5 um resistor. The resistor was shortened to 17.0 um, which centres the extracted seeds of ss_cold and ff_hot in the range. From ``signoff run signoff/bias.toml`` (extracted layout, 30 seeds at each corner):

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
     - 9.14 to 11.38 uA (sigma 0.59 uA)
     - 9.14 to 11.59 uA
     - 2.2%
     - 3.2 mV
     - 604 mV
     - 2.02 mV pp
   * - ss_cold, 1.62 V, -40 C
     - 5.77 to 7.60 uA (sigma 0.47 uA)
     - 5.78 to 7.72 uA
     - 3.1%
     - 2.4 mV
     - 682 mV
     - 2.12 mV pp
   * - ff_hot, 1.98 V, 125 C
     - 15.39 to 18.70 uA (sigma 0.84 uA)
     - 15.41 to 18.94 uA
     - 1.4%
     - 4.0 mV
     - 500 mV
     - 1.99 mV pp
   * - tt, -40 C, 1.98 V
     - 7.40 to 9.69 uA
     - 7.44 to 9.85 uA
     - 2.8%
     - 5.4 mV
     - 659 mV
     - 1.92 mV pp
   * - ss, -40 C, 1.98 V, high passives
     - 6.37 to 8.32 uA
     - 6.39 to 8.47 uA
     - 3.0%
     - 5.8 mV
     - 679 mV
     - 1.98 mV pp
   * - ss, -40 C, 1.98 V, low passives
     - 9.91 to 12.99 uA
     - 9.96 to 13.24 uA
     - 2.4%
     - 3.9 mV
     - 681 mV
     - 1.95 mV pp
   * - ff, -40 C, 1.98 V, low passives
     - 9.04 to 11.88 uA
     - 9.09 to 12.08 uA
     - 2.6%
     - 4.9 mV
     - 639 mV
     - 1.85 mV pp
   * - ff, -40 C, 1.98 V, high passives
     - 5.88 to 7.68 uA
     - 5.89 to 7.83 uA
     - 3.1%
     - 7.4 mV
     - 636 mV
     - 1.88 mV pp
   * - sf, -40 C, 1.98 V, high passives
     - 5.92 to 7.76 uA
     - 5.94 to 7.92 uA
     - 3.1%
     - 5.9 mV
     - 622 mV
     - 1.92 mV pp
   * - sf, -40 C, 1.98 V, low passives
     - 9.17 to 12.07 uA
     - 9.22 to 12.29 uA
     - 2.5%
     - 3.9 mV
     - 624 mV
     - 1.89 mV pp
   * - fs, -40 C, 1.98 V, high passives
     - 6.31 to 8.22 uA
     - 6.33 to 8.37 uA
     - 3.0%
     - 7.2 mV
     - 693 mV
     - 1.94 mV pp
   * - fs, -40 C, 1.98 V, low passives
     - 9.77 to 12.77 uA
     - 9.82 to 13.00 uA
     - 2.5%
     - 4.8 mV
     - 696 mV
     - 1.91 mV pp

After the 100 us ramp every corner reaches its operating point to within 1e-5 %.

Without mismatch the extracted netlist gives 10.22 uA at tt, 6.62 uA at ss_cold and 16.96 uA at ff_hot on ibias1 (ibias2 about 0.5% lower, because its diode load holds its drain at another voltage). The schematic gives 10.22, 6.52 and 17.11 uA. The range holds only about two sigma of mismatch at each end. The extracted seeds leave 0.37 uA at ss_cold and 0.96 uA at ff_hot, but the schematic's seeds, which draw the mismatch differently, reach 5.27 uA on ibias2 at ss_cold and 18.99 uA at ff_hot. No single resistor puts both of the schematic's ends inside the range with 1% to spare.

Of 90 points of the specification's ranges (every process, both passives, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V, schematic), the current is least at ff, -40 C, 1.62 V with high passives (6.19 uA without mismatch) and greatest at ss, 125 C, 1.98 V with low passives (18.67 uA). Neither is a corner of these rows. The schematic's 30 seeds reach 5.00 uA at the first and 20.73 uA at the second, both outside the range.

In the regulator
----------------

One run of the stability bench at tt (``signoff sim signoff/shaper.toml stability --corner tt``) with the bias's schematic, and once with a scratch copy of the configuration that gives the bias its layout keys. The first column is the schematic before the decap was added.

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

The other corners of the regulator's benches were not run with the drawn bias. Density and antenna rules were not run.

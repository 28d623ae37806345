Floorplan of the bias
=====================

The bias (``bias``) is a constant-gm reference. A PMOS mirror on vdd sits over an NMOS pair of 1 to 4 with the source resistor on the wide side, two copies of the NMOS diode sink 10 uA each from the regulator (ibias1 and ibias2), and a start-up branch and power-down switches complete it. It is drawn by ``layout/bias.py``. The current is set by the resistor and by the matching of the pair and of the mirror, so those parts get the layout's care, and the rest is small logic beside them.

The cell is 64.19 um by 37.90 um (2433 um2 as drawn; signoff counts 2446 um2 with the n-well's overhang).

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
     - xrs, res_high_po 0.69 um wide, l 17.5 um, and a dummy segment on each side
     - one segment cell in an array of three below the NMOS row, all along x; the dummies are tied to vss
   * - enable, start-up, power-down
     - eight small devices
     - to the right of the matched rows, NMOS in the NMOS row and PMOS in the PMOS row
   * - ng decap
     - xdec_ng, NMOS W 30 um, L 5 um, 1.3 pF at tt
     - one cell in an array of six below the resistor, on its own vss strip, its gate row joined to ng on met2 at the left edge

Every device of the matched rows has the same neighbours on both sides. The dummies are listed in the schematic as tied-off instances (gate, source and drain on their rail), since LVS matches the layout as drawn.

Magic extracts a 0.69 um p+ poly segment as the fixed-width model ``sky130_fd_pr__res_high_po_0p69`` with l equal to the drawn body plus 0.16 um. So the schematic names that model and the body is drawn 17.34 um long. At every corner the schematic gives the same currents with it as with the generic model at w 0.69 um.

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

The resistor is about 9 kOhm (17.5 um at 491 ohm/um and 390 ohm of ends). The current goes as the inverse square of the source resistance, so 12 ohm in series moves it by about 0.3%, the same for all four k devices. ``tests/test_leaf_layouts.py`` checks the printed figure against a hand figure.

Row
---

``benches/bias.sp`` enables the bias on the corner's vdd and loads each output with the PMOS diode that it drives in ``ldo_amp`` (xbias1_d, W 20 um and L 1 um, and xbias2_d, W 40 um and L 4 um). It prints the two currents. The row runs 30 mismatch seeds at tt, ss_cold and ff_hot. Mismatch matters here: the seeds spread the current by 6 to 7% (one sigma), and the error lies in the shared core, so it moves both outputs together.

The limits come from the regulator. We ran its enable and stability benches (schematic) with the bias's resistor scaled so that the current stood at each end of the range. At ss_cold and 5.43 uA the rail settled in 1.85 us against the row's 2 us, and the phase margin was 57.2 degrees. At ff_hot and 19.96 uA the phase margin was 55.9 degrees (56.5 degrees at the nominal current). So both currents must stay between 5.4 and 19.9 uA.

Below about 5.4 uA at ss_cold the start-up branch turns back on (su rises from 0.12 V to 0.72 V) and holds the current near 5.4 uA, so a longer resistor could not take it lower. At the nominal current su is 0.12 V at ss_cold. The start-up's release point therefore lies only about 13% below the operating point there, and the lowest mismatch seeds at ss_cold sit at that point.

From ``signoff run signoff/bias.toml`` (extracted layout, 30 seeds at each corner) and ``signoff sim`` of the same rows:

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias1 over the seeds
     - ibias2 over the seeds
     - ibias1 less ibias2, sigma
   * - tt, 1.8 V, 27 C
     - 8.42 to 11.24 uA (sigma 0.65 uA)
     - 8.45 to 11.37 uA
     - 2.2%
   * - ss, 1.62 V, -40 C
     - 5.50 to 7.60 uA (sigma 0.52 uA)
     - 5.53 to 7.61 uA
     - 3.1%
   * - ff, 1.98 V, 125 C
     - 14.21 to 18.10 uA (sigma 0.89 uA)
     - 14.23 to 18.34 uA
     - 1.5%

Without mismatch the extracted netlist gives 9.79 uA at tt, 6.36 uA at ss_cold and 16.15 uA at ff_hot on ibias1 (ibias2 about 0.5% lower, because its diode load holds its drain at another voltage). The schematic gives 9.79, 6.26 and 16.29 uA. The lowest seed at ss_cold is only 0.1 uA above the limit, and on the schematic's seeds ibias2 reaches 5.28 uA there. These low seeds sit where the start-up branch holds the current, so the margin at ss_cold is thin and rests on the regulator check at 5.4 uA.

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

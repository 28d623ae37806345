Floorplan of the bias
=====================

The bias (``bias``) is a constant-gm reference. A PMOS mirror on vdd sits over an NMOS pair of 1 to 4 with the source resistor on the wide side, two copies of the NMOS diode sink 10 uA each from the regulator (ibias1 and ibias2), and a start-up branch and power-down switches complete it. It is drawn by ``layout/bias.py``. The current is set by the resistor and by the matching of the pair and of the mirror, so those parts get the layout's care, and the rest is small logic beside them.

The cell is 64.19 um by 28.90 um (1855 um2 as drawn; signoff counts 1881 um2 with the n-well's overhang).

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

Every device of the matched rows has the same neighbours on both sides. The dummies are listed in the schematic as tied-off instances (gate, source and drain on their rail), since LVS matches the layout as drawn.

Magic extracts a 0.69 um p+ poly segment as the fixed-width model ``sky130_fd_pr__res_high_po_0p69`` with l equal to the drawn body plus 0.16 um. So the schematic names that model and the body is drawn 17.34 um long. At every corner the schematic gives the same currents with it as with the generic model at w 0.69 um.

Routing
-------

Sources run down to the vss rail and up to the vdd rail on met1; the k devices' sources stop on a met2 track (ns). The resistor's ns head is under the diode, the centre of the k sources, so both outer k devices see the same strap. Gates and drains meet on seven met2 tracks in the channel between the rows. The NMOS gate track (ng) is the lowest and the PMOS gate track (pg) the highest, over the n-well. The PMOS side's ng track is kept off the n-well and one free track away from pg, because ng should see only vss, as in the schematic. The small devices use the middle tracks for en, en_b and su.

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

From ``signoff run signoff/bias.toml`` (extracted layout, 30 seeds):

.. list-table::
   :header-rows: 1

   * - Corner
     - ibias1, nominal
     - ibias1 over the seeds
     - ibias2, nominal
     - ibias2 over the seeds
   * - tt, 1.8 V, 27 C
     - 9.79 uA
     - 8.64 to 10.94 uA
     - 9.73 uA
     - 8.75 to 10.85 uA
   * - ss, 1.62 V, -40 C
     - 6.36 uA
     - 5.44 to 7.26 uA
     - 6.31 uA
     - 5.53 to 7.20 uA
   * - ff, 1.98 V, 125 C
     - 16.15 uA
     - 14.60 to 17.80 uA
     - 16.07 uA
     - 14.70 to 17.62 uA

The schematic gives the same figures at tt and 9.79 uA. It gives 6.26 uA at ss_cold and 16.29 uA at ff_hot, within 1.5% of the extracted netlist.

In the regulator
----------------

One run of the stability bench at tt (``signoff sim signoff/shaper.toml stability --corner tt``), once as it is and once with a scratch copy of the configuration that gives the bias its layout keys:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic bias
     - Extracted bias
   * - phase margin, lowest of nine (14 mA, code 0)
     - 60.98 degrees
     - 60.98 degrees
   * - phase margin, highest of nine
     - 68.96 degrees
     - 68.96 degrees
   * - gain margin at 14 mA, code 0
     - 12.30 dB
     - 12.30 dB
   * - rejection at 10 MHz, 4 mA
     - 31.65 to 31.83 dB
     - RIPPLE_4
   * - rejection at 10 MHz, 14 mA
     - 29.31 to 30.13 dB
     - RIPPLE_14

The margins are the same to the last digit, because the currents at tt are. The rejection of vdd at 10 MHz is lower with the drawn bias. The drawn ng net couples to vdd (6.8 fF) and to pg (7.0 fF), mostly through the gate and drain strips inside the devices, where the schematic had 10 fF to vss only, so vdd ripple reaches the sinks' gates. RIPPLE_NOTE

Density and antenna rules were not run.

Floorplan of the pre-driver
===========================

The pre-driver (``predriver``) is three inverters in a chain on vpd, drawn once by ``layout/predriver.py`` and instantiated fourteen times in ``shaper_analog``. Every unit is therefore driven by the same geometry, and only its output wiring can differ between units. That wiring lies in the level above, which has no layout, so ``shaper_analog`` carries one equal estimate for each of the fourteen outputs: 5 fF, for 60 um of 0.3 um met2 from a pre-driver down to its unit's gate pin (the kit's LEF gives 0.017 fF/um2 and 0.038 fF/um of edge). The dac_block bench carries the same 5 fF.

The cell is 21.68 um by 18.10 um (392 um2 as drawn; signoff counts 397 um2 with the n-well's overhang).

Placement
---------

The cell is one NMOS row over a p-tap strip and vss rail at the bottom and one PMOS row under an n-tap strip and vpd rail at the top, in the n-well that vpd biases. The three stages sit left to right, each stage's NMOS directly under its PMOS. Every stage's drains meet on a met2 track across the channel between the rows, and a met2 track in that channel carries the stage's output to the next stage's gates.

.. list-table::
   :header-rows: 1

   * - Stage
     - NMOS
     - PMOS (pfet_01v8_lvt, L 0.35 um)
   * - input
     - xn1 3.5 um and the cascode xnc 1.2 um, one finger each; c joins them on met1 and met2, and xnc's gate reaches vpd on met3
     - xp1 3.11 um, one finger
   * - second
     - xn2, 2 fingers of 3.65 um
     - xp2, 4 fingers of 4 um
   * - output
     - xn3, 8 fingers of 4.125 um, one two-finger cell in an array of 4
     - xp3, 16 fingers of 5.125 um, one two-finger cell in an array of 8

The schematic's xp3 was 18 fingers, and 82 um over 18 fingers is 4.556 um, which is off the 5 nm grid (18 fingers of 4.56 um would be 82.08 um). 16 fingers of 5.125 um give exactly 82 um and set the PMOS row's height; the drain area is the same. The schematic follows the drawing, and xp1 and xp2 were resized to hold the rise and fall delays together over the corners.

Each device's gates join in a poly bar on its drain side, contacted at every source strip and strapped on met2. Without those contacts the output stage's bar (about 20 squares, 1 kOhm) would add tens of picoseconds to the unit's gate edge, and a capacitance-only extraction would not show it.

Straps
------

The output stage charges the unit's gate (about 0.45 pF) in about 120 ps. That is a peak near 10 mA, but at most 0.14 mA on average at 250 MHz toggling. The rails are 1.2 um of met1 along the whole cell, and every source strip of a device runs straight into its rail. The script prints the strap from the output stage's sources to the vpd and vss port labels, which sit at the cell's right edge:

.. list-table::
   :header-rows: 1

   * - Path
     - Cuts and run
     - Resistance
   * - xp3 sources to vpd
     - 126 mcons, 5.27 um of 1.2 um met1
     - 0.622 ohm
   * - xn3 sources to vss
     - 55 mcons, 5.27 um of 1.2 um met1
     - 0.718 ohm

``tests/test_leaf_layouts.py`` checks the first against a hand figure.

Row
---

``benches/predriver.sp`` drives one pre-driver at the trimmed rail of each corner (vpd and vreg at 1.209 V at tt, 1.281 V at ss_cold, 1.280 V at ss_hot and 1.129 V at ff_hot, the rails that the tester trim picks in the dac_block bench). The input comes from a kit buffer (sky130_fd_sc_hd__buf_2) on vdd in place of the retiming flop's output stage, through the 15 fF input wire estimate. The load is one unit: the unit inverter's two devices copied from ``cells/dac_array.spice`` with its two resistor segments to a mid-rail output, plus the 5 fF output wire. The bench prints the delays from the input's mid-swing to the gate's mid-swing, their difference (rise less fall) and the gate's 20 to 80% edges.

On a like edge every pre-driver moves the same way, so only mismatch counts. On an unlike edge of the same side one unit's gate rises while another's falls, so the rise-fall difference adds directly to the 30 ps budget from the clock pin to the units' gates. The row holds the difference within 20 ps, which leaves 10 ps for the flop and mismatch, and the slower delay under 1 ns, so that with the flop's 0.9 ns the gate has switched within the 2 ns symbol.

From ``signoff run signoff/predriver.toml`` (extracted layout):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise delay
     - Fall delay
     - Rise less fall
     - Gate rise, fall (20 to 80%)
   * - tt, 1.8 V, 27 C
     - 686.6 ps
     - 673.0 ps
     - 13.6 ps
     - 141, 117 ps
   * - ss, 1.62 V, -40 C
     - 673.7 ps
     - 668.7 ps
     - 5.0 ps
     - 125, 100 ps
   * - ss, 1.62 V, 125 C
     - 783.5 ps
     - 798.4 ps
     - -14.9 ps
     - 170, 143 ps
   * - ff, 1.98 V, 125 C
     - 742.1 ps
     - 741.0 ps
     - 1.0 ps
     - 178, 164 ps

The buffer's edges (20 to 80%) are 158 ps rising and 75 ps falling at tt, 267 and 99 ps at ss_cold, and the difference depends on them. With ideal 100 ps edges in place of the buffer, and xp1 one step smaller at 3.07 um, it was 3.6 ps at tt, 14.7 ps at ss_cold and -15.7 ps at ff_hot. The flop's own rise and fall differ far more than this, so the path from the clock pin can meet the 30 ps budget only with a flop whose output edges are matched as well. That path is measured by the dac_block bench with the logic's own flops, below.

In the circuit
--------------

One run of the dac_block bench at tt (``signoff sim benches/blocks.toml dac_block --corner tt``, the logic's dfrtp_1 and dfstp_1 retiming flops, trim code 17, rail 1.209 V), once with the pre-driver's schematic and once with a scratch copy of the configuration that gives the pre-driver its layout keys:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted pre-driver
   * - unit skew (skew_ps)
     - 182.5 ps
     - 185.5 ps
   * - spread of the flop outputs (flop_skew_ps)
     - 202.8 ps
     - 209.1 ps
   * - spread of pre-driver and unit (chain_skew_ps)
     - 34.1 ps
     - 38.3 ps
   * - unit delay from the pre-driver's input
     - 647.9 to 699.4 ps
     - 725.1 to 783.5 ps
   * - unit gate rise, fall
     - 121.0, 102.3 ps
     - 131.0, 113.1 ps
   * - pre-driver charge over the staircase
     - 9.90 pC
     - 10.57 pC
   * - level error, swing
     - 0.018%, 1.2072 V
     - 0.018%, 1.2072 V

The skew is set by the logic's two kinds of flop, whose outputs spread by about 200 ps, as before. The pre-driver and unit add a spread of 38 ps on the extracted layout, which includes the chains' response to the flops' unequal edges. The other corners and the crossings were not run with the drawn pre-driver.

Mismatch was not simulated, and density and antenna rules were not run.

Floorplan of the pass device
============================

The pass device leaf (``ldo_pass``) holds the 16 mm pfet_01v8 pass device at L 0.5 um, its 1:10 mirror diode, the enable buffers, the two power-down pull-ups and the rail discharge. It is drawn by ``layout/ldo_pass.py`` into ``build/layout/ldo_pass.gds``, which also prints the resistance of the gate wiring and of the vdd and vreg straps (``make layout``). The leaf is 200.2 x 151.6 um, 30,350 um2. The finger array takes 200.2 x 114.0 um, the vdd header and gate bus 10 um above it and the row of small devices 27.6 um below it.

Finger cell and array
---------------------

Both devices are built from one finger cell, placed 55 times in one array of 11 columns and 5 rows. The cell holds 40 fingers of 8 um at L 0.5 um in two mirrored rows of 20, which share a source bus with an n-tap strip between them. The drain buses lie on the cell's top and bottom edges, so the cells of one column abut on their drains. The cell is 18.2 um wide and 22.8 um tall.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Fingers
     - W
   * - pass device (gate ``gate``, drain ``vreg``)
     - 50
     - 2000
     - 16000 um
   * - mirror diode (gate and drain ``gate_drv``)
     - 5
     - 200
     - 1600 um

The diode is the centre column (column 5) of the array, every cell of it. Its centroid is then the array's centroid in both directions, so a linear gradient of threshold or mobility across the array moves the diode and the pass device alike, and the 1:10 ratio holds. The diode's share of fingers at the array's top and bottom edges (2 rows of 10) is the pass device's share (20 of 100). All cells lie in one n-well (body vdd), and every cell carries the same current at the same gate voltage, so the source buses drop alike.

Each row's gates join in a poly bar 0.4 um tall on the source side, between the diffusion and the source bus. The bar is contacted beside every source and drain (21 contacts a row) under an li1 and met1 strap, which ends in a gate contact at the cell's left edge. There the gate line runs the height of the column as 0.6 um of met2 and 0.6 um of met3, joined by two columns of via2 along its length. A met2 plate joined to the source bus covers both bars. Sources rise on met1 along the finger and reach the plate through three vias at their bar end, so they cross the bar on met2. Drains run on 0.23 um met1 straight from their contacts to the drain bus at the cell's edge.

No drain metal crosses the gate's metal in this arrangement. The nearest drain metal, the ends of the drain strips, stops 0.4 um short of the bar's strap, and the strap sees vdd on both sides and above it, which the gate follows. The drain buses are 1.35 um tall (2.7 um where two cells abut). Their met1 and met2 stop 0.65 um short of the gate line at the cell's left edge, and their met3 1.1 um short, so that it does not face the line's met3. ``tests/test_ldo_pass_cell.py`` checks on the drawn cell that only source metal crosses the bars and that drain metal keeps 0.4 um from the gate's metal.

Gate wiring
-----------

The gate pin sits at the diode column, on a met4 stub at the leaf's top edge beside the ``gate_drv`` pin, so the tie between them at the level above is a few microns long. From the stub 120 via3 drop to a 5 um met3 bus that runs across the top of the array, 2 um above it, and every pass column's gate line rises into it. The bus lies under the vdd header, so its only neighbour above is vdd, which the gate follows. The pull-up of ``gate`` reaches the foot of column 1's gate line on met2.

The script prints two figures for the wiring from the gate pin to the fingers, both from the drawn geometry and the sheet and cut resistances of the kit's technology LEF. The effective resistance is the series resistance that the whole gate capacitance sees at the pin, the sum over every piece of wire of its resistance times the square of the capacitance beyond it, over the total squared. The far-finger resistance is the sum of each piece's resistance times the capacitance beyond it, over the total, so that it times the gate capacitance is the Elmore delay to the farthest fingers. For a uniformly loaded line fed from one end these give a third and a half of its end-to-end resistance, and fed from its centre a twelfth and an eighth. The calculation (``comb`` in ``layout/straps.py``) treats the bus as lumped taps at the columns, each gate line as a uniformly loaded line fed from its top, and each row behind its contact (one via, half the met1 strap and the 21 mcon in parallel). It leaves out the poly of the bar and fingers and the poly contacts, which the LEF does not give and which do not depend on the wiring. The gate capacitance is taken as 66 pF, the top of the 55 to 66 pF that the pass device's operating points give.

The figures at 125 C with res high take the kit's high resistor corner and the temperature coefficients of each metal and cut from its resistor models; the loss of width at that corner is left out. From ``make layout``:

.. list-table::
   :header-rows: 1

   * - Conditions
     - Effective
     - To the far fingers
     - Elmore delay into 66 pF
   * - typical sheet
     - 0.553 ohm
     - 0.761 ohm
     - 0.050 ns
   * - 125 C, res high
     - 0.921 ohm
     - 1.238 ohm
     - 0.082 ns

The plan's budget is 0.2 ns. The earlier drawing fed the gate from the left end of a 1 um met2 bus through 0.6 um met2 lines, which the same calculation puts at 7.8 ohm effective and 0.83 ns (see the failure note "Pass gate fed from the end of a narrow bus"). The calculation is tested in ``tests/test_straps.py`` and, on the drawn leaf against a hand figure, in ``tests/test_ldo_pass_straps.py``.

Straps
------

Each cell carries its three buses on met1, met2 and met3, joined by via arrays along their length. Two met4 lanes run over every column: the left one (8.3 um) takes the source bus (vdd) and the right one (7.1 um) the drain buses. They are 1.6 um apart within a cell and 1.2 um across the cell boundary. Because the cells abut, the lanes are continuous over the column.

Each net's met5 runs only over its own lanes, so no vdd metal lies over a vreg lane and no vreg metal over a vdd lane. The earlier drawing covered the upper half of the array with a vdd plate and the lower half with a vreg plate, each over both kinds of lane.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn as
   * - vdd
     - met5 header over the 10 um above the array, with met4 under it joined to every vdd lane; an 8 um met5 strip down every column's vdd lane, on via4 along its length; port at the middle of the header's top edge
   * - vreg
     - met5 header over the row of small devices; a 6.7 um met5 strip up the drain lane of each of the ten pass columns, on via4 along its length; port at the middle of the header's bottom edge
   * - gate_drv
     - right lane of the diode column, carried up through the vdd header to the top edge; the diode column's gate line ties to it just above the array on met3, and the pull-up of ``gate_drv`` reaches the foot of that gate line on met2
   * - gate
     - gate lines of the ten pass columns, joined above the array by the met3 bus, and the met4 stub to the top edge

The pass device carries up to 14 mA. Derated to 125 C by Black's equation, as for the output array, met4 takes 1.92 mA/um, met5 2.87 mA/um, a via 0.082 mA, a via2 or via3 0.136 mA and a via4 0.70 mA. A cell carries 0.28 mA, half of it on each drain bus, and a column 1.4 mA. The script prints the cut counts:

.. list-table::
   :header-rows: 1

   * - Stack
     - Cuts
     - Carries at 125 C
   * - source bus of a cell
     - 204 via, 123 via2, 51 via3
     - 6.9 mA
   * - each drain bus of a cell
     - 204 via, 114 via2, 51 via3
     - 6.9 mA
   * - each vdd strip to its lane
     - 350 via4
     - 245 mA
   * - each vreg strip to its lane
     - 280 via4
     - 196 mA

The strap resistances use the same calculation as the gate, with the current of each cell in place of its capacitance. A header is a bus tapped at the strips, a strip and its lane in parallel form a line loaded by the five cells of the column and fed from the header's side, the via4 of a strip count as if the whole column's current crossed them, and each cell adds its own bus stack. The far-finger figure times the current is the drop to the farthest cell, and the mean figure is the average drop over the cells. The vdd pin also feeds the diode's 1.4 mA, so 15.4 mA flows in it. From ``make layout``:

.. list-table::
   :header-rows: 1

   * - Path
     - Mean, typical
     - Far finger, typical
     - Far finger, 125 C, res high
     - Drop, 125 C, res high
   * - vdd to pass device
     - 0.0435 ohm
     - 0.0656 ohm
     - 0.1025 ohm
     - 1.58 mV at 15.4 mA
   * - pass device to vreg
     - 0.0325 ohm
     - 0.0473 ohm
     - 0.0739 ohm
     - 1.03 mV at 14 mA

The leaf's bench carries the far-finger figures at 125 C with res high, and a test checks that its values match the print.

Feedback tap
------------

The divider's top must sense vreg where it leaves the pass device, not further along the load's strap. The vreg port is labelled at the middle of the vreg header's bottom edge, and that is the sense point. The level above must take the divider's top from that point by its own narrow strap, which carries only the divider's 24 uA, and take the load's strap toward the output array separately from the same edge. The levels above have no layout, so this strap is an estimate there: 0.5 ohm of shared strap at 12 mA would move the rail by 6 mV, which trim removes.

Power-down and discharge
------------------------

Below the array lies one row of small devices at L 0.15 um, each a single finger: the two enable inverters (n 1 um and p 2 um on one gate), the pull-ups of ``gate`` and ``gate_drv`` (p 4 um), the discharge switch (n 10 um) and the discharge resistor. The pfets share their own n-well and vdd rail, which is fed from the left lane of column 0. Each pull-up reaches the foot of a gate line on met2. The resistor (res_high_po, 5.73 um wide) lies on the substrate at the row's right end, and its vreg head reaches the vreg header through a via stack. Magic extracts a 5.73 um p+ poly resistor as ``sky130_fd_pr__res_high_po_5p73`` with l = body + 0.16 um, so the schematic names that model with l = 17.4 um, and the body is drawn 17.24 um long. The small devices' source and drain regions are 0.5 um wide, so that a via fits on the drain strip.

Extraction
----------

Magic extracts 2207 MOS fingers. ``layout/merge_fingers.py`` merges them into nine devices and, with ``--name gate=xpass``, names the merged pass device ``xpass``, so the benches' probe of its vdsat (``xldo.xpass.xpass``) reads the extracted device as it read the schematic's. The largest extracted capacitances, from ``build/extracted/ldo_pass_merged.spice`` after ``make build``, against the two earlier drawings (the first with plates over both kinds of lane, the second with the bars beside the drain buses):

.. list-table::
   :header-rows: 1

   * - Nets
     - Plates over both lanes
     - Bars beside the drains
     - This drawing
   * - vdd to vreg
     - 3.334 pF
     - 2.600 pF
     - 2.426 pF
   * - gate to vreg
     - 1.265 pF
     - 1.281 pF
     - 0.842 pF
   * - gate_drv to vreg
     - 0.050 pF
     - 0.007 pF
     - 0.006 pF
   * - gate to vdd
     - 1.298 pF
     - 1.525 pF
     - 1.884 pF
   * - gate_drv to vdd
     - 0.423 pF
     - 0.398 pF
     - 0.416 pF

Moving the plates off the other net's lanes took 0.73 pF from vdd to vreg and left gate to vreg where it was, because most of it lies in the finger cell. Moving the bars to the source side then took 0.44 pF of gate to vreg away, and 0.17 pF of vdd to vreg with the drains' met2. The gate's coupling to vdd rose by 0.36 pF in the finger cell, where the bars now face the source plate and the source bus.

Most of the 0.84 pF that remains lies between the gate fingers and the drain contacts beside them, which the finger's width and count fix. The stability bench on the extracted core gains 0.5 to 0.8 dB of rejection at 10 MHz at tt and 0.3 to 0.7 dB at ss_cold against the drawing with the bars beside the drains, for 0.1 degree of phase margin. The failure note "Supply rejection lost to the pass gate's coupling to vreg" gives the runs.

Row
---

``benches/ldo_pass.sp`` holds vreg at 1.30 V, the highest trimmed rail, at the vreg pin, and vdd 25 mV below the corner's supply, at the trough of the supply ripple, through the package's 0.2 ohm. The printed strap resistances sit between each pin and the leaf, because capacitance-only extraction leaves them out. A dc sweep of the joined gate and gate_drv finds the gate voltage at which the pass device carries 14 mA, and the operating point there gives the pass margin at the device's own terminals, the leaf's vdd less its vreg less |vdsat| of the pass device. The limit is 146 mV, the margin that the regulator's design states for the worst case. ``signoff run signoff/ldo_pass.toml -j 2`` passes DRC (KLayout and Magic), LVS and extraction, and the row on the extracted, merged netlist of this drawing, with the same figures as on the drawing before it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pass margin
     - vdsat
     - Source to gate
     - Package and straps
   * - tt, 1.8 V, 27 C
     - 349.7 mV
     - 119.6 mV
     - 1.064 V
     - 5.7 mV
   * - ss, 1.62 V, 125 C, high passives
     - 147.2 mV
     - 142.1 mV
     - 0.917 V
     - 5.7 mV
   * - ff, 1.98 V, 125 C, low passives
     - 512.1 mV
     - 137.2 mV
     - 0.876 V
     - 5.7 mV

At ss_hot the margin is 1.2 mV above the limit. The earlier bench took the margin between its ideal supply and rail nodes outside 0.1 ohm on each side and carried no package, and gave 152.9 mV on the earlier drawing. Of the 5.7 mV between the ideal nodes and the device, 3.1 mV is the package at 15.4 mA and 2.6 mV the straps. Mismatch was not simulated, the row was not run on the schematic, and density and antenna rules were not run.

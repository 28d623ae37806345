Floorplan of the pass device
============================

The pass device leaf (``ldo_pass``) holds the 16 mm pfet_01v8 pass device at L 0.5 um, its 1:10 mirror diode, the enable buffers, the two power-down pull-ups and the rail discharge. It is drawn by ``layout/ldo_pass.py`` into ``build/layout/ldo_pass.gds``, which also prints the strap resistances of the vdd and vreg paths (``make layout``). The leaf is 200.2 x 141.6 um, 28,348 um2, of which the finger array takes 200.2 x 114.0 um.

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

Each row's gates join in a poly bar 0.4 um tall beside its drain bus. The bar is contacted below every source and drain (21 contacts a row) under an li1 and met1 strap, which ends in a gate contact at the cell's left edge. There a 0.6 um met2 gate line runs the height of the column. A bar contacted at its end alone would be about 3 kOhm of poly for each row's 0.7 pF, which capacitance-only extraction would hide from the stability bench; the strap is about 7 ohm. Sources rise on met1 to the source bus, and drains are doubled on met2 along the finger and reach their drain bus on it, because the gate strap blocks met1 there.

Straps
------

Each cell carries its three buses on met1, met2 and met3, joined by via arrays along their length. Two met4 lanes, 8.7 um wide and 0.4 um apart, run over every column: the left one takes the source bus (vdd) and the right one the drain buses. Because the cells abut, the lanes are continuous over the column.

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn as
   * - vdd
     - met5 plate over the upper half of the array, on via4 arrays into every column's left lane; port at the middle of its top edge
   * - vreg
     - met5 plate over the lower half of the array and the row of small devices, on via4 arrays into the right lanes of the ten pass columns; port at the middle of its bottom edge
   * - gate_drv
     - right lane of the diode column, carried below the array on met4, where it also meets the diode column's gate line and the drain of its pull-up
   * - gate
     - gate lines of the ten pass columns, joined below the array by a 1 um met2 bus

The pass device carries up to 14 mA. Derated to 125 C by Black's equation, as for the output array, met4 takes 1.92 mA/um, met5 2.87 mA/um, a via 0.082 mA, a via2 or via3 0.136 mA and a via4 0.70 mA. A cell carries 0.28 mA, half of it on each drain bus, and a lane 1.4 mA. The script prints the cut counts:

.. list-table::
   :header-rows: 1

   * - Stack
     - Cuts
     - Carries at 125 C
   * - source bus of a cell
     - 204 via, 123 via2, 57 via3
     - 7.7 mA
   * - each drain bus of a cell
     - 204 via, 123 via2, 63 via3
     - 8.6 mA
   * - each lane to its plate
     - 175 via4
     - 122 mA

The script also prints the strap resistance from vdd to the pass device and from the pass device to vreg, from the drawn geometry and the sheet and cut resistances of the kit's technology LEF. We take every part of the path over its whole length (the plate from its port edge to its far edge, all via4 of the ten pass columns, a lane from the plate to the farthest bus, and the cells' stacks in parallel), so each figure bounds the mean drop at 14 mA. From ``make layout``:

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance
     - Drop at 14 mA
   * - vdd to pass device
     - 0.036 ohm
     - 0.50 mV
   * - pass device to vreg
     - 0.044 ohm
     - 0.62 mV

The computation is tested in ``tests/test_ldo_pass_straps.py``. The leaf's bench puts 0.1 ohm on each side, above both bounds.

Feedback tap
------------

The divider's top must sense vreg where it leaves the pass device, not further along the load's strap. The vreg port is labelled at the middle of the vreg plate's bottom edge, and that is the sense point. The level above must take the divider's top from that point by its own narrow strap, which carries only the divider's 24 uA, and take the load's strap toward the output array separately from the same edge. The levels above have no layout, so this strap is an estimate there: 0.5 ohm of shared strap at 12 mA would move the rail by 6 mV, which trim removes.

Power-down and discharge
------------------------

Below the array lies one row of small devices at L 0.15 um, each a single finger: the two enable inverters (n 1 um and p 2 um on one gate), the pull-ups of ``gate`` and ``gate_drv`` (p 4 um), the discharge switch (n 10 um) and the discharge resistor. The pfets share their own n-well and vdd rail, which is fed from the left lane of column 0. The pull-up of ``gate_drv`` sits under the diode column and reaches its lane through a via stack, and the pull-up of ``gate`` reaches the gate bus on met2. The resistor (res_high_po, 5.73 um wide) lies on the substrate at the row's right end, and its vreg head reaches the vreg plate through a via stack. Magic extracts a 5.73 um p+ poly resistor as ``sky130_fd_pr__res_high_po_5p73`` with l = body + 0.16 um, so the schematic names that model with l = 17.4 um, and the body is drawn 17.24 um long. The small devices' source and drain regions are 0.5 um wide, so that a via fits on the drain strip.

Extraction
----------

Magic extracts 2207 MOS fingers. ``layout/merge_fingers.py`` merges them into nine devices and, with ``--name gate=xpass``, names the merged pass device ``xpass``, so the benches' probe of its vdsat (``xldo.xpass.xpass``) reads the extracted device as it read the schematic's. The largest extracted capacitances are vdd to vreg 3.3 pF, gate to vdd 1.3 pF, gate to vreg 1.3 pF and gate_drv to vdd 0.42 pF. The schematic's wire estimate on gate_drv (50 fF) is gone.

Row
---

``benches/ldo_pass.sp`` holds vreg at 1.30 V, the highest trimmed rail, and vdd 25 mV below the corner's supply, at the trough of the supply ripple, each through 0.1 ohm of strap. A dc sweep of the joined gate and gate_drv finds the gate voltage at which the pass device carries 14 mA, and the operating point there gives the pass margin, the supply less the rail less |vdsat| of the pass device. The limit is 146 mV, the margin that the regulator's design states for the worst case. ``signoff run signoff/ldo_pass.toml`` passes DRC (KLayout and Magic), LVS and extraction, and the row on the extracted, merged netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pass margin
     - vdsat
     - Source to gate
   * - tt, 1.8 V, 27 C
     - 355.4 mV
     - 119.6 mV
     - 1.064 V
   * - ss, 1.62 V, 125 C, high passives
     - 152.9 mV
     - 142.1 mV
     - 0.917 V
   * - ff, 1.98 V, 125 C, low passives
     - 517.8 mV
     - 137.2 mV
     - 0.876 V

The schematic gives the same figures to 0.1 mV, because capacitance leaves an operating point unchanged. Mismatch was not simulated, and density and antenna rules were not run.

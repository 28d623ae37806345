Floorplan of the output array
=============================

The output array (``dac_array``) holds the twelve unit slices and the two balance units of the schematic in one row of sixteen equal slots, with a dummy slot at each end. It is drawn by ``layout/dac_array.py``, a klayout.db script that writes the kit's layers into ``build/layout/dac_array.gds`` and prints each unit's strap resistances (``make layout``). The row is 326.4 um long and 58.4 um tall, and signoff reports 19,073 um2 because the n-well overhangs the row's ends by 0.1 um.

.. image:: plots/dac_array_layout.png

The plot comes from ``scripts/plot_layout.py`` run on the built GDS.

Slot
----

Every slot is 20.4 um wide and 58.4 um tall and holds the same devices in the same orientation, so every unit sees the same devices, neighbours and internal wiring. Only the wiring of the resistor heads differs between a signal unit, a balance unit and a dummy. From top to bottom:

.. list-table::
   :header-rows: 1

   * - Part
     - Content
     - Size
   * - pull-up
     - pfet_01v8, W 370 um, L 0.15 um, one row of 40 fingers of 9.25 um, in the row's common n-well (body vreg), with a contacted n-tap strip under its source bus in every slot
     - 17.9 x 9.25 um of diffusion
   * - resistors
     - four res_high_po_5p73 segments in two columns of two, body 5.73 x 8.465 um drawn between 2.16 um heads
     - 15.0 x 26.2 um
   * - pull-down
     - nfet_01v8, W 70 um, L 0.15 um, 14 fingers of 5 um, with a contacted p-tap strip under its source bus (body vss)
     - 6.5 x 5 um of diffusion

Magic reports a p+ poly segment's length as the drawn body plus 0.16 um, so the 8.465 um body extracts as ``l=8.625``, the length in the schematic. The schematic names the fixed-width model ``sky130_fd_pr__res_high_po_5p73``, which is what Magic extracts for a 5.73 um segment; at tt and 27 C it is about 1% above the generic model, common to every segment, and trim takes it up. Each head has eight slotted contacts (0.19 x 2 um) and 96 mcons, against the 21 mcons that the most loaded head (balance 1, segment a, 2.1 mA) needs at 125 C.

The heads sit at three levels: the top heads of the upper segments (T), the joined middle heads of each column (M) and the bottom heads of the lower segments (B). Their nets set the circuit of the slot:

.. list-table::
   :header-rows: 1

   * - Slot
     - T (left, right)
     - M (left, right)
     - B (left, right)
     - Circuit
   * - signal unit
     - u, vss
     - out, vss
     - u, vss
     - two segments in parallel from u to the output, the right column as dummies
   * - balance 0
     - u, u
     - vss, x
     - y, y
     - one segment to vss in parallel with three in series
   * - balance 1
     - vss, vss
     - u, x
     - x, vss
     - one segment to vss in parallel with one segment and two in parallel; x is joined on met2
   * - dummy
     - vss, vss
     - vss, vss
     - vss, vss
     - every pfet terminal on vreg, every nfet terminal on vss

Netgen keeps shorted dummies, so the schematic lists them as tied-off instances: two of each device in the end slots and two segments in every signal slot.

Order of the units
------------------

Slots 0 to 15 from left to right:

::

   D  n5 p3 p1 n2 p4 bal0 p0 n0 bal1 n4 p2 n1 n3 p5  D

Counting the unit slots 0 to 13 from n5, each leg of a side has its centroid at the centroid of its side: the P side at slot 6 (p0 at 6, p1 and p2 at 2 and 10, p3 to p5 at 1, 4 and 13) and the N side at slot 7 (n0 at 7, n1 and n2 at 11 and 3, n3 to n5 at 12, 9 and 0). A level depends on the conductance of the high units against the whole side, so a linear gradient of sheet resistance or threshold along the row leaves every level in place. The N side is the P side mirrored about the row's centre, P and N units alternate over most of the row, and the balance units sit at 5 and 8, mirrored about the centre. Quadratic gradients are not cancelled.

Layers and straps
-----------------

.. list-table::
   :header-rows: 1

   * - Net
     - Drawn as
   * - vreg
     - met4 rail, 27.0 um wide, over the pull-ups (top of the slot); each slot's source bus reaches it through its own met1 to met4 via stack
   * - vss
     - met4 rail, 22.4 um wide, over the pull-downs (bottom of the slot); each slot's source bus reaches it the same way, and a 2.6 um met2 and met3 track at the slot's right edge joins the vss heads
   * - outp, outn
     - met5 buses, 23.1 um wide each and 1.6 um apart, straddling the 9 um met4 band between the rails; a signal unit's middle left heads reach its side's bus through a met1 to met5 stack with a met4 pad in the band
   * - u (inverter output)
     - met1 drain buses, doubled on met2 and met3 along their length, joined by a 2.6 um met3 strap in the gap between the resistor columns
   * - p0 to p5, n0 to n5, bal0, bal1
     - 0.8 um met2 track at the slot's left edge, down to both gate contacts

Every unit must see the same strap resistance to vreg, to vss and to its output within 0.3 ohm, because unequal straps move the levels. We hold this with wide buses rather than length-matched straps. Every slot's stacks are the same size at the same place, so only the bus run from the stack to the nearest port differs between units. The script computes each unit's strap from the cuts it drew and the bus it drew, with the sheet and cut resistances of the kit's technology LEF (``sky130_fd_sc_hd__nom.tlef``), taking each unit's stack and then the bus to the nearest port label. From ``make layout``:

.. list-table::
   :header-rows: 1

   * - Net
     - Ports
     - Worst unit
     - Spread over the units
   * - vreg
     - labelled at both ends and at the centre
     - 0.155 ohm (n2, p2)
     - 0.106 ohm
   * - vss
     - labelled at both ends and at the centre
     - 0.187 ohm (n2, p2)
     - 0.128 ohm
   * - outp, outn
     - labelled at the row's centre only, one join point for each side
     - 0.276 ohm (n5)
     - 0.164 ohm

The computation is tested in ``tests/test_straps.py``. Capacitance-only extraction leaves these resistances out of the simulated netlist, which is why the script computes them.

Each output bus overlaps its own rail over 19.4 um of its width, outp over vreg and outn over vss, so the two outputs carry the same load. The extracted netlist gives 567 fF on each (outp 567.0 fF, outn 566.9 fF), of which 475 to 505 fF is to the rail below; the schematic's estimate was 30 fF. Behind the 25 ohm of the source and half the load that is a 14 ps time constant, against a 2 ns symbol.

Electromigration
----------------

A signal unit carries at most 2 mA at a held code, a balance unit at most 3.67 mA, and the rail up to 14 mA. The stacks were sized for 4 mA a unit, so every unit has margin over its own current. The kit's LEF gives average DC limits at 90 C, which we derate to 125 C by Black's equation (0.9 eV, current exponent 2), a factor of 3.54: met1 and met2 0.79 mA/um, met3 and met4 1.92 mA/um, met5 2.87 mA/um, 0.082 mA a via, 0.136 mA a via2 or via3, 0.70 mA a via4 and 0.10 mA an mcon. The worst held unit current is balance 1 at 3.67 mA (untrimmed, ff, low resistors). The script prints the cut counts of each stack:

.. list-table::
   :header-rows: 1

   * - Path
     - Cuts
     - Carries at 125 C
   * - source bus to vreg rail
     - 495 via, 308 via2, 308 via3
     - 25 mA or more
   * - source bus to vss rail
     - 392 via, 270 via2, 270 via3
     - 25 mA or more
   * - middle heads to output bus
     - 255 via, 168 via2, 168 via3, 8 via4
     - 5.6 mA
   * - u heads of a signal unit (two levels, each half the current)
     - 162 via, 110 via2 each
     - 13 mA each
   * - u heads of balance 1 (one level, the whole current)
     - 405 via, 264 via2
     - 33 mA

The met1 pads over the heads are 2.16 um tall, which takes only 1.7 mA, so the heads of the balance units that carry more (u, and the vss bar of balance 1) are doubled on met2, and the u heads also on met3. The drain buses are 3 um of met1 doubled on met2 and met3 along their whole length, so a finger's current rises to met3 next to it. The rails and buses carry the whole rail current at a small fraction of their limits. The LEF gives no limits for licon or li1, and these are not checked.

Ports
-----

Every port is labelled on its pin purpose in the top cell, and the labels are written in the schematic's order, so that the extracted ``.subckt`` line matches the schematic's:

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - vreg, vss
     - met4 pin, at both ends and the centre of the row, in the strips of each rail that met5 leaves clear
   * - p0 to p5, n0 to n5, bal0, bal1
     - met2 pin, at the top edge of the unit's slot
   * - outp, outn
     - met5 pin, at the row's centre

Extraction
----------

Magic extracts one MOS device a finger, 864 in all, which makes the array several times slower to simulate than its schematic. ``layout/merge_fingers.py``, run by ``make layout`` after ``signoff extract``, merges parallel fingers (same model, L, gate, body and channel nets) into one device with W, nf, areas and perimeters summed, and keeps every capacitor. The array's configuration signs off on that netlist (``extracted`` in ``signoff/dac_array.toml``), and LVS matches it against the schematic. At tt the array_levels bench gives the same levels on the merged and the finger netlists (swing 1.197629 V and level error 0.019057% of span on both), in 0.26 s of ngspice against 3.2 s. A 100 ns transient of the array alone at tt (toggling codes through 50 ohm, 100 ohm load, one thread) takes 2.2 s against 66 s; outp at 55 ns is the same to 0.1 uV, and its mean over the run differs by 9 uV. These transient runs were made by hand with the kit's models and are not part of the configuration.

Results
-------

``signoff run signoff/dac_array.toml`` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction, and the level error of the array alone at held codes (``benches/array_levels.sp``, extracted netlist, rail held at 1.2 V through 0.2 ohm, inputs through 50 ohm) is well inside its 1% limit:

.. list-table::
   :header-rows: 1

   * - Corner
     - Level error
     - Swing
   * - tt, 1.8 V, 27 C
     - 0.019% of span
     - 1.198 V
   * - ss, 1.62 V, -40 C, high passives
     - 0.043% of span
     - 1.131 V
   * - ff, 1.98 V, 125 C, low passives
     - 0.018% of span
     - 1.252 V

Mismatch was not simulated in this configuration, and density and antenna rules were not run.

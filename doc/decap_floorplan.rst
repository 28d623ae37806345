Floorplan of the decap
======================

The decap leaf (``decap``) holds the regulated rail's decoupling, 292 pF of MIM stacked over 750 pF of thin-oxide MOS capacitance, and the pre-drivers' rail vpd, fed from vreg through 4.8 ohm of res_generic_po with 210 pF of MOS capacitance of its own. It is drawn by ``layout/decap.py`` into ``build/layout/decap.gds`` (``make layout``). The leaf is 465.5 x 369.5 um, 172,002 um2.

Decap cell
----------

Every part of the vreg decap is one cell, 22.2 x 13.0 um, placed 440 times in an array of 20 columns and 22 rows (444 x 286 um). From the bottom up a cell holds:

.. list-table::
   :header-rows: 1

   * - Layer
     - Content
     - Net
   * - diffusion and poly
     - nfet_01v8, five fingers of W 10 um at L 4 um (200 um2 of gate), p-tap strip below
     - gate vreg, source, drain and body vss
   * - met1, met2
     - source and drain strips down to a vss bus along the cell's bottom edge; gate strap along the top edge, on a poly bar contacted over its length
     - vss, vreg
   * - met3
     - plane over the whole cell, reached from the gate strap by via2 outside the MIM; bottom plate of the first MIM
     - vreg
   * - capm
     - cap_mim_m3_1, 14.04 x 11.8 um (165.7 um2), its via3 in a column along its left edge
     - top plate vss
   * - met4
     - plane over the whole cell, top contact of the first MIM and bottom plate of the second
     - vss
   * - cap2m
     - cap_mim_m3_2, 14.04 x 11.8 um, shifted 0.5 um right so that no via3 lies under it
     - top plate vreg
   * - met5
     - plane over the whole cell on via4 from the second MIM
     - vreg

Because the second MIM sits on the first one's top contact, the first MIM's top plate is vss and the second's is vreg. The schematic lists them that way. It is the same capacitance between the same nets.

The planes abut from cell to cell, so met3 and met5 are one vreg plane over the array and met4 one vss plane. The vss buses on met1 and met2 abut along each row and reach met4 through via stacks in a 4.9 um strap on each side of the array, 1.1 um outside it, so that the straps' met3 keeps the 1.34 um that Magic asks between a MIM and unrelated met3. The bottom row's bus stops short of the right strap, where it would come too close to the vpd strap below. met3 and met5 meet in a via stack along the array's top edge, 5.5 um tall, in a gap of the met4 plane 1.4 um from the nearest second MIM.

Magic refuses via3 under a second MIM and via2 under a first one, which sets the cell: the first MIM's via3 run in one column along its left edge (29 a cell), the second MIM is shifted off them and carries 56 via4, and the gate strap's via2 lie beyond the first MIM's top edge.

.. list-table::
   :header-rows: 1

   * - Part
     - Cells
     - Drawn
     - Schematic
   * - MOS on vreg
     - 440
     - 2200 fingers, W 22000 um, L 4 um
     - W 22000 um, L 4 um, nf 2200
   * - MIM m3_1
     - 440
     - 72,896 um2
     - 14.04 x 11.8 um, m = 440
   * - MIM m3_2
     - 440
     - 72,896 um2
     - 14.04 x 11.8 um, m = 440

The schematic keeps the MOS as one device (with 10 um fingers in place of 5 um, so nf is 2200), and lists each MIM as the cell's capacitor with m = 440, which keeps the area and the perimeter of the drawn units.

Pre-drivers' rail
-----------------

The vpd decap is a second cell of the same width, 15.5 um tall, with four fingers of W 12.5 um at L 5 um and its gate strap on met1 and met2 along the whole cell, placed 100 times in 20 columns and 5 rows below the vreg array (444 x 77.5 um). The schematic's vpd MOS has 12.5 um fingers, so nf is 400. Each row's gate strap (vpd) ends in a met2 strap on the right, and each row's vss bus in the left vss strap. The resistor (res_generic_po) is 20 um wide and 2 um long between heads 3 um long, beside the vpd strap, and its vreg head reaches the met5 plane through a via stack. The kit's model holds only the body (0.1 square, 4.82 ohm), and capacitance-only extraction leaves the contacts out. Each head carries eight contact columns, 464 poly contacts at 152 ohm, so the heads add 0.66 ohm and the feed is 5.48 ohm, about 14% above the schematic's. The script prints this figure. We kept the body at the schematic's size, because shortening it to absorb the contacts would leave the simulated feed below the drawn one.

Straps and currents
-------------------

The decap carries charge, not DC current, so electromigration at its average current is not a concern, and its series resistance matters only against its 16 ohm of reactance at 10 MHz. Each row's vss bus (met1 and met2 together, 1.5 um wide) is fed from both ends, so a row is about 1.5 ohm for 34 pF, 50 ps, and the 22 rows together are well below 0.1 ohm. The MIM plates are planes. The peak current of the pre-drivers' charge was not checked against the straps.

Extraction
----------

Magic extracts 2600 MOS fingers and 880 MIM units. ``layout/merge_fingers.py`` merges the fingers into one device on vreg and one on vpd, and the MIM units into one line of each kind with m = 440, which keeps each unit's perimeter capacitance. The planes add 32.8 pF from vreg to vss and the vpd straps 2.1 pF.

Row
---

``benches/decap.sp`` holds vreg and vpd at 1.2 V with the same 1 V AC on both, so the resistor carries no AC current, and takes each capacitance from the imaginary part of its source's current at 10 MHz. The rows are the capacitance on vreg and on vpd at tt, ss at 1.62 V and -40 C with high capacitors, and ff at 1.98 V and 125 C with low capacitors. Their limits are 1% below the schematic as signed off before the drawing (one 270 x 270 um MIM of each kind), at its lowest corner: 927 pF on vreg and 190 pF on vpd. ``signoff run signoff/decap.toml`` passes DRC (KLayout and Magic), LVS and extraction, and both rows:

.. list-table::
   :header-rows: 1

   * - Corner
     - vreg, extracted
     - vreg, schematic of the cell array
     - vreg, first schematic
     - vpd, extracted
   * - tt, 1.8 V, 27 C
     - 1013.9 pF
     - 981.1 pF
     - 974.5 pF
     - 195.7 pF
   * - ss, 1.62 V, -40 C, high capacitors
     - 1057.0 pF
     - 1024.2 pF
     - 1012.2 pF
     - 196.8 pF
   * - ff, 1.98 V, 125 C, low capacitors
     - 971.8 pF
     - 939.0 pF
     - 936.9 pF
     - 194.1 pF

The schematic of the cell array is above the first one by the perimeter capacitance of the 440 units, and the extracted netlist by the planes' 32.8 pF. Mismatch was not simulated, and density and antenna rules were not run.

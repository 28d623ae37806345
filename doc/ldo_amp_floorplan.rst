Floorplan of the error amplifier
================================

The error amplifier (``ldo_amp``) holds the regulator's two-stage amplifier, its compensation, the start-up aid and the power-down switches. It is drawn by ``layout/ldo_amp.py``, a klayout.db script that writes the kit's layers into ``build/layout/ldo_amp.gds`` and prints the strap resistances of the second stage (``make layout``). The cell is 230.7 x 170.7 um, 39,386 um2 as signoff reports it, and most of that is the two MIM capacitors.

Placement
---------

The transistors lie in three rows, one above the other, with a column of vertical met3 trunks to their right and the two MIM capacitors to the right of the trunks:

::

   +------------------------------+--------+----------------+
   | pfet row (n-well on vdd)     |        |  Cc 67.4 um    |
   +------------------------------+ trunks +----------------+
   | input pair (n-well on tail)  |  met3  |  C1 91.3 um    |
   +------------------------------+        |                |
   | nfet row, R, xdrive          |        |                |
   +------------------------------+--------+----------------+

Each row is a sequence of diffusion islands. An island is one or more fingers that share diffusion, with one net on each source or drain strip. The finger (its left strip contacted, and its gate) is one cell, placed as a CellInstArray along the island, and an end cell closes the island's last strip. Every strip rises on met1 to a channel of horizontal met2 tracks above its row, one track for each net that the row's strips use. The gates of an island join in a poly bar below the diffusion and drop on met1 to a second channel below the row, one track for each gate net. Islands whose fingers need different gate nets (the input pair, and the loads and tops with their dummies) contact each finger's gate on its own instead. Every track runs to the right to its net's trunk, where via2 join them, so a net that appears in several rows is one trunk.

Every row is closed in a tap ring: tap columns between the islands, over the row's whole height, and tap strips along the row 0.4 um above and 1.0 um below the diffusion, joined on li1. No diffusion lies more than about 11 um from a tap, inside the 15 um that Magic's LU.2 and LU.3 rules allow.

The tracks of every channel and the trunks follow one order. The drive's nets (``gate_drv``, vss) come first, so their straps are short. The nets that follow vdd (vdd, ``ibias1``, ``ibias2``, ``en_on``, ``rail_ok``, ``vcas``, the start-up nets) come next, then the nets that nfets hold low, and the quiet inputs and first-stage nodes (``tail``, ``nd``, ``no``, ``o1``, ``vref``, ``fb_amp``, ``c1z``, ``md``) last. So ``fb_amp`` and ``o1`` never run beside a net that carries supply ripple. Trunks span only their own connections.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - input pair ``xin_ref`` (A), ``xin_fb`` (B), lvt, 8 fingers of 15 um each at L 2 um
     - one island of 16 fingers in the order AA BB BB AA AA BB BB AA, drains shared by finger pairs and every source on ``tail``, with one dummy finger at each end (every terminal on ``tail``). The island sits alone in its own n-well, tied to ``tail`` by its tap ring, under one lvtn box.
   * - folded loads ``xload_d`` (A), ``xload_o`` (B), 4 fingers of 10 um at L 4 um
     - one island AA BB BB AA, sources on vss, with one dummy finger at each end (every terminal on vss)
   * - cascodes ``xcasc_d`` (A), ``xcasc_o`` (B), 4 fingers of 10 um at L 0.5 um
     - islands AA, BBBB, AA beside the loads, gates on ``vcas``
   * - 20 uA tops ``xboost_d`` (A), ``xboost_o`` (B) and their diode ``xbias2_d`` (R), 20 um fingers at L 4 um
     - one island AA BB RR BB AA, sources on vdd, with one dummy finger at each end (every terminal on vdd)

The centroids of A and B of each group coincide along the row, so a linear gradient along the row moves both sides alike, and every group lies within one row, so a gradient across the rows does too. In the pair, the loads and the tops every finger has a neighbour on both sides.

Netgen keeps shorted dummies, so the schematic lists the six dummy fingers as tied-off instances (``xin_dummy_l``, ``xin_dummy_r``, ``xload_dummy_l``, ``xload_dummy_r``, ``xboost_dummy_l``, ``xboost_dummy_r``). Every other device keeps its W and L. Fingers are regrouped only as in the table above, and ``xbias1_d``, ``xcas_p`` and the other single devices are drawn with their own nf.

Compensation
------------

Cc (67.4 um square) and C1 (91.3 um square) are stacked to the right of the trunks, beside the amplifier. Cc's top plate is on ``md`` and its bottom plate on ``vreg``, so the bottom plate's 0.1 pF to the substrate lands on the rail, which the decap holds, and not on ``md``. The schematic names Cc's terminals in that order. C1's top plate is ``c1z`` and its bottom plate vss. Each top plate is contacted by a strip of via3 along its left edge, under a 5 um met4 strip that runs to its trunk, and each bottom plate by via3 on a 3 um tab below the capm into a met4 strap. Met4 covers only the via strip, because Magic counts met4 over the bottom plate as coupling between the plates, as if the top plate between them were absent: a whole met4 cover added 4.4% to Cc in the extraction.

The 2.75 kOhm resistor is a res_high_po 0.69 um wide, lying along the nfet row next to the drive. Magic reports l = body + 0.16 um, so the body is drawn 4.46 um long for the schematic's l = 4.62 um. Magic names the fixed-width model ``sky130_fd_pr__res_high_po_0p69``, which LVS accepts against the schematic's ``sky130_fd_pr__res_high_po``. At the first length (l = 4.2 um, 2.5 kOhm) the extracted model gave 2.504 kOhm against 2.455 kOhm for the schematic's at tt and 27 C (a hand run of both models in ngspice), 2% more, so the zero sits about 2% lower than on the schematic.

Straps
------

The second stage ``xdrive`` carries the pass mirror's diode current, up to about 1.5 mA at 14 mA of load. It sits at the right end of the nfet row, next to the trunks of its two nets, which come first in the trunk order. Its drain (``gate_drv``) and source (vss) tracks are 2.8 um of met2 and their trunks 2 um of met3. The ports ``gate_drv`` and vss are labelled where the drive's tracks meet their trunks, so the drive's current leaves the cell there. The script prints the cut counts and the strap resistance from the drive's strips to the port, with the kit's LEF values (``sky130_fd_sc_hd__nom.tlef``), taking the track from the drive's centre:

.. list-table::
   :header-rows: 1

   * - Net
     - Strips
     - mcon
     - via
     - via2
     - met2 track
     - Strap
   * - vss
     - 11
     - 297
     - 88
     - 35
     - 14.9 x 2.8 um
     - 0.84 ohm
   * - gate_drv
     - 10
     - 270
     - 80
     - 35
     - 12.4 x 2.8 um
     - 0.74 ohm

At 1.5 mA and 125 C, derated as for the output array, the 35 via2 carry 0.043 mA each against 0.136 mA, the vias at most 0.019 mA against 0.082 mA, and the mcons 0.006 mA against 0.10 mA. The source strap degenerates the drive by about gm x 0.84 ohm, 1.3% at 15 mS. Capacitance-only extraction leaves it out of the simulated netlist. The computation is tested in ``tests/test_ldo_amp_straps.py``. Every other net carries less than 0.2 mA and gets 0.5 um tracks and 0.6 um trunks.

Ports
-----

Every port is labelled on a met3 pin of its trunk, in the top cell: ``gate_drv`` and vss where the drive's tracks meet their trunks, the others at the top end of their trunks.

Extraction
----------

Magic extracts 105 MOS fingers, which ``layout/merge_fingers.py`` merges into 38 devices for the simulated netlist. The extraction gives the first stage's nodes 20 to 30 fF of wiring each to ground (the schematic's estimates were 5 fF) and a few fF of coupling between them and the bias lines.

Row
---

The leaf's own row is the amplifier's input offset (``benches/ldo_amp.sp``). The bench closes the amplifier around copies of the schematic pass leaf and of the divider's resistor string tapped at code 16, with ideal 10 uA bias sinks and 12 mA of load, and reads v(fb) - v(vref). It fails the figure if the rail is not within 3% of 1.2 V. The bench guard of the whole regulator allows the rail 1.5% of vref times the ratio, 9 mV at the input. The divider spreads by 0.09% sigma at each end, about 0.2% of ratio at 3 sigma, and 0.5% (3 mV) is kept for it, so the amplifier may take 6 mV. The row runs 30 fixed mismatch seeds at tt, ss_cold, ss_hot and ff_hot and holds the mean plus and minus 3 sigma within 6 mV.

``signoff run signoff/ldo_amp.toml`` on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt, 1.8 V, 27 C
     - -4.06 mV
     - 3.77 mV
   * - ss, 1.62 V, -40 C, high passives
     - -4.04 mV
     - 3.72 mV
   * - ss, 1.62 V, 125 C, high passives
     - -3.95 mV
     - 3.60 mV
   * - ff, 1.98 V, 125 C, low passives
     - -4.00 mV
     - 3.71 mV

The sigma is 1.26 to 1.30 mV. Without mismatch (``signoff sim``, one run a corner) the offset is -0.068, -0.078, -0.095 and -0.067 mV at these corners on the extracted netlist, and the same to within 1 uV on the schematic.

Whole regulator
---------------

The stability bench of the whole regulator at tt (``signoff sim ... stability --corner tt``, codes 0, 16 and 31, loads 4, 9 and 14 mA), once with the amplifier's schematic and once with its extracted netlist, the other leaves on their schematics:

.. list-table::
   :header-rows: 1

   * - Figure, worst over load and code
     - Schematic
     - Extracted
   * - phase margin
     - 60.98 degrees
     - 59.96 degrees
   * - gain margin
     - 12.33 dB
     - 12.01 dB
   * - supply rejection at 10 MHz
     - 30.05 dB
     - 27.99 dB

The worst case is 14 mA at code 0 in both. The extracted amplifier costs 1.0 degree of margin and 2.1 dB of rejection at 10 MHz, from the wiring capacitance of its first-stage nodes. The ripple row was not run with the drawn amplifier.

DRC in KLayout and Magic, LVS and extraction pass. Density and antenna rules were not run.

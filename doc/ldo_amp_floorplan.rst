Floorplan of the error amplifier
================================

The error amplifier (``ldo_amp``) holds the regulator's two-stage amplifier, its compensation, the start-up aid and the power-down switches. It is drawn by ``layout/ldo_amp.py``, a klayout.db script that writes the kit's layers into ``build/layout/ldo_amp.gds`` and prints the strap resistances of the second stage (``make layout``). The cell is 242.8 x 175.3 um, 42,563 um2 as signoff reports it, and most of that is the two MIM capacitors.

Placement
---------

The transistors lie in three rows, one above the other, with a column of vertical met3 trunks to their right and the two MIM capacitors to the right of the trunks:

::

   +------------------------------+--------+----------------+
   | pfet row (n-well on vdd)     |        |  Cc 72 um      |
   +------------------------------+ trunks +----------------+
   | input pair (n-well on tail)  |  met3  |  C1 91.3 um    |
   +------------------------------+        |                |
   | nfet row, R, xdrive          |        |                |
   +------------------------------+--------+----------------+

Each row is a sequence of diffusion islands. An island is one or more fingers that share diffusion, with one net on each source or drain strip. The finger (its left strip contacted, and its gate) is one cell, placed as a CellInstArray along the island, and an end cell closes the island's last strip. Every strip rises on met1 to a channel of horizontal met2 tracks above its row, one track for each net that the row's strips use. The gates of an island join in a poly bar below the diffusion and drop on met1 to a second channel below the row, one track for each gate net. Islands whose fingers need different gate nets (the input pair, and the loads and tops with their dummies) contact each finger's gate on its own instead. Every track runs to the right to its net's trunk, where via2 join them, so a net that appears in several rows is one trunk.

Every row is closed in a tap ring: tap columns between the islands, over the row's whole height, and tap strips along the row 0.4 um above and 1.0 um below the diffusion, joined on li1. No diffusion lies more than about 11 um from a tap, inside the 15 um that Magic's LU.2 and LU.3 rules allow.

The tracks of every channel and the trunks follow one order. The drive's nets (``gate_drv``, vss) come first, so their straps are short. The nets that follow vdd (vdd, ``ibias1``, ``ibias2``, ``en_on``, ``rail_ok``, ``vcas``, the start-up nets) come next, then the nets that nfets hold low, and the quiet inputs and first-stage nodes (``tail``, ``nd``, ``no``, ``o1``, ``vref``, ``fb_amp``, ``c1z``, ``md``) last. So ``fb_amp`` and ``o1`` never run beside a net that carries supply ripple. Trunks span only their own connections.

Shielding
---------

A vss track (0.5 um of met2) is placed between the nets that follow vdd and the first-stage nodes in every channel that holds both: below ``o1`` and ``md`` in the nfet row's gate channel, below ``nd`` in the nfet row's strip channel and below ``tail`` in the pfet row's strip channel. The pfet row's gate channel, which carries the pfet gate lines on ``ibias1`` and ``ibias2``, gets one more on its far edge, where it faces the pair's drains (``tail``, ``nd``, ``no``) across the row gap. Each shield runs the whole length of the first-stage tracks beside it, out to their trunks. Among the trunks a 0.6 um met3 vss column stands between ``drive_off`` and ``tail`` over the height of the first-stage trunks. Every shield track is tied by via2 to the vss trunk and to that column. The tests in ``tests/test_ldo_amp_straps.py`` check that no first-stage track lies within 10 um of a track that follows vdd without a vss track between them, over the whole length where the two run side by side. The drawing without shields fails that check on 40 pairs of nets.

The extraction shows what is left. Between the first-stage nodes and the nets that follow vdd it finds 53 fF in all, against 58.6 fF before the shields and the smaller second stage, and 4.4 fF of the difference is the narrower drive's. The largest terms that remain are pairs of nets that share a device: 6.6 fF from ``ibias2`` to ``o1`` and as much to ``md`` (the tops), 5.3 fF from vdd and 3.4 fF from ``ibias1`` to ``tail`` (the tail device), 2.9 fF from ``gate_drv`` to ``o1`` (the drive) and about 2 fF from ``vcas`` to each node (the cascodes). Since the shields left them as they were, we take them to lie along the devices' own gates and strips, where no shield can go. This was inferred from the extracted values, not traced in the drawing. The stability bench gave the same supply rejection with and without the shields, within 0.03 dB of the worst point at every locked corner and crossing (see below).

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

Cc (72 um square, 10.4 pF) and C1 (91.3 um square, 16.7 pF) are stacked to the right of the trunks, beside the amplifier. Cc's top plate is on ``md`` and its bottom plate on ``vreg``, so the bottom plate's 0.1 pF to the substrate lands on the rail, which the decap holds, and not on ``md``. The schematic names Cc's terminals in that order. C1's top plate is ``c1z`` and its bottom plate vss. Each top plate is contacted by a strip of via3 along its left edge, under a 5 um met4 strip that runs to its trunk, and each bottom plate by via3 on a 3 um tab below the capm into a met4 strap. Met4 covers only the via strip, because Magic counts met4 over the bottom plate as coupling between the plates, as if the top plate between them were absent: a whole met4 cover added 4.4% to Cc in the extraction.

The 3.1 kOhm resistor is a res_high_po 0.69 um wide, lying along the nfet row next to the drive. Magic reports l = body + 0.16 um, so the body is drawn 5.34 um long for the schematic's l = 5.5 um. Magic names the fixed-width model ``sky130_fd_pr__res_high_po_0p69``, which LVS accepts against the schematic's ``sky130_fd_pr__res_high_po``. At tt and 27 C both models give 3.116 kOhm at l = 5.5 um (a hand run of both in ngspice).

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
     - 5
     - 135
     - 40
     - 35
     - 18.3 x 2.8 um
     - 1.10 ohm
   * - gate_drv
     - 4
     - 108
     - 32
     - 35
     - 15.8 x 2.8 um
     - 1.03 ohm

At 1.5 mA and 125 C, derated as for the output array, the 35 via2 carry 0.043 mA each against 0.136 mA, the vias at most 0.047 mA against 0.082 mA, and the mcons 0.014 mA against 0.10 mA. The drive is 80 um wide (eight fingers), so it ends farther from the trunks than the 200 um drive did, and its straps are longer. The source strap degenerates the drive by about gm x 1.1 ohm, about 1%. Capacitance-only extraction leaves it out of the simulated netlist. The computation is tested in ``tests/test_ldo_amp_straps.py``. Every other net carries less than 0.2 mA and gets 0.5 um tracks and 0.6 um trunks.

Ports
-----

Every port is labelled on a met3 pin of its trunk, in the top cell: ``gate_drv`` and vss where the drive's tracks meet their trunks, the others at the top end of their trunks.

Extraction
----------

Magic extracts 93 MOS fingers, which ``layout/merge_fingers.py`` merges into 38 devices for the simulated netlist. The extraction gives the first stage's nodes their wiring to ground (``o1`` 31 fF, ``md`` 52 fF, ``nd`` and ``no`` 17 to 24 fF, ``tail`` 115 fF with its n-well) and the couplings listed under Shielding.

Row
---

The leaf's own row is the amplifier's input offset (``benches/ldo_amp.sp``). The bench closes the amplifier around copies of the schematic pass leaf and of the divider's resistor string tapped at code 16, with ideal 10 uA bias sinks and 12 mA of load, and reads v(fb) - v(vref). It fails the figure if the rail is not within 3% of 1.2 V. The bench guard of the whole regulator allows the rail 1.5% of vref times the ratio, 9 mV at the input. The divider spreads by 0.09% sigma at each end, about 0.2% of ratio at 3 sigma, and 0.5% (3 mV) is kept for it, so the amplifier may take 6 mV. The row runs 30 fixed mismatch seeds at tt, ss_cold, ss_hot, ff_hot and ss_cold_high_supply and holds the mean plus and minus 3 sigma within 6 mV.

``signoff run signoff/ldo_amp.toml`` on the extracted netlist:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt, 1.8 V, 27 C
     - -4.27 mV
     - 3.97 mV
   * - ss, 1.62 V, -40 C, high passives
     - -4.25 mV
     - 3.95 mV
   * - ss, 1.62 V, 125 C, high passives
     - -4.26 mV
     - 3.78 mV
   * - ff, 1.98 V, 125 C, low passives
     - -4.24 mV
     - 3.90 mV
   * - ss, 1.98 V, -40 C, high passives
     - -4.18 mV
     - 3.98 mV

The sigma is 1.34 to 1.38 mV. Without mismatch (``signoff sim``, one run a corner) the offset is -0.18, -0.18, -0.27, -0.21 and -0.14 mV at these corners on the extracted netlist, and the same to within 1 uV on the schematic.

Whole regulator
---------------

The regulator's stability bench runs with every leaf extracted, as ``signoff/shaper.toml`` and ``signoff/crossings.toml`` list them. With the present sizes its worst phase margin is 57.98 degrees (ff_hot_low_supply, 4 mA, code 0) and its worst gain margin 11.91 dB (ss_cold_high_supply, 14 mA, code 0), over every locked corner and crossing, load and code. The change of sizes that gave them, with the figures before and after at each corner, is described in "Inner loop short of margin at -40 C and 1.98 V".

The shields were judged by the supply rejection at 10 MHz that the same bench prints, worst over load and code:

.. list-table::
   :header-rows: 1

   * - Corner
     - Landed amplifier
     - Present sizes, no shields
     - Present sizes, shields
   * - tt
     - 26.45 dB
     - 28.59 dB
     - 28.62 dB
   * - ss_cold
     - 25.10 dB
     - 25.73 dB
     - 25.72 dB

The first and last columns are ``signoff sim`` runs. The middle one is an ngspice run of the decks that signoff wrote, with the extraction of the drawing without shields, which passes LVS too. The rejection gained with the new sizes, not with the shields, because the coupling that costs it lies inside the devices (see Shielding). Removing every coupling between the first-stage nodes and the nets that follow vdd from the extracted netlist gave back 0.6 dB at tt and 0.8 dB at ss_cold, three quarters of it on ``o1``. The ripple row was not run with mismatch on the drawn amplifier.

DRC in KLayout and Magic, LVS and extraction pass. Density and antenna rules were not run.

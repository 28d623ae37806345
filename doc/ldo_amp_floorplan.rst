Floorplan of the error amplifier
================================

The error amplifier (``ldo_amp``) holds the regulator's two-stage amplifier, its compensation, the start-up aid and the power-down switches. It is drawn by ``layout/ldo_amp.py`` into ``build/layout/ldo_amp.gds``, which also prints the strap resistances of the second stage's paths (``make layout``).

Placement
---------

The transistors lie in three rows, one above the other, with a column of vertical met3 trunks to their right and the two MIM capacitors to the right of the trunks:

::

   +-------------------------------+--------+--------------------+
   | pfet row (n-well on vdd)      |        |                    |
   +-------------------------------+ trunks |  Cc 9.1 pF   C1    |
   | input pair (n-well on tail)   |  met3  |  67.4 um     91.3  |
   +-------------------------------+        |              um    |
   | nfet row (substrate, vss)     |        |                    |
   +-------------------------------+--------+--------------------+

Each row is a sequence of diffusion islands. An island is one or more fingers that share diffusion, with one net on each source or drain strip. Every strip rises on met1 to a channel of horizontal met2 tracks above its row, one track for each net that the row's strips use. The gates of an island join in a poly bar below the diffusion and drop on met1 to a second channel below the row, one track for each gate net. Every track runs to the right to its net's met3 trunk, where a via2 joins it, so a net that appears in several rows is one trunk. The repeated finger is drawn once as a cell and placed as an array where an island holds one device.

Matching
--------

.. list-table::
   :header-rows: 1

   * - Devices
     - Arrangement
   * - input pair ``xin_ref`` (A), ``xin_fb`` (B), lvt, 8 fingers of 15 um each at L 2 um
     - one island of 16 fingers in the order AA BB BB AA AA BB BB AA, drains shared by finger pairs and every source on ``tail``; one dummy finger at each end with every terminal on ``tail``; each finger's gate contacted on its own, so the interleaving costs no poly crossing. The island sits alone in its own n-well, tied to ``tail`` by n-taps at both ends, under one lvtn box.
   * - folded loads ``xload_d`` (A), ``xload_o`` (B), 4 fingers of 10 um at L 4 um
     - one island AA BB BB AA, sources on vss, gates on one bar (``md``)
   * - cascodes ``xcasc_d`` (A), ``xcasc_o`` (B), 4 fingers of 10 um at L 0.5 um
     - islands AA, BBBB, AA in the order AA BB BB AA, beside the loads and under one gate bar (``vcas``)
   * - 20 uA tops ``xboost_d`` (A), ``xboost_o`` (B) and their diode ``xbias2_d`` (R), 20 um fingers at L 4 um
     - one island AA BB RR BB AA, sources on vdd, one gate bar (``ibias2``)

Each of these groups has its centroids of A and B at the same point along the row, so a linear gradient along the row moves both sides alike. The two gradients that remain are across the rows, which every group sees alike because each group lies in one row.

The netlist grows by two dummy instances of the input pair's device (every terminal on ``tail``, 15 um at L 2 um), because netgen keeps shorted dummies. No other device changes size. Fingers are regrouped only where the table above says so, with the same W and L.

Compensation
------------

Cc (67.4 um square, top plate on ``vreg``, bottom plate on ``md``) and C1 (91.3 um square, top plate on ``c1z``, bottom plate on vss) sit beside the trunks. Each bottom plate reaches its trunk through a via2 array and a short met2 strap; each top plate through via3 into a met4 plate and a met4 strap. The 2.5 kOhm resistor (res_high_po, 0.69 um wide) lies at the right end of the nfet row, next to the trunks.

Straps
------

The second stage ``xdrive`` carries the pass mirror's diode current, up to about 1.5 mA at 14 mA of load. Its drain (``gate_drv``) and source (vss) tracks are 3 um of met2 and their trunks 2 um of met3, which take 2.4 mA and 3.8 mA at 125 C with the derating used for the output array. Every other net carries less than 0.2 mA and gets 0.5 um tracks and 0.6 um trunks. The script prints the strap resistance of ``gate_drv`` and vss from the drive's fingers to their ports, with the kit's LEF values.

Ports
-----

Every port is labelled on its met3 trunk (``vreg`` on Cc's met4 top plate), in the top cell.

Row
---

The leaf's own row is the amplifier's input offset. The bench closes the amplifier around copies of the schematic pass leaf and divider, at code 16 and 12 mA of load, and reads v(fb_amp) - v(vref). The bench guard allows the rail 1.5% of vref times the ratio, 9 mV at the input. Mismatch takes about 3 mV of that (3 sigma of about 1 mV), so we hold the systematic offset within 1.5 mV at tt, ss_cold and ff_hot, on the extracted netlist.

Estimated area
--------------

The rows are about 100 um long and 120 um tall in all, the trunks about 30 um wide and the capacitors 160 um wide together, so the bounding box is about 290 x 120 um, 35,000 um2.

Floorplan of the feedback divider
=================================

The feedback divider (``ldo_divider``) is drawn by ``layout/ldo_divider.py`` into ``build/layout/ldo_divider.gds``. It holds the 50 kOhm string of res_high_po with its 32 taps, the five trim inverter and buffer pairs, and the five-level transmission-gate tree that picks one tap for ``fb_tap``. The string carries about 24 uA, so its straps are sized for matching, not for current.

Resistor string
---------------

Every piece of the string is the generic ``sky130_fd_pr__res_high_po`` with current running along x, so the whole string has one resistor kind and one orientation. The tap segments keep the lengths of the schematic (3.40 to 6.09 um, the non-binary steps of the trim law) and one width of 10 um. The two end resistors stay long and narrow, because wide ends load the feedback node (failure note "Wide divider segments load the feedback node"). Their width moves from 2.85 um to 3.0 um, because Magic extracts a 2.85 um body as the fixed-width model ``res_high_po_2p85``, a different kind with its own head and voltage terms. At 3.0 um the top resistor becomes 197.97 um and the bottom one 206.11 um long, which keeps both within 0.01% of their 27 C values and the ratios of the schematic.

The rows, from the top of the block down:

.. list-table::
   :header-rows: 1

   * - Row
     - Content
   * - dummy
     - 3.0 um wide, as long as the top resistor, both heads on vss
   * - top resistor
     - vreg head at the left, tap0 head at the right
   * - bottom resistor
     - vss head at the left, tap31 head at the right
   * - dummy
     - 3.0 um wide, as long as the bottom resistor, both heads on vss
   * - taps A
     - segments 0 to 15 end to end, right to left from tap0, a dummy segment at each end
   * - taps B
     - segments 16 to 30, left to right from tap16, a dummy segment at each end

The two end resistors lie in adjacent rows over the same x range, 4 um apart centre to centre, so a gradient along the block moves both alike, and their outer neighbours are dummies of the same width and length. The vreg and vss heads sit one above the other at the left end and are drawn alike (the same met1 pad and contacts), with the port labels on those pads, so the string's two ends see the same metal. In the level above, vreg must be taken from the point where it leaves the pass device. The dummies are listed in the schematic as instances tied to vss, because netgen keeps shorted devices.

Adjacent segments in a row are joined by one met1 pad over both heads (0.6 um apart), and every head has the same slotted contacts for its width. Such a junction adds 0.15 ohm (two heads of 162 mcons and 2.76 um of met1) to a segment of 150 to 235 ohm, the same for every step. The script prints this figure and the 0.19 ohm of each end head from its own geometry and the kit's technology LEF, and ``tests/test_ldo_divider_layout.py`` checks both against a hand count.

Switch tree
-----------

The tree sits below the string, beside it in the same block. It is built from one transmission-gate cell (an nfet and a pfet, each 1 um by 0.15 um, with their own gate contacts) placed 62 times in a CellInstArray, and one inverter cell (nfet 1 um, pfet 2 um) placed ten times for the trim inverters and buffers. The cells share a vss rail with a p-tap strip and a vdd rail with an n-tap strip. The gates' source and drain strips are 0.29 um, the schematic's size, because each pfet's junction to the n-well couples vdd into the tap and select nodes; the inverters drive static trim levels and have wider strips, which leave room for their rail straps. The two gates of each multiplexer sit next to each other, and the multiplexers follow the tree in order, so that each parent sits between its children. Between the cells and the string is a routing channel of met3 tracks, one net to a track segment. Each cell terminal rises to its track on a met2 stub, and each tap comes down from its junction pad on a met2 lane placed between the stubs of a cell.

Row
---

The row is the ratio vreg/fb_tap at codes 0, 16 and 31 against 2 (1 + 0.0075 (code - 16)), from ``benches/ldo_divider.sp``, which holds vreg at the rail of each code and drives the trim pins to the supply or to ground. It runs at tt, ss_cold and ff_hot with 30 mismatch samples at each, and the figure is the worst code's error, judged as mean plus 3 sigma. The regulator's rail guard allows 1.5%, and the amplifier's row keeps 0.5% of it for the divider, so we set the limit at 0.4%: the divider's own error stays inside its share with room left for the amplifier's offset.

The kit's generic res_high_po gives the contact head a temperature coefficient of -4.3e-4/C against +5.14e-4/C for the body. The tap segments are 15 to 23% head and the ends under 1%, so the ratio drifts with temperature at the codes where the string's two halves hold different numbers of heads (codes 0 and 31), and hardly at code 16. In the runs below that drift is under 0.11% of mean error, and mismatch (about 0.05% sigma for each code, set by the end resistors) takes the rest.

Results
-------

``signoff run signoff/ldo_divider.toml`` passes DRC in KLayout and Magic, LVS (186 devices, 81 nets) and capacitance-only extraction. The extracted ends come out as ``sky130_fd_pr__res_high_po`` w=3 with the schematic's lengths, and the tap segments at w=10. The drawn block is 217.3 um by 77.5 um (16,859 um2 as signoff reports it), with 32 channel tracks and 35 tap lanes.

Ratio error on the extracted netlist, 30 samples at each corner (``signoff sim signoff/ldo_divider.toml ldo_divider --corner tt,ss_cold,ff_hot``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Worst code, mean plus 3 sigma
   * - tt, 1.8 V, 27 C
     - -0.086 to 0.091%
     - -0.103 to 0.098%
     - -0.124 to 0.093%
     - 0.13%
   * - ss, 1.62 V, -40 C
     - -0.135 to 0.041%
     - -0.097 to 0.103%
     - -0.058 to 0.159%
     - 0.19%
   * - ff, 1.98 V, 125 C
     - -0.010 to 0.167%
     - -0.108 to 0.093%
     - -0.220 to -0.003%
     - 0.21%

The schematic gives 0.27% at ff_hot in the same bench. Extraction puts 8.4 fF of wiring on fb_tap, against the 20 fF that the schematic's estimate carried. Density and antenna rules were not run.

In the regulator
----------------

With the extracted divider in place of its schematic in a scratch copy of the models configuration, the stability bench at tt (loads 4, 9 and 14 mA, codes 0, 16 and 31) gives:

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted divider
   * - lowest phase margin (14 mA, code 0)
     - 60.8 degrees
     - 62.8 degrees
   * - lowest gain margin (14 mA, code 0)
     - 12.28 dB
     - 12.38 dB
   * - supply rejection at 10 MHz, lowest of the nine cases
     - 29.29 dB (14 mA, code 31)
     - 30.18 dB (14 mA, code 31)
   * - supply rejection at 10 MHz at 4 mA
     - 31.86 to 32.07 dB
     - 30.49 to 30.64 dB

The dc bench at tt (nominal sample, at -40, 27 and 125 C and 1.62, 1.8 and 1.98 V) gives the same figures on both to the digits printed: trim code 17, rail error at code 16 from -0.018% to -0.006%, trimmed swing 1.178 to 1.223 V and trimmed level error 0.013 to 0.029% of span. The drawn resistors extract with exactly the schematic's sizes, so their DC ratios agree. Mismatch runs of the dc and ripple rows were not made with the drawn divider.

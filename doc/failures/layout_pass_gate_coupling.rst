Supply rejection lost to the pass gate's coupling to vreg
=========================================================

The drawn pass device cost 2.1 to 3.5 dB of the regulator's rejection at 10 MHz. Runs of the stability bench at tt on the extracted core gave 26.6 to 27.9 dB over the nine loads and codes, and 29.6 to 30.2 dB with the pass device on its schematic. Moving one extracted coupling at a time onto vdd and vss, in a copy of the leaf's netlist used only for these runs, put 1.6 to 2.5 dB on the 1.28 pF from gate to vreg and 0.3 to 0.4 dB on the 2.6 pF from vdd to vreg. Moving all of them gave the schematic's figures, so the couplings account for the whole loss and the device's extracted junctions for none of it. A picofarad from the gate to vreg costs about ten times the rejection of one from vdd, because the gate follows vdd through the mirror diode.

Taking the vdd plate off the vreg lanes reduced vdd to vreg from 3.33 to 2.60 pF, which gave back 0.1 dB. Gate to vreg hardly moved (1.265 to 1.281 pF). Most of it lay in the finger cell. The gate bars ran beside the drain buses, the drains crossed the bars' li1 and met1 straps on met2 on their way to the buses, and the met1 strap ran 0.33 um from the met1 drain bus. Drawing the cell without the straps took 0.23 pF away. The rest sat between the gate poly and the drain contacts along every finger.

Fix
---

The finger cell was redrawn with each row's bar on the source side, between the diffusion and the source bus, under a met2 plate that joins the source bus and covers both bars. Sources cross the bar on met2 into the plate, and drains run on 0.23 um met1 straight to their bus, so no drain metal crosses the gate's metal and the nearest drain metal stops 0.4 um from the strap. The drain buses lost 0.15 um of height and their met1 and met2 stop 0.65 um from the gate line, with the same cut counts. Finger size and count, the centre diode column, the met3 gate bus, the plates and the printed gate and strap figures are unchanged (0.553 ohm effective and 0.050 ns into 66 pF at typical sheet). ``signoff run signoff/ldo_pass.toml -j 2`` passes DRC, LVS and the pass margin row, 147.2 mV at ss_hot as before.

From ``build/extracted/ldo_pass_merged.spice`` after ``make build``, gate to vreg fell from 1.281 to 0.842 pF and vdd to vreg from 2.600 to 2.426 pF. Gate to vdd rose from 1.525 to 1.884 pF, and gate_drv to vreg fell from 7 to 6 fF.

The stability bench on the extracted core (``signoff sim signoff/shaper.toml stability``, the level file carrying the gate resistor and the feeds), each corner over its nine loads and codes, before and after the redraw:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Gain margin
     - Rejection at 10 MHz
   * - tt, before
     - 60.38 degrees
     - 11.43 dB
     - 26.52 to 27.92 dB
   * - tt, after
     - 60.26 degrees
     - 11.40 dB
     - 27.29 to 28.49 dB
   * - ss_cold, before
     - 55.60 degrees
     - 9.42 dB
     - 25.31 to 26.34 dB
   * - ss_cold, after
     - 55.46 degrees
     - 9.39 dB
     - 25.62 to 26.73 dB

Each load and code gained 0.53 to 0.81 dB at tt and 0.31 to 0.69 dB at ss_cold, the least at 14 mA. The margins are the worst over the loads and codes, each at 14 mA and code 0. The ripple bench at ss_cold after the redraw (``signoff sim signoff/shaper.toml ripple --corner ss_cold --samples 0``, code 25, no mismatch) gave 1.21 mV pp at the output, almost all of it at 10 MHz (0.035 mV pp at 20 MHz), and 2.30 mV pp on the rail. The ripple bench was not run before the redraw, and no other corner or bench was run.

What remains
------------

About 0.8 of the 0.84 pF lies in the 50 pass cells, 16 fF a cell. Magic on one finger cell alone, with the kit's rules and outside the project's configurations, puts 9.7 fF of it on the drain li1 columns beside the gate fingers, 2.4 fF on the drain met1 strips, about 1 fF on the drain buses near the fingers' ends, 0.8 fF under the drain lane and 0.4 fF on the gate line. In the same runs a drain diffusion 0.1 um wider, which moves the li1 from 0.06 to 0.11 um off the gate, removed only 0.6 fF, and in a scratch drawing of the whole leaf, narrowing the drain met1 from 0.29 to 0.23 um took 6 fF. The rest of the loss is therefore set by the drain contacts along each 8 um finger, and the finger's width and count fix it.

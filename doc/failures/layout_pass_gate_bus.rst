Pass gate fed from the end of a narrow bus
==========================================

The first drawing of the pass device put the gate pin at the left end of a 1 um met2 bus, 200 um long under the array, with 0.6 um met2 gate lines 114 um tall in each column. Capacitance-only extraction makes all of that one node, so no bench saw it, and the stability bench opens the loop at an ideal gate_drv-to-gate tie. By the layout script's own calculation on that geometry (typical sheet), the wiring is 7.8 ohm effective into the gate and 12.5 ohm to the far fingers, 0.83 ns of Elmore delay into 66 pF, a pole near 160 MHz beside the inner loop's 12 to 16 MHz crossover. The plan's budget is 0.2 ns.

Fix: the gate pin moved to the diode column at the top edge, beside ``gate_drv``. A 5 um met3 bus runs above the array under the vdd header and feeds each column's gate line at its top, and each line is now 0.6 um of met2 and 0.6 um of met3 joined along its length. The script prints the effective and far-finger resistance and the Elmore delay from its geometry: 0.553 ohm, 0.761 ohm and 0.050 ns at typical sheet, 0.921 ohm, 1.238 ohm and 0.082 ns at 125 C with res high. Lines of 1.16 um met2 and 1.0 um met3 would have saved 0.01 ns for 34 fF more coupling to vreg, so both stay at 0.6 um.

Runs of the stability bench on the extracted core (``signoff sim``, all nine loads and codes), before the change and after it with 0.553 ohm in series between the gate probe and the gate in a copy of the bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin
     - Gain margin
     - Rejection at 10 MHz
   * - tt, before
     - 60.76 degrees
     - 11.67 dB
     - 26.49 to 27.83 dB
   * - tt, after
     - 60.58 degrees
     - 11.63 dB
     - 26.58 to 27.87 dB
   * - ss_cold, before
     - 56.28 degrees
     - 9.66 dB
     - 25.18 to 26.22 dB
   * - ss_cold, after
     - 56.10 degrees
     - 9.62 dB
     - 25.18 to 26.24 dB

The margins are the worst over the loads and codes, each at 14 mA and code 0. The same bench at tt on the new drawing without the resistor gave 60.68 degrees, so the resistor costs 0.1 degree and 0.04 dB of gain margin. The regulator's level file now carries the resistor as a met5 resistor (``rgate_tie``), so every bench that includes it sees the gate wiring.

OR cells on the slow corner's critical paths
============================================

In the first routed run the retiming flop of unit 0 missed setup by 0.24 ns at ss_n40C_1v60. Yosys maps with the typical Liberty and had built b0 from an or3_1, which takes 1.01 ns behind a flop at the slow corner with the 5% derate, and the resizer found no larger OR that was faster. With or3 and or4 left out, the next run put an or2_4 (0.68 ns) in front of the flops of units 3 to 5 and kept only 0.08 ns.

Fix: the flow's config lists the OR cells (or2, or3, or4 and their inverted-input forms) as dont_use. Yosys then built each OR from a nor and an inverter, and the worst setup slack was 0.20 ns. Since then the encoder's terms are registered in both polarities ("Simulated logic netlist missed setup at the slow corner"), so no OR is needed in front of a retiming flop. The setting stays, and the last run keeps 0.161 ns.

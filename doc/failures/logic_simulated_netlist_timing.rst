Simulated logic netlist missed setup at the slow corner
=======================================================

The whole-circuit benches simulate the logic from our own synthesis (``scripts/synth_logic.ys``), while the flow signs off its own routed netlist. The two differed: our synthesis mapped b0 and b2 onto or3_1 and or2_0 cells, which the flow keeps out with DONT_USE_CELLS. Timed in OpenSTA at ss_n40C_1v60 with the flow's SDC, an ideal clock and the 5% derate, the simulated netlist had -0.187 ns of setup slack (a term flop, then or3_1 at 0.99 ns, into the retiming flop of unit p0). Without the OR cells it kept a nor3 and an inverter, two gates deep, which ``logic_to_spice.py`` refuses. Once the OR cells were gone, the single reset flop driving 31 flops missed recovery by 0.094 ns, and four copies of it then missed removal by 0.041 ns.

Fix: the terms of b0 and b2 are registered in both polarities, so the P-side retiming flop sees a NAND of complemented terms and the N side a NOR of true terms, each a single gate. The second stage of the reset synchroniser is two flops, each resetting half of the logic. The simulated netlist now has 0.049 ns of setup slack (the data input through an and2) and 0.082 ns of hold and removal slack. The flow bench times it on every run, and the project's rows logic_simulated_setup_slack and logic_simulated_hold_slack hold both at zero or more. The routed netlist of the same RTL has 0.161 ns of setup and 0.097 ns of hold slack.

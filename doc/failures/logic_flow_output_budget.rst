Output budget counted from the clock pin
========================================

The first constraints asked each code to reach its output within one period of the clock edge at the clk pin. At ss_n40C_1v60 a set flop (dfstp_2) takes 1.55 ns from clock to output into 25 fF, and the stock clock tree (a root and two leaf buffers for 28 flops) adds 0.58 ns, so the N-side and balance outputs missed by 0.12 to 0.18 ns. Smaller clock buffers did not help, because the tree kept its two levels. Counting the inputs from the flops' mean clock arrival as well was tried and cost the data input 0.24 ns of setup, because the bench launches data from its own clock.

Fix: the output budget counts from the flops' mean clock arrival, because what the pre-drivers need is that each code settles before the flops launch the next one. The inputs stay timed from the clk pin. Timing is repaired after the tree, with the SDC read again there (SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL). The slow set flops also cause most of the unit skew described in "Retiming flops of two kinds".

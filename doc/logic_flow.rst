Logic flow
==========

shaper_logic is 34 flops and 22 gates on sky130_fd_sc_hd, and it goes from RTL to a routed layout through the kit's stock OpenROAD-flow-scripts (platform sky130hd) without changes to the flow itself. One script, ``benches/flow.py``, runs the flow with our design config from ``flow/``, reads the flow's own reports and prints the figures that sign-off holds to the specification: the worst setup and hold slack over the slow and fast corners with a 5% derate, and the violations left after routing.

Running it
----------

``make flow`` runs the script by itself. Under sign-off the same script is the command bench ``flow``::

   signoff sim signoff/shaper.toml flow

The script clears the flow's folders under ``build/flow`` and runs ``make -f $FLOW_HOME/Makefile finish`` there on two cores, so every figure comes from the run just made. It takes a little over a minute. The routed netlist is ``build/flow/results/sky130hd/shaper_logic/base/6_final.v``, beside the GDS, DEF and SPEF, and the flow's log is ``build/flow/make.log``. A failed step, a missing report or a line that can't be read stops the script with a non-zero exit code.

After the figures the script runs the logic's own self-checking testbench and reset test on the routed netlist (``benches/logic.py --netlist``, with the kit's Verilog cell models) and prints its results as ``gate_failures`` and ``gate_unknown_outputs``. The row logic_gate_level of ``signoff/shaper.toml`` holds the first to zero.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - setup_slack_ns
     - worst setup (and recovery) slack over both corners, from the flow's final metrics
   * - hold_slack_ns
     - worst hold (and removal) slack over both corners
   * - setup_slack_slow_ns and the like
     - the same for each corner, from a report that the final stage writes for us
   * - violations
     - detailed-route DRC errors, plus nets that break the antenna rule, plus unrouted nets
   * - cells, flops
     - kit cells and flops in the routed netlist
   * - retiming_flops
     - flops inside the 14 retime_flop instances, which must stay 14

The two worst slacks are also checked against our per-corner report, and a difference of more than 1 ps stops the script.

Constraints
-----------

The clock is 2.0 ns on ``clk``. Every input is driven by a buf_4 and every output carries 25 fF, the route and the pre-driver's gate. Cell and net delays are derated by 0.95 early and 1.05 late.

.. list-table::
   :header-rows: 1

   * - Ports
     - Delay
     - Counted from
     - Why
   * - data, rst_n
     - 0.8 ns min, 1.2 ns max
     - the edge at the clk pin
     - the bench launches them from its own clock, halfway between edges, and we allow 0.2 ns either way
   * - unit_p, unit_n, bal
     - 0 ns
     - the flops' mean clock arrival
     - nothing samples the codes, but each must settle before the flops launch the next one

The release of ``rst_n`` has no removal check at the reset synchroniser, which takes it at any phase. Its recovery check stays.

The output budget uses ``at_mean_arrival`` from sign-off's SDC helper (``signoff help timing``). Before the clock tree it is a plain ``-clock clk``, and after it a reference pin at the flop nearest the mean arrival. So the flow repairs timing only after the tree, with the SDC read again (``SKIP_CTS_REPAIR_TIMING`` and ``POST_CTS_TCL``).

Corners
-------

The flow times two corners in one session, slow with ``sky130_fd_sc_hd__ss_n40C_1v60`` and fast with ``sky130_fd_sc_hd__ff_n40C_1v95``. Of the kit's two ss views at 1.60 V, the cold one is the slower for this block. In an OpenROAD session of our own on the routed layout of the run below, ss_100C_1v60 gave 0.40 ns of setup slack where ss_n40C_1v60 gives 0.20 ns. The kit has no view at 1.98 V, so 1.95 V stands for the top of the supply range.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND, SYNTH_HIERARCHICAL
     - slang, 1
     - each retime_flop stays a module until it is mapped, so the equal retiming flops are not merged
   * - VERILOG_DEFINES
     - ``-DSYNTHESIS``
     - each retime_flop then holds the kit's dfbbp_1 and a buf_2, as in the project's own synthesis
   * - DONT_USE_CELLS
     - or2, or3, or4 and their inverted-input forms
     - at the slow corner an or3 behind a flop takes 1 ns
   * - BUFFER_PORTS_ARGS
     - ``-buffer_cell sky130_fd_sc_hd__buf_4``
     - the stock choice is a delay cell
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns each
     - repair works on estimated wires, and the routed extraction moves the slack a little
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the output budget moves to the tree first
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 25%, 0.5
     - a die of 65 um square (the DIEAREA of the routed DEF)
   * - PRE_*_TCL hooks
     - ``flow/tie_padding.tcl``
     - one free site on each side of the conb_1 tie cell at every legalisation, because conb_1 beside some cells breaks npc.2
   * - POST_FINAL_REPORT_TCL
     - ``flow/final_figures.tcl``
     - writes the slack of each corner and the count of unrouted nets

The tie cell holds the D input of the reset synchroniser's first flop high.

The simulated netlist
---------------------

The whole-circuit benches do not simulate the routed netlist. They run ``build/logic/shaper_logic.v`` from our own Yosys script (``scripts/synth_logic.ys``), converted to SPICE on the kit's transistor netlists, with one clkbuf_16 as its clock tree. After the figures of the routed netlist the script therefore times that netlist too, in OpenSTA with the same SDC, corners and derate and an ideal clock (``flow/simulated_timing.tcl``), and prints ``simulated_setup_slack_ns`` and ``simulated_hold_slack_ns``. The rows logic_simulated_setup_slack and logic_simulated_hold_slack hold both at zero or more.

Last run
--------

These figures come from the flow bench in the CI run of commit 197a44d, on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (ss_n40C_1v60)
     - Fast (ff_n40C_1v95)
     - Worst
   * - setup slack, routed
     - 0.0180 ns
     - 0.7312 ns
     - 0.0180 ns
   * - hold slack, routed
     - 0.4439 ns
     - 0.1716 ns
     - 0.1716 ns
   * - setup slack, simulated netlist
     -
     -
     - 0.0486 ns
   * - hold slack, simulated netlist
     -
     -
     - 0.0363 ns

There were no violations (0 DRC errors, 0 antenna nets, 0 unrouted nets). The routed netlist holds 96 cells, of which 34 are flops and 14 are retiming flops, all fourteen dfbbp_1. On the routed netlist the testbench gave 0 failures and the reset test 0 unknown outputs. The routed netlist's worst setup check is the recovery of a product-term flop against the release from the reset synchroniser's second stage, whose two flops now sit in a module of their own (reset_flop). The bench prints the simulated netlist's worst slack only; the per-corner figures of that netlist were not kept in this run.

Design review
=============

The plan of the shaper was reviewed before design work by reviewers who had only the specification and the plan. Later changes to the architecture went through the same kind of review. Each row below is a failing case that a review showed, the fix that was taken, and the bench or run that covers it. Figures in the last column come from schematic runs unless the row says otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Supply ripple at 10 MHz: with a 300 pF decap, a short pass device and the pass gate held to vss by a Miller capacitor, 50 mV pp on vdd leaves 4 to 6 mV pp (up to 150 mV pp on the rail) at ss, 1.62 V, full-scale code.
     - misses a limit
     - Pass gate driven from a diode-connected PMOS on vdd that the pass device mirrors; at least 1 nF of decap (MIM over MOS); pass device L 0.5 um.
     - ripple row with 30 mismatch samples at every corner; the ripple bench also prints the supply rejection at 10 MHz.
   * - Phase margin at 4 mA: the output pole lands inside the planned crossover, 20 to 46 degrees.
     - misses a limit
     - Compensation capacitor splits the poles; crossover well below the output pole; the divider's tap-tree pole counts in the margin.
     - phase_margin row at 4, 9 and 14 mA and codes 0, 16 and 31 at every corner.
   * - Pass device headroom at ss, 125 C, 1.62 V and a trimmed rail of 1.30 V is at no corner of the plan.
     - misses limits at an allowed crossing
     - Corner ss_hot added to the locked corners; pass device sized there with 150 mV to spare.
     - every row at ss_hot; every bench prints pass_margin_mv.
   * - The operating-point guard "within 5% of 1.2 V" refuses correct trimmed rails (1.29 V, 1.12 V) and passes a rail stuck at the wrong code.
     - breaks CI
     - Each bench compares the rail with vref times the divider ratio of its code, within 1.5%, and checks that the pass device is out of triode.
     - tests of the whole-circuit guard with a good rail, a rail 2% low and a pass device in triode (tests/test_wholecircuit.py); rail_error and pass_margin figures in every bench log.
   * - Reset clears every retiming flop, so the rail falls to 12 uA of load and then steps by 12 mA at release.
     - breaks start-up and the first symbols
     - Reset to code 0 with the balance units on: P side cleared, N side and balance set.
     - reset values in the logic; the logic's reset test in Icarus is not built yet and stands in signoff/pending.
   * - Setup slack at 500 MHz with two gate levels between flops is negative at ss_n40C_1v60.
     - misses the slack row
     - Product terms registered a symbol early, one gate between flops.
     - function_corners row (prbs5 at every corner); the slack rows wait for the flow, listed in signoff/pending.
   * - A whole PRBS-9 period of the whole circuit takes 15 to 35 minutes.
     - misses the CI time aim
     - CI runs the first 128 bits from an operating point with en high and the logic in reset; the full period is a make target.
     - CI wall time in the README.
   * - The pre-drivers' switching charge (7 to 10 pC a data transition) droops a 300 pF rail by 23 to 33 mV.
     - costs margin
     - Pre-drivers on their own rail vpd, fed from vreg through 4.8 ohm with its own MOS decap; at least 1 nF on vreg.
     - function_typical and function_corners rows; the droop in the model is not built yet (signoff/pending).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The Miller capacitor from vreg to the first stage's output closes a positive feedback loop. The path from the first stage's output through the NMOS transconductor, the diode-connected PMOS and the pass device to vreg has two inversions, so the capacitor feeds a rise back in phase.
     - misses a limit (oscillation or latch-up)
     - The capacitor returns from vreg to the diode side of the first stage's NMOS mirror, which inverts its current into the stage's output.
     - stability bench (loop gain at both breaks); enable and start-up benches settle without ringing or latching.
   * - The fb probe cannot see the inner loop (vreg, capacitor, first stage, second stage, pass device), which stays closed when fb is opened. With a 1:200 mirror the pass-gate pole sits near 4 MHz and the inner loop has about 20 degrees of margin.
     - misses a limit, hidden from the bench
     - The ldo exports a second break, gate_drv and gate. The stability bench opens each break in turn and reports the lowest margin over every unity crossing of both loop gains. The mirror ratio is 1:20.
     - phase_margin row at every corner, load and code.

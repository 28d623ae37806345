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
     - the logic's reset test in Icarus (logic_reset row), which checks the reset code and counts unknown outputs from reset through ten clocks after release.
   * - Setup slack at 500 MHz with two gate levels between flops is negative at ss_n40C_1v60.
     - misses the slack row
     - Product terms registered a symbol early, one gate between flops.
     - function_corners row (prbs5 at every corner); the slack rows of the routed logic and of the simulated netlist (flow bench).
   * - A whole PRBS-9 period of the whole circuit takes 15 to 35 minutes.
     - misses the CI time aim
     - CI runs the first 128 bits from an operating point with en high and the logic in reset; the full period is a make target.
     - CI wall time in the README.
   * - The pre-drivers' switching charge (7 to 10 pC a data transition) droops a 300 pF rail by 23 to 33 mV.
     - costs margin
     - Pre-drivers on their own rail vpd, fed from vreg through 4.8 ohm with its own MOS decap; at least 1 nF on vreg.
     - function_typical and function_corners rows; the model carries the droop through the rail's measured response and the block run's rail current (sidelobe and model_agreement rows).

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

Review of the changed regulator
-------------------------------

The two fixes above change the architecture, so the changed regulator was reviewed again by a reviewer who had only the specification, the plan and the change. The review used hand calculation and a small linear model of the loop; no circuit was simulated in it. Its cases, and where the first-cut ldo stands on each:

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the mirror running at the input pair's branch current, the mirror pole sits only about twice above the outer crossover. A case with 4 pF and a 2 MHz crossover oscillates at 11 to 21 MHz, which the gate probe shows (-22 to -66 degrees) and the fb probe hides (97 to 102 degrees).
     - misses a limit
     - Inject into a node of much lower impedance than the pair's. The first stage is folded into a cascoded NMOS mirror with 20 uA injected into each side (10 uA a side from the pair), the capacitor lands on the mirror's diode side, and a series 20 pF and 3 kOhm network on the first stage's output sets the outer crossover.
     - stability row, gate and fb probes, at every corner, load and code.
   * - A series resistor with the capacitor into the low-impedance mirror node adds no useful zero and lowers the mirror pole (52 degrees falls to 13 degrees at 20 kOhm).
     - costs margin
     - No series resistor on the compensation capacitor.
     - stability row.
   * - At a 1:200 mirror the pass-gate pole is 2 to 5 MHz, and the gate follows vdd within only 5.9% at 10 MHz, which alone gives 4.1 mV pp at the output.
     - misses the ripple limit
     - Mirror ratio 1:20.
     - ripple row with mismatch at every corner (worst 1.39 mV pp); supply rejection printed by the stability and ripple benches.
   * - The capacitor loop's crossover near 10 MHz and the gate-drain capacitance of the second-stage NMOS (which sees full vdd ripple) move the rail at 10 MHz.
     - costs margin
     - Keep that capacitance small against the compensation capacitor and the crossover away from 10 MHz.
     - ripple row.
   * - The rail slews at the tail current over the compensation capacitance, about 2.1 to 2.7 us at ss, -40 C, against 2 us.
     - misses the settling limit
     - A start-up aid feeds the first stage's output while the rail is below about 0.6 V, the tail runs at 20 uA and the series capacitor on the first stage's output is 20 pF. The first cut with 40 pF took 2.0 to 2.8 us at ss_cold and ss_hot; the reworked regulator settles in 0.25 to 1.40 us.
     - settling row at every corner and codes 0, 16 and 31 (worst 1.40 us at ss_cold, code 0).
   * - A phase margin taken as 180 - abs(angle) after wrapping to plus or minus 180 degrees reads +62 degrees for a loop at -62 degrees, and voltage-only injection at the gate shows no crossing at all.
     - breaks the stability bench
     - Two-injection (Tian) probe at both breaks; the phase is unwrapped from its DC value, normalised into (-270, 90] degrees, and tests cover a loop with positive feedback at DC.
     - tests/test_loopgain.py.
   * - The load type changes the margin by up to 49 degrees in a slow design.
     - costs margin
     - The stability bench uses the current-sink load, the worse of the two.
     - stability row.
   * - A standard-threshold PMOS pair at 0.6 V common mode leaves no headroom at ss, -40 C, 1.62 V.
     - dead regulator
     - pfet_01v8_lvt input pair.
     - stability and start-up rows at ss_cold.
   * - A conditionally stable loop is not caught by a phase-margin figure alone.
     - costs margin
     - The stability bench prints the loop gain at every -180 degree crossing of both breaks and the least gain margin (see the review of the first cut below).
     - stability bench log; tests/test_loopgain.py.

Review of the first cut
-----------------------

The first cut (every block on transistors, met at the four corners on its schematic) was read as at a design review, with runs of the shortest benches at the crossings. Figures are from the schematic of the bias, regulator and pre-drivers with the extracted output array unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Phase margin 44.95 degrees at ff, 125 C, 1.62 V, low passives, 4 mA, code 0 (divider break, 2.3 MHz), and only 46.3 at ff_hot.
     - misses a limit at an allowed crossing
     - Pass mirror 1:10, Cc 9.1 pF, tail 30 uA, 2.5 kOhm and 16.7 pF on the first stage's output (doc/failures/ldo_light_load_margin.rst). The worst margin is now 56.3 degrees at ff_hot_low_supply and 56.5 at ff_hot, both at 4 mA and code 0. This changes the plan's 1:20 mirror, so the change was reviewed again (below).
     - phase_margin row at every locked corner; the same row at the three crossings in signoff/crossings.toml, which CI runs.
   * - Unit skew puts glitches of about 0.1 V on the mid level.
     - costs side-lobe suppression and model agreement
     - The dac_block bench now drives the pre-drivers from the logic's own retiming flops at the rail that the tester trim picks, and shows that the skew comes mostly from the two kinds of retiming flop (dfrtp_1 and dfstp_1, 136 to 415 ps apart at the pre-driver inputs). The pre-driver got lvt pull-ups and a cascoded input stage, which holds its own rise and fall within 35 to 155 ps. The skew stays at 62 to 509 ps, against the plan's 30 ps, until the logic uses one kind of retiming flop (doc/failures/retiming_flop_kinds.rst, predriver_corner_skew.rst).
     - dac_block bench (skew_ps, flop_skew_ps, chain_skew_ps). The model carries the measured move of each kind of symbol, glitches included, and the prbs5 bench's agreement_db holds it to the transistors: 0.018 to 0.200 dB over the corners in the CI run of commit d27863b (extracted array), against the row's 1.5 dB.
   * - A side-lobe window that is not one steady-state period misreads the transistors by up to 2.8 dB.
     - breaks the agreement row
     - The prbs5 bench takes exactly one period (248 ns) from 15 bits into the data, and refuses a window that starts less than two bits plus the decoded latency into the data or ends after the data plus the latency.
     - tests/test_model.py (one period of a known periodic signal, windows outside the steady state refused); model_agreement row at every corner.
   * - The start-up bench loaded the regulator with 100 Ohm and 20 pF.
     - start-up judged on a stand-in
     - The start-up bench instantiates shaper_analog at the reset code, with the unit inputs on the ramping supply.
     - startup row at every corner and crossing (worst 0.018% at ff_hot_high_passives).
   * - The rail fell from 0.83 V to 0.72 V at enable at ss_hot, code 0, when the start-up aid let go.
     - costs margin
     - The aid charges the capacitor side of the first stage's network, also charges md, and lets go when a copy of the second stage conducts (doc/failures/ldo_enable_dip.rst).
     - enable bench, rail_fall_mv: at most 2.75 mV over every corner, crossing and code.
   * - No gain margin was reported.
     - a conditionally stable loop would pass
     - The stability bench prints the loop gain at every -180 degree crossing of both breaks and the least distance from unity. No crossing lies above unity at any corner or crossing, and the least gain margin is 10.1 dB (ss_cold, 14 mA, gate break).
     - tests/test_loopgain.py with three equal poles and a known conditionally stable loop; the stability bench's log.

Review of the changed regulator
-------------------------------

The new mirror ratio and compensation were read by a reviewer who had only the specification, the plan and the change, with hand calculation and small ngspice runs of the regulator alone (ideal 10 uA bias sinks, 100 Ohm load).

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, -40 C, 1.62 V, code 31, with ideal bias sinks and a 100 Ohm load, the start-up aid lets go, the rail jumps, Cc pulls o1 below the sense point and the aid fires a second time. The rail falls by 78 mV after its first rise (71 mV with low passives, 58 to 60 mV at tt). No limit is missed there (settling 1.05 us).
     - costs margin
     - Not taken yet. A latch that lets the aid fire once per enable would remove the second firing, but not the 60 mV fall at tt that the Cc kick leaves without it. With the real bias block and the analog level at the reset code, the enable bench shows no second firing and at most 2.75 mV of fall, because the bias lines come up more slowly than ideal sinks.
     - enable bench (rail_fall_mv) at every corner and crossing.

The reviewer also checked, and found sound, the phase margin over both breaks at every corner and crossing (least 56.0 degrees in its own bench), the gain margin (least 9.9 dB), the pass device and second stage headroom at ss, 125 C, 1.595 V and a 1.33 V rail at 14 mA, the gate's tracking of vdd at 10 MHz (within 3%), rail ripple (better than with the 1:20 mirror), the tail's headroom, the aid's leakage when off, enable into a heavy load, a slow supply ramp, power-down and re-enable, and the new gate input's state in power-down. Not checked there: the real bias block, mismatch, and whole-circuit power.

Review of the floorplan of the output array
-------------------------------------------

Before the array was drawn, its floorplan was read by a reviewer who had only the specification, the plan, the floorplan and the schematic. The reviewer worked the cases by hand calculation, small numeric solves and one-device Magic, netgen and ngspice runs. The drawing answers every case below (``signoff run signoff/dac_array.toml``, extracted).

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Magic extracts a 5.73 um p+ poly segment as the fixed-width model ``sky130_fd_pr__res_high_po_5p73``, which netgen does not match with the schematic's generic ``res_high_po w=5.73``.
     - breaks LVS
     - The schematic names ``res_high_po_5p73``. It reads about 1% higher at tt, common to every segment, and trim takes it up.
     - LVS of the array.
   * - Netgen keeps shorted dummies, so the layout has three more devices than the schematic.
     - breaks LVS
     - The dummies are tied-off instances in the schematic.
     - LVS of the array.
   * - Magic reports a segment's length as the drawn body plus 0.16 um, 1.9% over the schematic's 8.625 um.
     - breaks LVS
     - The body is drawn 8.465 um long.
     - LVS of the array.
   * - A label on the text purpose makes no port, and ports come out in the layout's order, so a bench could swap nets without LVS noticing.
     - wrong circuit simulated
     - Every port is labelled on its metal's pin purpose. The extracted subcircuit line was compared by hand with the schematic's and is the same.
     - LVS of the array; the extracted netlist's port line.
   * - No n-well tap in the slot: Magic's latch-up rule fails in the middle of the row, and with no tap at all the well floats.
     - breaks DRC and LVS
     - A contacted n-tap strip under the pull-up's source bus in every slot.
     - Magic's full DRC and LVS.
   * - One extracted device per finger (1248 MOSFETs in place of 28) makes a 100 ns transient of the array 5.5 times slower, about 13.6 minutes more on the whole-circuit run.
     - misses the CI time budget
     - ``layout/merge_fingers.py`` merges parallel fingers after extraction (864 into 30), and the benches simulate the merged netlist through the cell's ``extracted`` key. The held levels agree to the last printed digit at tt (0.019057% of span on both), and a 100 ns transient of the array took 2.2 s against 66 s.
     - LVS of the merged netlist; ``tests/test_merge_fingers.py``.
   * - The bus stack did not fit the slot as planned, and a one-sided stack would load the two outputs unequally (about 390 fF against 60 fF).
     - costs margin
     - Rails at the top and bottom of the slot, a free met4 band between them, and the two met5 outputs straddling it. Each output now extracts at 567 fF, equal within 0.1 fF, which is a 14 ps time constant behind 25 Ohm against a 2 ns symbol.
     - extracted capacitance of outp and outn.

The reviewer also checked, and found sound, the unit order (under 0.02% of span from a linear gradient, 0.068% from a 1% quadratic bow of sheet resistance), the strap resistances, the rails' IR drop and electromigration at 125 C. The drawn straps differ by at most 0.106 Ohm on vreg, 0.128 Ohm on vss and 0.164 Ohm on the outputs (printed by ``make layout``). The electromigration margin of the balance units' heads was thin in the first drawing and was widened (see the layout failure notes).

Review of the model and the flow
--------------------------------

The spectrum model, its two benches, the logic's flow script and its Icarus benches were read by a reviewer who had no part in them and had only the specification and the plan besides the code and the run folders. The review ran one spectrum bench at tt (commit 53f0412), numpy rebuilds of the model from a recorded prbs5 run, mutations of the model's tests on copies, and OpenSTA on the routed and the simulated logic netlists. Figures below are from those runs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The whole-circuit benches simulate the logic from the project's own synthesis, which mapped b0 and b2 onto or3_1 and or2_0 cells that the flow keeps out. In OpenSTA at ss_n40C_1v60 with the 5% derate that netlist has -0.187 ns of setup slack, and the gate-level testbench cannot see it.
     - costs margin
     - The terms of b0 and b2 are registered in both polarities, so every retiming flop sees one NAND, NOR or AOI, and the reset release comes from two flops of half the load each (doc/failures/logic_simulated_netlist_timing.rst). The simulated netlist now keeps 0.049 ns of setup and 0.082 ns of hold slack.
     - the flow bench times the simulated netlist on every run; rows logic_simulated_setup_slack and logic_simulated_hold_slack.
   * - The two kinds of retiming flop skew the units. At tt the four clock-to-output delays alone take the ideal staircase from 25.02 to 24.16 dB, and the transistors at ss_cold read 22.99 dB. Nothing in the flow reports the skew.
     - costs margin
     - Not taken in this change. The side-lobe row keeps 7.8 dB of margin at its worst corner and the stretch row 2.8 dB, and the fix (one kind of flop with a strong output) changes the logic's reset structure. It stays recorded in doc/failures/retiming_flop_kinds.rst and under the README's weak points.
     - the dac_block bench's skew figures (make blocks); prbs5's transistor_suppression_db at every corner.
   * - The tt side-lobe figure first written down (24.10 dB) came from a run with the earlier jitter estimate of 13.4 ps.
     - wrong record
     - Figures in the documents come from the named CI run.
     - the spectrum row at tt in CI.
   * - Mutations of the model's rail and jitter terms (frequency axis 128 times too low, H(f) conjugated, the block current's sign flipped, jitter doubled, the noise band doubled, the held residual doubled) each passed every test, because each moves this design's figure by at most 0.05 dB.
     - breaks the project's test rule
     - Known-answer tests of a one-pole rail against a square current (step, time constant and causality), of a jittered edge moved by exactly its shift, of the held residual, of the block current's sign and of the noise band. The prbs5 bench also prints the correlation of the model's rail with the transistors' rail (rail_correlation).
     - tests/test_model.py; rail_correlation in the prbs5 log.
   * - The steady-state guard of the window counted from the data, not from the output. A window starting one bit into the data was admitted and read 6.07 dB of disagreement.
     - latent
     - The steady state starts two bits after the data plus the decoded latency (``steady_state`` in ``shaper/stimulus.py``), for prbs5 and for make spectrum-full.
     - tests/test_model.py (a window in the register's fill is refused).
   * - The prbs5 bench takes 9.6 to 10.8 minutes a corner, over the plan's 10 minutes for one run, and about 3 minutes of it repeat the spectrum bench's block runs.
     - costs the CI time aim
     - The model's block run uses 8 bits in place of 13 and still holds every kind of symbol twice.
     - CI wall time in the README.

The reviewer also worked these cases and found them sound: the prbs5 window anywhere from 2 to 31 bits into the data (24.137 to 24.150 dB at tt), the agreement at every corner (0.02 to 0.22 dB), averaging the symbols of one kind (a spread of 7.5 mV at most, 0.015 dB), memory longer than one symbol (0.11 to 0.45 mV rms), the model's rail against the transistors' (correlation 0.94, removing the rail term costs 0.025 dB), the planted pre-driver swap (12.35 dB at tt, caught by the side-lobe row), the logic's sixteen register states against the table, the hold false path from rst_n, and the routed netlist's slack at six Liberty views, all positive.

Review of the signed-off design
-------------------------------

The signed-off design was read again as at a design review and run on a clean clone, and the plan's next steps (the whole core drawn, one kind of retiming flop) were read by a reviewer with only the specification and the plan. The findings that belong to this step are below; the modes and the filter stage have their own.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A clean-clone ``make test`` with TERM unset never ends: the gate-netlist test ran Yosys with pytest's temporary folder (37 characters) as TMPDIR, and Yosys and its abc child wait on each other's pipe.
     - breaks CI
     - Every Yosys run gets a short TMPDIR of its own under /tmp (``scripts/build_logic.sh``, the gate-netlist test; the flow already set /tmp). Every tool that a test or bench starts has a limit: ngspice batch runs and session commands (``shaper/session.py``), Icarus and vvp (``benches/logic.py``), the OpenROAD flow, OpenSTA and the gate-level run (``benches/flow.py``), and patch, Yosys and the bench in the logic tests. A hang then fails with the tool's name.
     - tests of the limits with a hung ngspice command and a hung tool (``tests/test_session.py``, ``tests/test_flow.py``); the logic build with TERM unset and a 41-character TMPDIR; the clean-clone CI run with TERM unset.
   * - A synchronous reset of the retiming flops leaves every output unknown until the first clock edge and a random code with the clock stopped (up to 18 mA on the rail), with a second gate in front of each flop.
     - breaks the reset test
     - The reset stays asynchronous with the same code. Each of the fourteen retiming flops is the kit's dfbbp_1, instantiated in ``retime_flop`` under SYNTHESIS with the unused pin tied high, so the project's synthesis and the flow's both map all fourteen to one cell with one load (the buf_2 behind it, which drives the pre-driver). The two second-stage reset flops moved to a module of their own.
     - logic bench and reset test on the RTL and on the gate netlist; the flow's rows, with logic_retiming_flops counting fourteen dfbbp_1 in the routed netlist.
   * - The skew budget must name which skew: the split between a P unit and its N complement is common mode (54 ps costs 0.008 dB at 250 MHz), while a same-side unlike edge (unit 0 off while units 3 to 5 turn on, on the 1/6 to 1/2 step) leaves a dip for the length of the skew.
     - breaks a bench's meaning
     - The dac_block bench prints both at the tester-trimmed rail, from the clock pin to the units' gates: like_skew_ps (units that move the same way on one edge) and unlike_skew_ps (a rising and a falling gate of the same side). With one kind of flop, a buffer behind each and the drawn pre-driver, like edges are 2.5 to 6.9 ps and unlike edges 55 to 181 ps over the corners and crossings, against 30 ps each. The unlike edges miss it because dfbbp_1's output rises later than it falls (``doc/failures/retiming_flop_kinds.rst``), and the model carries the cost in its transition responses.
     - the dac_block bench (``make blocks``, ``make crossings``) and its tests with known skews in either order; the model's suppression at every corner and the prbs5 agreement row.
   * - Unmerged extracted fingers would grow the core's devices about 2.4 times, and the 128-bit whole-circuit run past 20 minutes.
     - breaks CI
     - Every drawn leaf's extracted netlist goes through ``layout/merge_fingers.py`` before a bench simulates it (the decap's 2600 MOS fingers become 2 devices, the pass leaf's 2207 become 9); LVS still compares the leaf as drawn.
     - CI wall time and the longest single run in the README. In the CI run of commit 197a44d the 128-bit prbs9 run took 24 min 22 s on the extracted core, over the plan's 10 and the finding's 15 minutes, so the merge alone does not hold the run time.
   * - CI's critical path waited behind the 240 mismatch runs of dc and ripple before the whole-circuit runs started.
     - misses the CI time aim
     - The whole-circuit benches, the flow and the spectrum bench are listed first in ``signoff/shaper.toml``, and ``make signoff`` starts the models configuration on six cores at once while the other configurations share the remaining two.
     - CI wall time and the longest single run in the README. The listing did not help: the sign-off starts runs in the order of the locked rows, so dc and ripple still went first. The CI run of commit 197a44d took 3494 s against the aim of 1800 s; the other configurations beside it cost nothing on the critical path.

Review of the core's floorplans
-------------------------------

Before each leaf of the rest of the core was drawn, its floorplan was read by a reviewer who had no part in the design and had only the specification, the plan and the floorplan. The reviewer worked the cases by hand calculation and small ngspice runs of the kit's devices in scratch decks. Each leaf's floorplan note under ``doc/`` gives the drawing as built. Figures in the fix column come from the leaf's own configuration on its extracted layout unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pre-driver: its row drove the input from an ideal source with 100 ps edges, while a dfbbp_1 on vdd gives 490 ps rising and 119 ps falling edges at ss_cold, and the flop's own rise-fall split (52 to 353 ps over the corners) is above 30 ps everywhere, so no fixed pre-driver skew can cancel it.
     - misses a budget
     - The row drives the input through a kit buffer on vdd and the 15 fF wire, with vpd at each corner's trimmed rail and ss_hot added, and limits the cell's own rise less fall to 20 ps (5 to 15 ps in magnitude over the four corners). The path from the clock pin is measured in the dac_block bench with the drawn pre-driver and the logic's dfbbp_1; the flop's split is what remains of the plan's 30 ps budget and is written up as a failure with the model's cost.
     - predriver row (``signoff/predriver.toml``); like and unlike edge skews of the dac_block bench.
   * - Bias: the row had no mismatch run, and a 40-sample kit run of the listed devices gives 9.54 uA with 7% sigma, about 21% at 3 sigma, shared by both outputs.
     - hides a risk
     - Both output rows run 30 seeds at every corner, with limits of 5.4 to 19.9 uA taken from regulator runs at both ends of the range (1.85 us settling at 5.43 uA, ss_cold; 55.9 degrees at 19.96 uA, ff_hot). The lowest extracted seed is 0.1 uA above the low limit at ss_cold. The drawn mirror also coupled about 14 fF of vdd into ng, which cost up to 2 dB of the regulator's supply rejection, so ng got a 1.3 pF MOS decap.
     - bias rows (``signoff/bias.toml``); the regulator's ripple and stability rows.
   * - Error amplifier: the second stage's drive nets met their trunks through one via2, 11 times the kit's limit at 1.5 mA and 125 C, with about 9 Ohm of source strap that capacitance-only extraction does not see.
     - breaks electromigration
     - Arrays of 35 via2 where each drive track meets its trunk, 80 vias and 270 contacts on gate_drv, and the drive placed beside its trunks; the script prints 0.84 Ohm on vss and 0.74 Ohm on gate_drv with their cut counts.
     - printed straps and their test (``tests/test_ldo_amp_straps.py``).
   * - Error amplifier: the offset's mismatch is 1.65 mV sigma by hand, not the floorplan's 3 mV at 3 sigma, and the row had no mismatch run; ss_hot was missing.
     - hides a risk
     - The offset row runs 30 seeds at tt, ss_cold, ss_hot and ff_hot against 6 mV on mean plus and minus 3 sigma; the worst is -4.06 mV (tt) with 1.3 mV sigma.
     - amp_offset row (``signoff/ldo_amp.toml``).
   * - Pass device: each row's gate poly bar was contacted at one end only, about 1.75 kOhm into 0.46 pF (0.8 ns), which capacitance-only extraction hides and which costs about 0.1 degree of phase for every MHz of the inner loop's crossover, against 1.3 degrees between the signed-off margin and the plan's 55.
     - costs margin
     - Every gate bar is contacted under every source and drain below an li1 and met1 strap of about 7 Ohm, and the drains reach their buses on met2 (``doc/failures/layout_pass_gate_bar.rst``).
     - pass_margin row (``signoff/ldo_pass.toml``, 152.9 mV at ss_hot against 146 mV); the phase-margin row on the extracted core.
   * - Pass device: the feedback sense point exists only as a label, because the level above has no layout.
     - estimate
     - The vreg pin at the middle of the vreg plate's lower edge is the sense point, and the floorplan note says that the level above takes the divider's top from it by a strap of its own (0.5 Ohm at 12 mA is 6 mV, which the trim removes).
     - the dc bench's trimmed swing.
   * - Decap: the drawn MOS gives 683 pF, not the plan's 750 pF, so vreg has 982 pF (927 pF at the worst crossing) against 1.04 nF, and rail ripple would reach 2.12 mV against the plan's 2.0 mV.
     - misses a budget
     - Not changed. The signed-off schematic already held this gate area (974.5 pF at tt, 936.9 pF at ff_hot on its schematic), so the plan's 750 pF was an estimate; the drawn decap gives 1013.9 pF at tt and 971.8 pF at ff_hot with its planes. The ripple row is judged on the extracted core.
     - decap_vreg row (``signoff/decap.toml``, at least 927 pF); the ripple row.
   * - Decap: the vpd feed resistor's contacts add about 2.6 Ohm a head to its 4.8 Ohm body, which neither the model nor capacitance-only extraction holds.
     - costs margin
     - Eight contact columns a head bring the contacts to 0.66 Ohm, 5.48 Ohm in all, which the script prints (``doc/failures/layout_vpd_feed_contacts.rst``); the body keeps the schematic's size, so the simulated feed is 0.7 Ohm below the drawn one.
     - printed resistance and its test (``tests/test_decap_layout.py``).
   * - Decap: with five floorplans in, the leaves already sum to 0.251 mm2, over the plan's 0.25 mm2 for the core.
     - misses a budget
     - Not changed; the decap's area is set by the gate and MIM area that the signed-off schematic holds. The drawn core's area is given leaf by leaf in the README and the datasheet.
     - the README's area table.
   * - Divider: the kit's res_high_po heads and bodies drift in opposite directions with temperature, and the short tap segments are 15 to 23% head, so a hand model puts code 31 at 0.56% (mean plus 3 sigma) at -40 C, over the row's own 0.4%.
     - misses a project row
     - Answered with the kit's own simulation of the extracted string: the worst code is 0.194% at ss_cold and 0.213% at ff_hot (mean plus 3 sigma over 30 seeds), against 0.268% for the schematic at ff_hot. The 10 um taps are kept, since wider ones would add capacitance on the feedback node. The end resistors went to 3.0 um, so every piece is one generic res_high_po.
     - divider_ratio row (``signoff/ldo_divider.toml``, limit 0.4%).

Review of the drawn core
------------------------

The drawn core was read again as at a design review, with runs of the landed benches at points outside the locked corners, and the changed plan (the resistances that capacitance-only extraction hides, the fifth corner) was read by a reviewer with only the specification and the plan. Figures come from the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The pass gate's pin sat at the end of a 1 um met2 bus, about 18 Ohm into 55 to 66 pF (a pole near 160 MHz beside the inner loop's crossover), which capacitance-only extraction drops and the stability bench never saw.
     - costs gain margin and supply rejection
     - The gate pin is at the diode column and feeds a 5 um met3 bus, with each column's gate line on met2 and met3 in parallel. The pass leaf's script prints the effective resistance and the Elmore delay to the far fingers from its geometry (0.553 Ohm and 0.050 ns typical, 0.921 Ohm and 0.082 ns at 125 C with high resistors, against 0.2 ns). The regulator's level file carries it as a kit met5 resistor in series with the gate tie, so the stability, enable, startup and whole-circuit benches all see it.
     - the printed resistance and its tests on known geometries (``tests/test_straps.py``); the phase_margin row and the printed gain margin and rejection at every corner and crossing.
   * - The pass margin row read v(supply) - v(rail) outside 0.1 Ohm straps and without the 0.2 Ohm package resistor, so 5.7 mV of drop was never subtracted.
     - costs a project row's margin
     - The bench holds the rail at the vreg pin, puts the package resistor and the printed hot straps in series, and takes the margin at the leaf's own terminals. The whole-circuit, stability, enable and startup benches read the pass device's copy at the device's terminals inside the level file's straps.
     - pass_margin row (``signoff/ldo_pass.toml``, 147.2 mV at ss_hot against 146 mV).
   * - The leaves were joined by ideal wires, so the array's strap spread assumed three equal feeds of no resistance, and the feeds' drops were in no bench.
     - breaks the array's strap-matching claim
     - The level files carry a kit metal resistor for each feed as the assembly will route it (vdd to the pass device, vreg to the array, the decap and the divider's top, vss back from the array with its pre-drivers, the decap, amplifier, divider and bias). The divider's top is sensed where vreg enters the array, so the feed's drop lies inside the loop; the vreg feed is 0.036 Ohm typical and 0.056 Ohm at 125 C with high resistors, under 0.07 Ohm. The array's script prints its spread behind three equal 60 um feed branches: 0.038 Ohm on vreg and 0.045 Ohm on vss against 0.3 Ohm.
     - the array's printed spread and its tests of the rail network (``tests/test_straps.py``); the levels rows on the level with the feed resistors.
   * - At -40 C and 1.98 V the bias's start-up sense node sat at about 0.6 V and the start-up device pulled pg on every ripple peak, so the output ripple reached 4.88 mV pp at ss with high passives (3 mV limit) with a third harmonic twice its fundamental, where no locked corner looked.
     - misses a limit of the specification
     - The start-up branch compares currents five times or more apart (a 0.42 by 8 um pull-up, at most 2.4 uA, against two 4 by 0.5 um fingers on ng that each sink about the reference current), so su stays within 10 mV of vss once the reference runs, and the bias's mirrors went to L 4 um so that its current moves half as much with supply (see "Bias start-up branch firing on supply ripple"). The ripple at ss_cold_high_supply fell from 4.88 mV pp (nominal) to 0.596 mV pp over 30 seeds in the CI run of commit 3697223. The fifth locked corner ss_cold_high_supply runs every row, and the ripple bench prints the 10 MHz fundamental and the second and third harmonics beside the peak-to-peak.
     - the ripple and levels rows with mismatch at ss_cold_high_supply; the bias's start-up margin row at -40 C and 1.98 V over process and passives; the ripple bench's harmonics and their tests with a pure sine and a known third harmonic (``tests/test_measures.py``); the nominal ripple runs over the ranges (``make ripple-search``).
   * - The start-up margin is least at fast process, high supply and cold with high resistors, which the fifth corner (ss) does not hold.
     - misses a limit at an allowed point
     - The bias's configuration runs its rows at -40 C and 1.98 V with tt and with ss, ff, sf and fs at both passive corners, and at the two ends of its current over the ranges (5.80 to 18.64 uA over 30 seeds). The bias bench prints the sense node's peak under 50 mV pp of ripple against the start-up device's threshold, and start-up from zero current is shown again at every corner. The start-up margin is at least 500 mV over 30 seeds at every corner of the bias's configuration (ff_hot least).
     - bias_startup_margin, bias_ng_ripple and bias_startup rows (``signoff/bias.toml``); the startup row at every locked corner.

Review of the start-up aid's re-arm
-----------------------------------

The latch that re-arms the start-up aid was read by a reviewer who had only the specification, the plan and the change, with small ngspice runs of the amplifier on stand-ins for the rest of the regulator (ideal 10 uA bias sinks, an ideal divider, a resistive load).

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold, en returning after 0.15 to 0.65 us low left the aid off, settling in 2.23 us.
     - misses a limit
     - A latch armed while en is low fires the aid at every enable.
     - settling row's twenty returns of en
   * - The second stage's sense trips far above the 80 uA that its comment gave. In the reviewer's bench the trip lay at 3.85 mA of load plus or minus 0.68 mA (one sigma over 30 seeds) at fs, -40 C, 1.62 V, so drive_off can read high in regulation at 4 to 5 mA.
     - costs margin
     - Not changed. In regulation the latch, cleared at every enable, keeps the aid off. The aid always drives the second stage past the trip, so it clears the latch even when forced set in regulation (70 mV of overshoot, then cleared). The comment now gives the trip of the extracted stability bench without mismatch, 2.0 to 2.5 mA of load.
     - startup_aid_off row at 4, 9 and 14 mA at every corner and crossing (without mismatch).
   * - A 30 ns low pulse on en at 4 mA now fires the aid, and the rail peaks at 1.39 V at ss cold and 1.36 V at ff hot, against 1.20 V before. Settling is 0.58 and 0.66 us.
     - none
     - Not changed. No limit is set on overshoot, and 1.39 V is within the slices' supply range.
     - reviewer's runs only.

The reviewer also checked, and found sound, the latch's set and clear on en pulses of 1 to 30 ns at sf, ss and ff, the keeper against both switches, supply ramps of 1 and 20 us with en tied high and the latch forced to power up set, regulation at 4 and 14 mA with armed at 0, and the supply rejection at 10 MHz (within 0.001 dB of the amplifier before the change). Not checked there: the real bias block and pass leaf, codes 0 and 31, extracted parasitics, the loops' margins, and mismatch at hot corners. The reviewer also saw drive_off rise up to 0.55 V above vdd when en returns at ff, 125 C, 1.98 V, with and without the change. It is not changed.

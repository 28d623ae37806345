Whole-circuit runs too slow for CI
==================================

The prbs9 deck first ran with a maximum step of 25 ps, and a run of 128 bits had not finished after 17 minutes. prbs5 with a 50 ps maximum step and the project-wide reltol of 1e-4 took 12 min 41 s for two periods of PRBS-5.

Fix: the whole-circuit transients use a 100 ps maximum step and ngspice's default reltol, and only the held-code decks of the tester keep reltol at 1e-4. prbs5 at tt then took 5 min 46 s. It still gave 0 symbol errors, 24.56 mW against 24.53 mW and a decision margin of 95.5 mV against 95.9 mV, although the two runs also differ in the regulator (the slower one used its first cut), so this is not a clean comparison of the step alone. prbs9 still takes about 13 minutes, over the plan's budget of 10.

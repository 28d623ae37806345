Phase margin of a loop with positive feedback at DC
===================================================

The first loop-gain script unwrapped the phase from plus or minus 180 degrees at DC, so a loop with positive feedback at DC read 90 degrees of margin.

Fix: the starting phase is normalised into (-270, 90] degrees before unwrapping, and a test case with positive feedback at DC must give a failing margin.

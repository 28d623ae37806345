Pre-driver skew tuned at one corner
===================================

With the second-stage pfet at 15 um, chosen at tt, the skew between units grew to 54 ps at ss_cold in the dac block bench. That pull-up is the weakest and most loaded device of the chain, so it slows far more than the others at the slow, cold corner.

Fix: second stage p 20 um and n 5.5 um, which holds the skew between 6 and 14 ps at tt, ss_cold and ff_hot with a 1.2 V rail.

Still open: the skew follows the rail. With the rail at its trimmed extremes it is 78 ps at ss_cold (1.29 V) and 40 ps at ff_hot (1.12 V), against the budget of 30 ps. The budget is not a limit of the specification, and the spectrum model will carry the skew once it exists.

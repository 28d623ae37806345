Model-check failure in the bias start-up device
===============================================

A start-up PMOS of W 0.42 um and L 20 um in the bias gave a negative channel-length modulation parameter at ss, -40 C, and ngspice stopped on the model check.

Fix: W 1 um and L 8 um.

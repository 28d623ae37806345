Regulator input pair out of headroom
====================================

A pfet_01v8 input pair at the 0.6 V common mode put the tail device into triode at ss_cold (tail node at 1.619 V with vdd at 1.62 V), and the phase margin read 0 there in the stability bench. The standard pfet's threshold is about 1 V at that corner.

Fix: the pair is pfet_01v8_lvt, W 120 um and L 2 um, which also brings its offset to about 1 mV sigma.

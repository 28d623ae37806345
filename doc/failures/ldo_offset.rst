Rail offset from a low first-stage gain
=======================================

The first stage's gain was only about 20, so its output moving by 100 mV or more with load and corner showed up as up to 10 mV of offset at the input (1.5% load regulation in the first cut). Under mismatch the dc bench at tt then saw rail errors from -2.6% to +0.7% over 30 samples, and five samples fell outside the bench guard of 1.5%.

Fix: the first stage was folded into a cascoded NMOS mirror, the input pair was enlarged (offset sigma from 3.4 mV to about 1 mV), the injected currents were lowered to 20 uA and the divider was rebuilt with wide segments. The start-up bench with 10 mismatch samples then gave rail errors of 0.45% at most at tt, ss_cold and ff_hot.

Jitter estimate of a high-gain chain
====================================

The first estimate held each stage at its switching point, took the output noise of a ``.noise`` run from 1 MHz to 20 GHz and divided it by the output slope of a transient. For the pre-driver, three inverting stages with a small-signal gain of several hundred at that point, the output noise came out at 0.53 V rms and the jitter at 85 ps at tt, far beyond anything a 130 ps edge can carry. Held at its switching point, the chain amplifies noise over a band that a real edge crosses in a few tens of picoseconds.

Fix: each stage's input-referred noise is integrated only up to 1/(2 t_edge) of its own input edge, and divided by that edge's slope (clock buffer 100 ps, flop clock and pre-driver input from the edges of the model's block run). The pre-driver then gives 0.11 ps and the whole chain 0.13 ps at tt. It is still an estimate, since ngspice has no periodic noise analysis, and every log labels it so.

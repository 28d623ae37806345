Rail low at 14 mA
=================

A narrow second-stage NMOS with 200 ohm of source degeneration needed more gate drive than the first stage's output could reach, so the rail sat 20% low at 14 mA in the stability bench.

Fix: a 200 um second stage without degeneration.

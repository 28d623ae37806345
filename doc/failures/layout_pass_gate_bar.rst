Pass device gates behind an uncontacted poly bar
================================================

The first drawing of the pass device joined each row's 20 gates in a poly bar 0.3 um tall and about 18 um long, contacted only at the cell's left edge. That is about 60 squares of poly, some 3 kOhm in series with 0.7 pF of gate for each row, and a lag of a fraction of a nanosecond across the fingers. Capacitance-only extraction leaves the resistance out, so the stability bench on the extracted leaf could not have shown the phase it costs in the inner loop.

Fix: the bar is 0.4 um tall and contacted below every source and drain, 21 contacts a row, under an li1 and met1 strap that runs to the gate contact. The drains, which crossed the bar on met1, now leave their fingers on met2. The strap is about 7 ohm from end to end.

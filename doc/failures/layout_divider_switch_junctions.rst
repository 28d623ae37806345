Wide switch junctions couple vdd into the divider taps
======================================================

The first drawing of the divider's transmission gates had 0.8 um source and drain strips, to leave room for the gate straps. Each pfet's drain then had 0.8 um2 of junction to the n-well on vdd, against 0.29 um2 in the schematic, on every tap and select node. With that layout in place of the divider's schematic, the regulator's supply rejection at 10 MHz in the stability bench at tt fell from 31.96 dB to 29.8 dB at 4 mA.

Fix: the gates' strips are back to 0.29 um, and a short met1 jog at the gap between the two devices takes each input and output to its stub. The same bench then gives 30.2 to 30.7 dB. That is above the schematic's worst case (29.29 dB at 14 mA, code 31), but still up to 1.5 dB below the schematic at 4 mA. The rest of the difference has not been traced.

Latch-up distance in the amplifier's rows
=========================================

The first drawing of the error amplifier put a 2 um tap at each end of every row and between some islands. Magic's full rules then reported 40 LU.3 errors (p-diffusion 15 um or more from an n-tap) and 7 LU.2 errors (the same for n-diffusion and p-taps), on the tops of the 20 um fingers and in the middle of the long islands. The kit's KLayout deck does not check these distances. It did report one rpm.1a error, because the rpm box around the 0.69 um resistor was only 1.09 um wide against 1.27 um.

Fix: every row is closed in a tap ring. The tap columns between islands run the row's whole height, and tap strips along the row, 0.4 um above and 1.0 um below the diffusion, join them on li1. No diffusion then lies more than about 11 um from a tap. The rpm box is drawn 1.27 um wide. Both decks then reported no errors.

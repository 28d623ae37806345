Pre-driver rise and fall drifting apart over the corners
========================================================

With its own row, the pre-driver was measured alone into one unit's gate at the rail that the trim picks at each corner (``benches/predriver.sp``, schematic, ideal 100 ps input edges). Its rise delay less its fall delay was 13 ps at tt, 37 ps at ss_cold and -25 ps at ff_hot. On a same-side unlike edge that difference goes straight into the 30 ps skew budget, and at ss_cold it used all of it before the flop had any share.

Each stage adds its pull-up delay less its pull-down delay to one edge and takes it from the other, with the sign alternating along the chain. When the pmos to nmos strength ratio moves with the corner, the three terms move together unless the middle stage's term is as large as the other two. In the first cut the output stage's term moved by about 165 ps between ss_cold and ff_hot, the middle stage's by 160 ps the other way, and the input stage's 60 ps were left over. A larger output stage made the spread worse (87 ps), because it slowed the middle stage's fall more than its rise.

Fix: xp2 went from 9.5 to 16 um, which makes the middle stage's rise fast against its fall and lets its term grow with the corner as the others do. The spread over tt, ss_cold and ff_hot fell from 62 ps to about 20 ps. xp1 then went from 1.65 to 3.11 um to centre the difference. On the extracted layout, driven through a kit buffer on vdd, the difference is 13.6 ps at tt, 5.0 ps at ss_cold, -14.9 ps at ss_hot and 1.0 ps at ff_hot, and the slower delay is 0.80 ns at most. The wider xp1 puts 1.6 um2 of gate on the flop instead of 1.1 um2.

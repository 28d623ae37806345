Time column of the agreement record
===================================

The prbs5 bench wrote the time of its one-period record with six digits, so the steps between samples of 15.6 ps varied by more than a part per million, and the datasheet's spectrum plot refused the file as not uniformly sampled.

Fix: the time column is written with eleven digits. The plot's check is kept, because a record that is not one uniform period would give a wrong spectrum.

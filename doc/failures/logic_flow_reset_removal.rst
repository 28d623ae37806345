Removal check on the reset input
================================

With rst_n constrained like data, the removal check at the reset synchroniser's first flop failed by 0.16 ns at ss_n40C_1v60, where the flop needs 0.79 ns of removal time.

Fix: the synchroniser takes the release of rst_n at any phase, so the SDC drops the hold-side (removal) check from rst_n with set_false_path -hold. The two flops of the synchroniser's second stage, which rst_n also resets, still hold a low D when it is released. The recovery check stays.

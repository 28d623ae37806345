Supply offset lost in the ripple transient
==========================================

The ripple bench's supply was a SIN source with zero offset. In a transient the SIN offset replaces the DC value, so the supply started at 0 V and the output ripple read 0 mV pp at tt.

Fix: the SIN source carries the supply as its offset. The output ripple then read 0.88 mV pp at tt, matching the 35 dB of small-signal rejection measured in the same run.

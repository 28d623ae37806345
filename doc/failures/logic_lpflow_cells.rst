Low-power isolation cells chosen by abc
=======================================

abc mapped plain gates to sky130_fd_sc_hd__lpflow_inputiso1p and lpflow_isobufsrc, which are meant for power gating.

Fix: the lpflow cells are passed as dont_use to abc and dfflibmap.

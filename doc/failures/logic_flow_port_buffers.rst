Delay cells as port buffers
===========================

The flow's buffer_ports put a clkdlybuf4s15_1 on every port. In a run where timing was met early nothing replaced them, and repair swapped some of them for the larger clkdlybuf4s18_2, so every retiming flop reached its pre-driver through a delay cell of about 0.4 ns with a slow edge.

Fix: BUFFER_PORTS_ARGS names sky130_fd_sc_hd__buf_4 as the port buffer.

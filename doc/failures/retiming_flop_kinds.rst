Retiming flops of two kinds, and the rise of the one kind left
==============================================================

The P-side retiming flops were dfrtp_1 and the N-side and balance flops dfstp_1, so that reset gives code 0 with the balance units on. Their outputs were 136 to 415 ps apart at mid-swing in the dac_block bench, and the units switched 62 to 509 ps apart.

Fix: every retiming flop is now dfbbp_1, the kit's one flop with both set and reset, with the unused pin tied high, so the reset stays asynchronous with the same code. The two sides' like edges now switch together: 2.5 to 6.9 ps at every corner and crossing.

What the one kind cannot fix is its own rise against its fall. dfbbp_1's Q rises much later than it falls into the 15 fF of wire and the pre-driver's input, 129 ps at tt and 310 ps at ss_cold, and on a same-side unlike edge (the 1/6 to 1/2 step, where unit 0 turns off while units 3 to 5 turn on) that difference goes straight into the skew. No fixed skew in the pre-driver can cancel it, because it grows 2.4 times from tt to ss_cold while the pre-driver's own difference barely moves (a weaker first-stage pull-up took out 87 ps at tt but only 78 ps at ss_cold). Driving the pre-driver from Q_N through an inverter left 82 and 212 ps.

So a buffer (buf_2) now sits behind each retiming flop, in the logic's netlist and in the dac_block bench, and the flop drives only the buffer's input. The OpenROAD flow buffers every output port anyway, so the simulated netlist now matches the routed one in this respect. With the drawn pre-driver, which keeps its own rise and fall within 15 ps, the dac_block bench at the tester-trimmed rail gives these skews from the clock pin to the units' gates (extracted pre-driver, array, amplifier, pass device, bias and decap; schematic divider):

.. list-table::
   :header-rows: 1

   * - Corner
     - Like edges (ps)
     - Same-side unlike edges (ps)
     - Unlike edges, flop without buffer (ps)
   * - tt
     - 2.9
     - 61.4
     - 117.8
   * - ss_cold
     - 3.3
     - 164.5
     - 358.1
   * - ss_hot
     - 3.3
     - 105.5
     -
   * - ff_hot
     - 2.9
     - 74.3
     -
   * - ff_hot_low_supply
     - 3.0
     - 106.1
     -
   * - ss_cold_low_passives
     - 6.9
     - 181.4
     -
   * - ff_hot_high_passives
     - 2.5
     - 54.9
     -

The like-edge skew meets the plan's 30 ps everywhere. The unlike-edge skew misses it at every corner and crossing: what is left is the flop's own rise against its fall at the buffer's input (57 ps at tt, 150 ps at ss_cold). Closing it would take a pre-driver whose first stage switches at a point that tracks the flop's slow rise, or a retiming cell with a balanced output, which the kit does not have with both set and reset.

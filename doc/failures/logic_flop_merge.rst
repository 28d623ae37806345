Duplicated retiming flops merged by synthesis
=============================================

Yosys folded equal bits of the retiming register and merged equal flops, so the netlist held 22 flops instead of 28 and one flop drove several pre-drivers. Keep attributes on the wires and on the flop cells did not stop it.

Fix: each retiming flop is its own retime_flop instance, read with read_slang --keep-hierarchy and held apart until after flop mapping and abc, then flattened. No merge pass runs after flattening.

Numeric net names in the SPICE netlist
======================================

Yosys names such as _09_ became SPICE nodes like 09, which read as numbers.

Fix: the converter puts n in front of any name that starts with a digit.

#!/bin/sh
# shaper_logic: RTL to gate netlist and SPICE subcircuit under build/logic
set -eu
cd "$(dirname "$0")/.."

kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
mkdir -p build/logic
rm -f build/logic/shaper_logic.v build/logic/shaper_logic.json build/logic/shaper_logic.spice
ln -sf "$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" build/logic/typical.lib

# synthesis
TMPDIR=/tmp yosys -q -l build/logic/synth.log scripts/synth_logic.ys

# SPICE from the written gate netlist, read back so that both files hold one netlist
yosys -q -p "read_liberty -lib build/logic/typical.lib; read_verilog build/logic/shaper_logic.v; hierarchy -check -top shaper_logic; write_json build/logic/shaper_logic.json"
python3 scripts/logic_to_spice.py build/logic/shaper_logic.json \
    --kit "$kit/spice/sky130_fd_sc_hd.spice" \
    --source build/logic/shaper_logic.v \
    --output build/logic/shaper_logic.spice

sed -n '/Number of cells/p;/cells$/p' build/logic/stat.txt | head -1

#!/bin/sh
# shaper_logic: RTL to gate netlist and SPICE subcircuit under build/logic
set -eu
cd "$(dirname "$0")/.."

kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
mkdir -p build/logic
rm -f build/logic/shaper_logic.v build/logic/shaper_logic.json build/logic/shaper_logic.spice
ln -sf "$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" build/logic/typical.lib

# Yosys's abc hangs under a long TMPDIR when TERM is unset, so every run gets a short
# one, and a limit so that a hang fails with the tool's name.
short=$(mktemp -d /tmp/yosys.XXXXXX)
trap 'rm -rf "$short"' EXIT
yosys_limited() {
    status=0
    TMPDIR="$short" timeout 600 yosys "$@" || status=$?
    if [ "$status" -eq 124 ]; then
        echo "yosys did not finish within 600 s: $*" >&2
    fi
    return "$status"
}

# synthesis
yosys_limited -q -l build/logic/synth.log scripts/synth_logic.ys

# SPICE from the written gate netlist, read back so that both files hold one netlist
yosys_limited -q -p "read_liberty -lib build/logic/typical.lib; read_verilog build/logic/shaper_logic.v; hierarchy -check -top shaper_logic; write_json build/logic/shaper_logic.json"
timeout 600 python3 scripts/logic_to_spice.py build/logic/shaper_logic.json \
    --kit "$kit/spice/sky130_fd_sc_hd.spice" \
    --source build/logic/shaper_logic.v \
    --output build/logic/shaper_logic.spice

sed -n '/Number of cells/p;/cells$/p' build/logic/stat.txt | head -1

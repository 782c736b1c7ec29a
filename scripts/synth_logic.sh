#!/usr/bin/env bash
# Synthesise rtl/output_logic.sv to sky130_fd_sc_hd and write its SPICE netlist into build/logic/
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/logic"
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
library="$kit/spice/sky130_fd_sc_hd.spice"

rm -rf "$out"
mkdir -p "$out"

# Stubs carry the SPICE pin order, so write_spice does not guess it from Liberty
python3 "$root/scripts/synth_spice_pins.py" stubs "$library" "$out/cell_stubs.v"

# Power-isolation lpflow cells are kept out, as the stock flow does.
# Yosys abc can hang with a private TMPDIR, so it is pinned to /tmp.
TMPDIR=/tmp yosys -q -l "$out/yosys.log" -p "
    read_slang $root/rtl/output_logic.sv --top output_logic
    synth -top output_logic -flatten
    dfflibmap -dont_use *lpflow* -liberty $liberty
    abc -dont_use *lpflow* -liberty $liberty
    opt_clean -purge
    tee -o $out/stat.txt stat -liberty $liberty
    write_verilog -noattr $out/output_logic.v
    read_verilog -lib $out/cell_stubs.v
    write_spice -neg VGND -pos VPWR $out/output_logic_yosys.spice
" > /dev/null

python3 "$root/scripts/synth_spice_pins.py" netlist "$library" \
    "$out/output_logic_yosys.spice" "$out/output_logic.spice" | tee "$out/cell_count.txt"

#!/usr/bin/env bash
# Build the d_cosim shared object of the output logic into build/cosim/
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
vlnggen="${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}"

rm -rf "$out"
mkdir -p "$out"
cd "$out"

# vlnggen takes the output name from a *.v argument. With *.sv sources the
# name comes out empty and the object is written as ".so" (or verilated.so,
# the script's own fallback), so we rename it. The exit status of ngspice
# says nothing about the build, so the file is checked instead.
ngspice -b "$vlnggen" -- --top-module output_logic_cosim \
    "$root/rtl/output_logic_cosim.sv" "$root/rtl/output_logic.sv" \
    > vlnggen.log 2>&1 || true

for made in .so verilated.so; do
    if [[ -f "$made" ]]; then
        mv "$made" output_logic_cosim.so
        break
    fi
done

if [[ ! -f output_logic_cosim.so ]]; then
    cat vlnggen.log >&2
    echo "build_cosim: vlnggen made no shared object" >&2
    exit 1
fi

echo "$out/output_logic_cosim.so"

#!/usr/bin/env bash
# Decoder bench: runs benches/decoder.sp (all 16 gain codes through the Icarus
# co-simulation of rtl/vga_decoder.sv) and prints ngspice's output, which ends in the
# figure line "wrong_outputs = N". No corners: the decoder is logic at DVDD levels.
# Builds nothing: it needs build/rtl/vga_decoder.vvp, made by
#   iverilog -g2012 -s vga_decoder_cosim -o build/rtl/vga_decoder.vvp rtl/vga_decoder.sv
# Run folder: ${SIGNOFF_DIR:-build/decoder} under the project root (or absolute).
set -eu -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"

vvp="$root/build/rtl/vga_decoder.vvp"
if [ ! -f "$vvp" ]; then
    echo "decoder.sh: $vvp not found; build it first with:" >&2
    echo "  iverilog -g2012 -s vga_decoder_cosim -o build/rtl/vga_decoder.vvp rtl/vga_decoder.sv" >&2
    exit 2
fi

run="${SIGNOFF_DIR:-build/decoder}"
mkdir -p "$run"
run=$(cd "$run" && pwd)

# Copies with $ROOT replaced by the project root; the deck includes the copied subcircuit.
esc() { printf '%s' "$1" | sed -e 's/[\\|&]/\\&/g'; }
sed -e "s|\$ROOT|$(esc "$root")|g" spice/vga_decoder.spice > "$run/vga_decoder.spice"
sed -e "s|\$ROOT/spice/vga_decoder.spice|$(esc "$run/vga_decoder.spice")|g" \
    -e "s|\$ROOT|$(esc "$root")|g" benches/decoder.sp > "$run/decoder.sp"

cd "$run"
status=0
ngspice -b decoder.sp 2>&1 | tee decoder.log || status=$?
if [ "$status" -ne 0 ]; then
    echo "decoder.sh: ngspice failed (exit $status)" >&2
    exit "$status"
fi
if ! grep -Eq '^wrong_outputs = [0-9]+$' decoder.log; then
    echo "decoder.sh: figure line 'wrong_outputs = N' missing from ngspice output" >&2
    exit 1
fi

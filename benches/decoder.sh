#!/usr/bin/env bash
# Decoder bench, a command bench with no corners, run from the project root. Two tests of
# the gain-code register, each printing its figure:
#   reset_wrong_outputs  benches/decoder_reset.sv in Icarus alone, compiled here with
#                        rtl/vga_decoder.sv: outputs that are X, Z or other than code 0's
#                        pattern after the power-on reset and before any LD edge;
#   wrong_outputs        benches/decoder.sp in ngspice with the co-simulation image
#                        build/rtl/vga_decoder.vvp (make rtl): codes loaded with LD through
#                        100 to 300 ps of skew on G whose outputs differ from the code map.
# Run folder: ${SIGNOFF_DIR:-build/decoder} under the project root (or absolute).
set -eu -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
fail() { echo "decoder.sh: $*" >&2; exit 1; }

vvp="$root/build/rtl/vga_decoder.vvp"
[ -f "$vvp" ] || fail "$vvp not found; build it with make rtl"

run="${SIGNOFF_DIR:-build/decoder}"
mkdir -p "$run"
run=$(cd "$run" && pwd)

# reset test, Icarus alone
iverilog -g2012 -s decoder_reset -o "$run/reset.vvp" rtl/vga_decoder.sv benches/decoder_reset.sv \
    || fail "the reset testbench does not compile"
vvp -n "$run/reset.vvp" > "$run/reset.log" 2>&1 || { cat "$run/reset.log"; fail "the reset test failed to run"; }
grep -Eq '^reset_wrong_outputs = [0-9]+$' "$run/reset.log" || { cat "$run/reset.log"; fail "figure line 'reset_wrong_outputs = N' missing"; }

# skew test: the code sequence and its skewed G sources. Slots 0..15 count up with g0
# first and g3 last; slots 16..31 load 0, 15, 1, 14, .. 7, 8 with g3 first and g0 last,
# so every transition of many bits, 7 to 8 among them, is seen in both orders.
awk 'BEGIN {
    level[0] = "0"; level[1] = "{dvdd}"
    for (s = 0; s < 16; s++) { seq[s] = s; seq[16 + s] = (s % 2) ? 15 - (s - 1) / 2 : s / 2 }
    for (b = 0; b < 4; b++) pts[b] = "0 0"
    previous = 0
    for (s = 0; s < 32; s++) {
        start = 1e-9 + 2e-9 * s
        for (b = 0; b < 4; b++) {
            was = int(previous / 2^b) % 2; now = int(seq[s] / 2^b) % 2
            if (was == now) continue
            t = start + 1e-10 * (s < 16 ? b : 3 - b)
            pts[b] = pts[b] sprintf(" %.4g %s %.4g %s", t, level[was], t + 5e-11, level[now])
        }
        previous = seq[s]
    }
    print "* The code sequence of benches/decoder.sp and its skewed G sources; written by benches/decoder.sh"
    for (b = 0; b < 4; b++) print "vg" b " g" b " 0 pwl(" pts[b] ")"
    line = ".control\ncompose seq values"
    for (s = 0; s < 32; s++) line = line " " seq[s]
    print line "\n.endc"
}' > "$run/loads.spice"

cp benches/decoder.sp "$run/decoder.in.sp"
tclsh flow/flatten.tcl "$root" "$run/decoder.in.sp" "$run" > "$run/decoder.sp"
flow/run_ngspice.sh "$run/decoder.sp" || fail "the skew test's ngspice run failed"
grep -Eq '^wrong_outputs = [0-9]+$' "$run/decoder.log" || fail "figure line 'wrong_outputs = N' missing"

# both tests' lines, the figures last
grep -E '^reset ' "$run/reset.log"
grep -E '^(slot|codes loaded)' "$run/decoder.log" || true
grep -E '^reset_wrong_outputs = ' "$run/reset.log"
grep -E '^wrong_outputs = ' "$run/decoder.log"

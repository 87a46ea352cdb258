#!/usr/bin/env bash
# benches/fixed_code.sh BENCH CODE [POST...]: runs the deck benches/BENCH.sp, an analysis
# at one fixed gain code that needs a DC operating point (.ac, .noise, .op).
# The decoder runs in Icarus through d_cosim, which moves its outputs only as transient
# time advances (its outputs are 0 at an operating point) and runs once per ngspice
# process. So this runs ngspice twice, from the project root, as a sign-off command bench:
#  1. the decoder alone (spice/vga_decoder.spice, d_cosim and Icarus) at CODE, loaded by
#     an LD edge after a power-on reset in a short transient; its 72 outputs are written
#     as fixed sources into a subcircuit vga_decoder_cosim of the same ports (therm.spice);
#  2. the bench deck with the kit's models and the cells from $SIGNOFF_HEADER and
#     $SIGNOFF_NETLIST, and therm.spice in place of the decoder; every npn13G2's
#     thermal node starts at zero rise (flow/nodesets.sh).
# Then each POST (a command; "$SIGNOFF_DIR" names the run folder) runs. It prints
# ngspice's output and the POST's, and exits non-zero when a simulation or POST fails.
set -eu -o pipefail
bench=$1; code=$2; shift 2
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
dvdd=${SIGNOFF_DVDD:-1.2}
fail() { echo "fixed_code.sh: $bench: $*" >&2; exit 1; }

# 1. the decoder at CODE
mkdir -p "$run/decoder"
bits=""
for b in 0 1 2 3; do bits="$bits VG$b g$b 0 dc {$(( (code >> b) & 1 ))*dvdd}"$'\n'; done
{
    echo "decoder at code $code through d_cosim"
    echo ".param dvdd=$dvdd"
    echo ".include $root/spice/vga_decoder.spice"
    echo "VDVDD dvdd 0 {dvdd}"
    echo "VPOR por_n 0 pwl(0 0 0.1n 0 0.15n {dvdd})"
    printf '%s' "$bits" | sed 's/^ //'
    echo "VLD ld 0 pulse(0 {dvdd} 0.3n 50p 50p 0.4n)"
    echo "Xdec g0 g1 g2 g3 ld por_n dvdd $(seq -s ' ' -f 't%g' 0 71) 0 vga_decoder_cosim"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 10p 1n"
    echo "let i = 0"
    echo "while i < 72"
    echo '  set tn = "t$&i"'
    echo '  let vb = v($tn)[length(v($tn)) - 1]'
    echo '  echo "bit $&i $&vb"'
    echo "  let i = i + 1"
    echo "end"
    echo ".endc"
    echo ".end"
} > "$run/decoder/dec.sp"
tclsh flow/flatten.tcl "$root" "$run/decoder/dec.sp" "$run/decoder" > "$run/decoder/run.sp"
flow/run_ngspice.sh "$run/decoder/run.sp" || fail "the decoder run failed"
n=$(grep -c '^bit ' "$run/decoder/run.log" || true)
[ "$n" = 72 ] || fail "the decoder run printed $n of 72 outputs"
{
    echo "* The decoder's outputs at code $code, as d_cosim (Icarus) gave them; written by benches/fixed_code.sh"
    echo ".subckt vga_decoder_cosim g0 g1 g2 g3 ld por_n dvdd $(seq -s ' ' -f 't%g' 0 71) gnd"
    awk -v dv="$dvdd" '/^bit /{ lvl = ($3 > 0.9*dv) ? "{dvdd}" : (($3 < 0.1*dv) ? "0" : "bad");
        if (lvl == "bad") { print "decoder output " $2 " at " $3 " V is not a logic level" > "/dev/stderr"; exit 1 }
        print "Vt" $2 " t" $2 " gnd dc " lvl }' "$run/decoder/run.log"
    echo ".ends vga_decoder_cosim"
} > "$run/therm.spice"
echo "decoder at code $code: $(grep -c 'dc {dvdd}' "$run/therm.spice") of 72 steered units on IE"

# 2. the bench with the decoder's outputs fixed
sed -e "s|^\.include \$ROOT/spice/vga_decoder.spice|.include $run/therm.spice|" \
    -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" "benches/$bench.sp" > "$run/$bench.in.sp"
grep -q "^\.include $run/therm.spice" "$run/$bench.in.sp" || fail "the deck does not include spice/vga_decoder.spice"
{
    head -n 1 "$run/$bench.in.sp"
    cat "$SIGNOFF_HEADER"
    tclsh flow/flatten.tcl "$root" "$run/$bench.in.sp" "$run" | tail -n +2 | sed -e '/^\.end\s*$/Id'
} > "$run/$bench.body.sp"
{ cat "$run/$bench.body.sp"; bash flow/nodesets.sh "$run/$bench.body.sp"; echo ".end"; } > "$run/$bench.run.sp" \
    || fail "no thermal nodes to start"
# ngspice's own gmin steps of 10 first: steps of 2.5 missed the wiring deck's operating
# point with one cut in RL's tap at fast_hot, and ngspice's transient start after that
# ran for over 12 CPU-minutes. Steps of 2.5 found the eye deck's start at fast_hot where
# 10 missed it, so a failed run goes again at 2.5.
flow/run_ngspice.sh --gmin-retry "$run/$bench.run.sp" || { cat "$run/$bench.run.log"; fail "the bench run failed"; }
cat "$run/$bench.run.log"
for post in "$@"; do bash -e -o pipefail -c "$post"; done

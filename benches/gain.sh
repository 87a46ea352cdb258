#!/usr/bin/env bash
# benches/gain.sh [temp=T|temps=T,T,...] [vdd=V|vdds=V,V,...] [vcm_off=X] [sweep=C,C,...]
# [dir=FOLDER]: the gain bench as a sign-off command bench, run from the project root. The
# decoder runs alone once through d_cosim (benches/decoder_codes.sp) and its 16 patterns
# go, as vectors and 72 fixed sources, into benches/gain.sp, which runs in one ngspice
# process with the corner's models ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST). temp
# and vdd set the condition in place of the corner's; temps and vdds give a grid of
# conditions (every temperature at every supply), all in the same process; vcm_off moves
# the input common mode. At each code of sweep the gain is swept from 100 MHz to 40 GHz at
# the same operating point (ac_cCODE.dat; one condition only); dir is the run folder
# (default $SIGNOFF_DIR). Writes gain.dat there for one condition, and gain_kK.dat for
# condition K of a grid (temperature outer, supply inner) with conditions.txt listing them;
# exits non-zero when a simulation fails. Every npn13G2's thermal node starts at zero rise
# (flow/nodesets.sh), without which some operating points stalled.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
dvdd=${SIGNOFF_DVDD:-1.2}
temps=""; vdds=""; vcm_off=0; sweep=""
for arg in "$@"; do
    case $arg in
        temp=*|temps=*) temps=${arg#*=} ;;
        vdd=*|vdds=*) vdds=${arg#*=} ;;
        vcm_off=*) vcm_off=${arg#*=} ;;
        sweep=*) sweep=${arg#*=} ;;
        dir=*) run=${arg#*=} ;;
        *) echo "gain.sh: unknown argument '$arg'" >&2; exit 2 ;;
    esac
done
mkdir -p "$run/decoder"
fail() { echo "gain.sh: $*" >&2; exit 1; }
swept=(0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0)
for code in ${sweep//,/ }; do
    [[ $code =~ ^([0-9]|1[0-5])$ ]] || fail "sweep code '$code' is not 0 .. 15"
    swept[code]=1
done

# the conditions: the corner's own where none is given
number='^-?[0-9]+(\.[0-9]+)?$'
[ -n "$temps" ] || temps=$(sed -n 's/^\.temp \([^ ]*\) *$/\1/p' "$SIGNOFF_HEADER")
[ -n "$vdds" ] || vdds=$(sed -n 's/^\.param vdd=\([^ ]*\) *$/\1/p' "$SIGNOFF_HEADER")
[[ $vcm_off =~ $number ]] || fail "vcm_off '$vcm_off' is not a number"
condition_temps=(); condition_vdds=()
for t in ${temps//,/ }; do
    [[ $t =~ $number ]] || fail "temperature '$t' is not a number"
    for v in ${vdds//,/ }; do
        [[ $v =~ $number ]] || fail "supply '$v' is not a number"
        condition_temps+=("$t"); condition_vdds+=("$v")
    done
done
n=${#condition_temps[@]}
[ "$n" -ge 1 ] || fail "no condition: the header names no .temp or vdd"
[ -z "$sweep" ] || [ "$n" = 1 ] || fail "sweep takes one condition"
: > "$run/conditions.txt"
for ((k = 0; k < n; k++)); do echo "$k ${condition_temps[k]} ${condition_vdds[k]}" >> "$run/conditions.txt"; done

# decoder alone, 16 codes in one Icarus run
sed -e "s/^\.param dvdd=.*/.param dvdd=$dvdd/" benches/decoder_codes.sp > "$run/decoder/codes.sp"
tclsh flow/flatten.tcl "$root" "$run/decoder/codes.sp" "$run/decoder" > "$run/decoder/run.sp"
flow/run_ngspice.sh "$run/decoder/run.sp" || fail "the decoder run failed"
{
    echo "* The decoder's 16 patterns from one Icarus run, and 72 fixed sources in its place; written by benches/gain.sh"
    echo ".control"
    tr -d '"' < "$run/decoder/run.log" | awk -v dv="$dvdd" '
        /^code [0-9]+: / {
            code = $2; sub(":", "", code)
            if (NF != 74) { print "code " code ": " NF - 2 " outputs, not 72" > "/dev/stderr"; exit 1 }
            line = "compose code" code " values"
            for (i = 3; i <= NF; i++) {
                if ($i > 0.1*dv && $i < 0.9*dv) { print "code " code ": output " i - 3 " at " $i " V is not a logic level" > "/dev/stderr"; exit 1 }
                line = line " " $i
            }
            print line; n++
        }
        END { if (n != 16) { print n " of 16 codes from the decoder" > "/dev/stderr"; exit 1 } }'
    echo "compose swept values ${swept[*]}"
    # each value in parentheses, since ngspice reads "-40 -40" as a difference, and the
    # last one twice, since it holds a single value as a scalar that cannot be indexed
    echo "let conditions = $n"
    echo "compose condition_temp values $(printf '(%s) ' "${condition_temps[@]}" "${condition_temps[n-1]}")"
    echo "compose condition_vdd values $(printf '(%s) ' "${condition_vdds[@]}" "${condition_vdds[n-1]}")"
    echo "let vcm_off = $vcm_off"
    echo ".endc"
    echo ".subckt vga_decoder_cosim g0 g1 g2 g3 ld por_n dvdd $(seq -s ' ' -f 't%g' 0 71) gnd"
    for i in $(seq 0 71); do echo "Vt$i t$i gnd dc 0"; done
    echo ".ends vga_decoder_cosim"
} > "$run/codes.spice" || fail "the decoder's patterns are not usable"

# the VGA, every code in one process
sed -e "s|^\.include \$ROOT/spice/vga_decoder.spice|.include $run/codes.spice|" \
    -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" benches/gain.sp > "$run/gain.in.sp"
{
    head -n 1 "$run/gain.in.sp"
    cat "$SIGNOFF_HEADER"
    tclsh flow/flatten.tcl "$root" "$run/gain.in.sp" "$run" | tail -n +2 | sed -e '/^\.end\s*$/Id'
} > "$run/gain.body.sp"
{ cat "$run/gain.body.sp"; bash flow/nodesets.sh "$run/gain.body.sp"; echo ".end"; } > "$run/gain.run.sp" \
    || fail "no thermal nodes to start"
# Gmin steps of 2.5 were tried on five conditions only: where they miss a point, the deck
# runs again at ngspice's own steps of 10, which found every point before.
flow/run_ngspice.sh --gmin-retry "$run/gain.run.sp" || fail "the gain run failed"
grep '^code [0-9]*:\|^condition [0-9]*:' "$run/gain.run.log"
for ((k = 0; k < n; k++)); do
    grep -q "^condition $k: ${condition_temps[k]} C, ${condition_vdds[k]} V$" "$run/gain.run.log" \
        || fail "the run did not set condition $k (${condition_temps[k]} C, ${condition_vdds[k]} V)"
    grep -q "Doing analysis at TEMP = ${condition_temps[k]}" "$run/gain.run.log" \
        || fail "the run did not run at ${condition_temps[k]} C"
    [ "$(grep -c . "$run/gain_k$k.dat")" = 16 ] || fail "gain_k$k.dat does not hold 16 codes"
done
[ "$n" -gt 1 ] || cp "$run/gain_k0.dat" "$run/gain.dat"
for code in ${sweep//,/ }; do
    [ -s "$run/ac_c$code.dat" ] || fail "no sweep at code $code"
done

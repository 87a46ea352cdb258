#!/usr/bin/env bash
# benches/code_step.sh: the code-step bench, a sign-off command bench run from the project
# root. First the drive for 400 mVppd out at 1 GHz at codes 8 and 15 from the AC gain,
# each in its own process with the decoder's outputs fixed (benches/code_step_level.sp through
# benches/fixed_code.sh); then benches/code_step.sp with the decoder live, once with the
# signal and once with none (quiet = 1), each in its own process. Prints the steps' figures
# (meas/code_step.tcl on the signal run, the common mode's peak from the quiet run) and
# fails when a run fails or a hold does not show the code that LD should have loaded.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
fail() { echo "code_step.sh: $*" >&2; exit 1; }

# drive and steered-unit count at the higher codes
declare -A drive units
for code in 8 15; do
    dir=$run/level_c$code
    mkdir -p "$dir"
    SIGNOFF_DIR=$dir bash benches/fixed_code.sh code_step_level $code > "$dir/level.out" \
        || { cat "$dir/level.out"; fail "the level run at code $code failed"; }
    drive[$code]=$(sed -n 's/^drive_pk = //p' "$dir/level.out")
    units[$code]=$(sed -n 's/^decoder at code [0-9]*: \([0-9]*\) of 72.*/\1/p' "$dir/level.out")
    [ -n "${drive[$code]}" ] && [ -n "${units[$code]}" ] || fail "code $code: no drive or unit count in $dir/level.out"
    echo "code $code: drive ${drive[$code]} V peak for 400 mVppd out, ${units[$code]} of 72 steered units"
done

# the live run
sed -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" benches/code_step.sp > "$run/step.in.sp"
{
    head -n 1 "$run/step.in.sp"
    cat "$SIGNOFF_HEADER"
    tclsh flow/flatten.tcl "$root" "$run/step.in.sp" "$run" | tail -n +2 | sed -e '/^\.end\s*$/Id'
    echo ".param drive_8=${drive[8]} drive_15=${drive[15]}"
} > "$run/step.body.sp"
{ cat "$run/step.body.sp"; bash flow/nodesets.sh "$run/step.body.sp"; echo ".end"; } > "$run/step.run.sp" \
    || fail "no thermal nodes to start"
sed -e 's/^\(\.param drive_8=.*\) quiet=0$/\1 quiet=1/' "$run/step.body.sp" > "$run/quiet.body.sp"
grep -q '^\.param .* quiet=1$' "$run/quiet.body.sp" || fail "no quiet parameter in $run/quiet.body.sp"
{ cat "$run/quiet.body.sp"; bash flow/nodesets.sh "$run/quiet.body.sp"; echo ".end"; } > "$run/quiet.run.sp"
flow/run_ngspice.sh "$run/step.run.sp" || fail "the live run failed"
flow/run_ngspice.sh "$run/quiet.run.sp" || fail "the quiet run failed"

# each hold's code: 0, 15, 0, 7, 8, 7
for name in step quiet; do
    log=$run/$name.run.log
    grep '^hold ending' "$log" | sed "s/^/$name: /"
    mapfile -t held < <(sed -n 's/^hold ending .*: \([0-9]*\) of 72 steered units$/\1/p' "$log")
    [ "${#held[@]}" = 6 ] || fail "${#held[@]} of 6 holds in $log"
    [ "${held[1]}" = "${units[15]}" ] || fail "$name: code 15's hold has ${held[1]} units, the fixed run ${units[15]}"
    [ "${held[4]}" = "${units[8]}" ] || fail "$name: code 8's hold has ${held[4]} units, the fixed run ${units[8]}"
    [ "${held[3]}" = "${held[5]}" ] && [ "${held[3]}" -lt "${units[8]}" ] || fail "$name: code 7's holds have ${held[3]} and ${held[5]} units"
    [ "${held[0]}" = "${held[2]}" ] && [ "${held[0]}" -lt "${held[3]}" ] || fail "$name: code 0's holds have ${held[0]} and ${held[2]} units"
done

# common mode's peak, no signal
peaks=$(grep -E '^cm_peak_mv(_[1-4])? = [-+0-9.eE]+$' "$run/quiet.run.log") || true
[ "$(echo "$peaks" | grep -c .)" = 5 ] || fail "the quiet run printed $(echo "$peaks" | grep -c .) of 5 peak figures"
echo "$peaks"

(cd "$run" && tclsh "$root/meas/code_step.tcl" step.dat 1e9 15e-9 25e-9 25e-9 35e-9 45e-9 55e-9 55e-9 65e-9)

#!/usr/bin/env bash
# benches/drift.sh: the drift bench, a sign-off command bench run from the project root.
# At the corner's process, runs the gain bench (benches/gain.sp, all 16 codes) at each
# of -40, 27, 125 C and 2.375, 2.5, 2.625 V, three at a time, each in its own ngspice
# process with the corner's models ($SIGNOFF_HEADER, its .temp replaced) and cells
# ($SIGNOFF_NETLIST); the supply is set by the last .param vdd. It writes drift.dat
# (code, temp, vdd, gain in dB) and runs meas/drift.tcl on it, which holds every code
# against its own 27 C, 2.5 V value and prints gain_drift_db. Exits non-zero when a
# simulation or the script fails.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
sed -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" benches/gain.sp > "$run/gain.in.sp"
points=""
for t in -40 27 125; do for v in 2.375 2.5 2.625; do points="$points $t:$v"; done; done
one() {
    t=${1%%:*}; v=${1#*:}; dir=$run/t${t}_v$v
    mkdir -p "$dir"
    {
        head -n 1 "$run/gain.in.sp"
        sed -e "s/^\.temp .*/.temp $t/" "$SIGNOFF_HEADER"
        tclsh flow/flatten.tcl "$root" "$run/gain.in.sp" "$dir" | tail -n +2 | sed -e '/^\.end\s*$/Id'
        echo ".param vdd=$v"
        echo ".end"
    } > "$dir/run.sp"
    flow/run_ngspice.sh "$dir/run.sp" || { echo "drift.sh: the run at $t C, $v V failed" >&2; return 1; }
    grep -q "Doing analysis at TEMP = $t" "$dir/run.log" || { echo "drift.sh: the run at $t C did not run at $t C" >&2; return 1; }
}
export -f one; export run root SIGNOFF_HEADER
printf '%s\n' $points | xargs -P 3 -I{} bash -c 'one {}'
: > "$run/drift.dat"
for p in $points; do
    t=${p%%:*}; v=${p#*:}
    awk -v t="$t" -v v="$v" 'NF == 2 { print $1, t, v, $2 }' "$run/t${t}_v$v/gain.dat" >> "$run/drift.dat"
done
echo "drift: 16 codes at $(echo $points | wc -w) conditions, from $run/drift.dat"
tclsh meas/drift.tcl "$run/drift.dat"

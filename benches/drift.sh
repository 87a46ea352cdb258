#!/usr/bin/env bash
# benches/drift.sh: the drift bench, a sign-off command bench run from the project root.
# At the corner's process, runs the gain bench (benches/gain.sh, all 16 codes at their
# operating points) at each of -40, 27, 125 C and 2.375, 2.5, 2.625 V, in one ngspice
# process. It writes drift.dat (code, temp, vdd, gain in dB) and runs meas/drift.tcl on
# it, which holds every code against its own 27 C, 2.5 V value and prints gain_drift_db.
# Exits non-zero when a simulation or the script fails.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
run=$SIGNOFF_DIR
dir=$run/grid
mkdir -p "$dir"
bash benches/gain.sh dir="$dir" temps=-40,27,125 vdds=2.375,2.5,2.625 > "$dir/gain.log" 2>&1 \
    || { tail -3 "$dir/gain.log" >&2; echo "drift.sh: the gain runs failed" >&2; exit 1; }
: > "$run/drift.dat"
while read -r k t v; do
    awk -v t="$t" -v v="$v" 'NF == 2 { print $1, t, v, $2 }' "$dir/gain_k$k.dat" >> "$run/drift.dat"
    echo "drift: $t C, $v V: code 0 $(awk 'NR == 1 { print $2 }' "$dir/gain_k$k.dat") dB, code 15 $(awk 'NR == 16 { print $2 }' "$dir/gain_k$k.dat") dB"
done < "$dir/conditions.txt"
tclsh meas/drift.tcl "$run/drift.dat"

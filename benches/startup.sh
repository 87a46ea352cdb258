#!/usr/bin/env bash
# benches/startup.sh: the startup bench, a sign-off command bench run from the project
# root. Runs benches/startup.sp twice, VCC first and DVDD first, each in its own ngspice
# process (d_cosim runs Icarus once per process), one at a time, with the corner's models
# ($SIGNOFF_HEADER) and cells ($SIGNOFF_NETLIST). Prints each order's figures and settle_us,
# the later of the two. Fails when a run fails, when a log does not show the decoder's
# outputs from Icarus, or when the two orders end in different states (a latch in one).
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
fail() { echo "startup.sh: $*" >&2; exit 1; }
sed -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" benches/startup.sp > "$run/startup.in.sp"

for order in vcc_first dvdd_first; do
    dir=$run/$order
    mkdir -p "$dir"
    {
        head -n 1 "$run/startup.in.sp"
        cat "$SIGNOFF_HEADER"
        tclsh flow/flatten.tcl "$root" "$run/startup.in.sp" "$dir" | tail -n +2 | sed -e '/^\.end\s*$/Id'
        echo ".param vcc_first=$([ $order = vcc_first ] && echo 1 || echo 0)"
        echo ".end"
    } > "$dir/startup.sp"
    flow/run_ngspice.sh "$dir/startup.sp" || fail "the $order run failed"
    log=$dir/startup.log
    grep -E '^(end:|decoder|reference)' "$log" | sed "s/^/$order: /"
    units=$(sed -n 's/^decoder (Icarus): \([0-9]*\) of 72.*/\1/p' "$log")
    [ -n "$units" ] && [ "$units" -gt 0 ] || fail "$order: no decoder output came up; Icarus did not run"
    for figure in settle_us vbn_peak_v iref_peak_v; do
        value=$(sed -n "s/^$figure = //p" "$log")
        [ -n "$value" ] || fail "$order: $figure missing from $log"
        echo "${figure%_*}_${order}_${figure##*_} = $value"
    done
done

# a latch in one order shows as different end states
awk '/^end: / { v[FILENAME, $2] = $3; names[$2] }
     END {
         for (n in names) {
             a = v[ARGV[1], n]; b = v[ARGV[2], n]
             d = a > b ? a - b : b - a
             if (d > 0.02*(a > 0 ? a : -a)) {
                 print "startup.sh: " n " ends at " a " V after VCC first and " b " V after DVDD first" > "/dev/stderr"
                 bad = 1
             }
         }
         exit bad
     }' "$run/vcc_first/startup.log" "$run/dvdd_first/startup.log"
awk '/^settle_us = / { if ($3 > s) s = $3 } END { print "settle_us = " s }' "$run/vcc_first/startup.log" "$run/dvdd_first/startup.log"

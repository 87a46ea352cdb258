#!/usr/bin/env bash
# benches/startup.sh: the startup bench, a sign-off command bench run from the project
# root. Runs benches/startup.sp three times, each in its own ngspice process (d_cosim runs
# Icarus once per process), one at a time, with the corner's models ($SIGNOFF_HEADER) and
# cells ($SIGNOFF_NETLIST): VCC first, DVDD first (both 1 us ramps, 10 us apart), and VCC
# first with DVDD ramped over 100 us. Prints each run's figures; settle_us, the later of the
# two orders; cm_kick_mv, the larger of the two VCC-first runs; and vce_max_v, the largest
# of the three. Fails when a run fails, when no
# decoder output came up (Icarus did not run), or when the runs end in different states
# (a latch in one).
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
root=$(pwd)
run=$SIGNOFF_DIR
fail() { echo "startup.sh: $*" >&2; exit 1; }
sed -e "s|^\.include \$ROOT/benches/cells.spice|.include $SIGNOFF_NETLIST|" benches/startup.sp > "$run/startup.in.sp"

# case: name and its parameters
cases=(
    "vcc_first|vcc_first=1"
    "dvdd_first|vcc_first=0"
    "dvdd_slow|vcc_first=1 dvdd_ramp=100u tstop=125u tmax=100n"
)
for entry in "${cases[@]}"; do
    order=${entry%%|*}; params=${entry#*|}
    dir=$run/$order
    mkdir -p "$dir"
    {
        head -n 1 "$run/startup.in.sp"
        cat "$SIGNOFF_HEADER"
        tclsh flow/flatten.tcl "$root" "$run/startup.in.sp" "$dir" | tail -n +2 | sed -e '/^\.end\s*$/Id'
        echo ".param $params"
        echo ".end"
    } > "$dir/startup.sp"
    flow/run_ngspice.sh "$dir/startup.sp" || fail "the $order run failed"
    log=$dir/startup.log
    grep -E '^(end:|decoder|reset|reference|vce peak)' "$log" | sed "s/^/$order: /"
    figures="settle_us settle_bias_us settle_all_us vbn_peak_v iref_peak_v vce_max_v"
    [ "$order" = dvdd_first ] || figures="$figures cm_kick_mv"
    for figure in $figures; do
        value=$(sed -n "s/^$figure = //p" "$log")
        [ -n "$value" ] || fail "$order: $figure missing from $log"
        case $order:$figure in
            dvdd_slow:vce_max_v|dvdd_slow:cm_kick_mv|vcc_first:*|dvdd_first:*)
                echo "${figure%_*}_${order}_${figure##*_} = $value" ;;
        esac
    done
    units=$(sed -n "s/^units = //p" "$log")
    [ -n "$units" ] || fail "$order: units missing from $log"
    [ "$units" -gt 0 ] || fail "$order: no decoder output came up; Icarus did not run"
    echo "units_$order = $units"
done

# a latch in one run shows as different end states
for other in dvdd_first dvdd_slow; do
    awk '/^end: / { v[FILENAME, $2] = $3; names[$2] }
         END {
             for (n in names) {
                 a = v[ARGV[1], n]; b = v[ARGV[2], n]
                 d = a > b ? a - b : b - a
                 if (d > 0.02*(a > 0 ? a : -a)) {
                     print "startup.sh: " n " ends at " a " V in " ARGV[1] " and " b " V in " ARGV[2] > "/dev/stderr"
                     bad = 1
                 }
             }
             exit bad
         }' "$run/vcc_first/startup.log" "$run/$other/startup.log"
done
awk '/^settle_us = / { if ($3 > s) s = $3 } END { print "settle_us = " s }' "$run/vcc_first/startup.log" "$run/dvdd_first/startup.log"
awk '/^cm_kick_mv = / { if ($3 > s) s = $3 } END { print "cm_kick_mv = " s }' "$run/vcc_first/startup.log" "$run/dvdd_slow/startup.log"
awk '/^vce_max_v = / { if ($3 > s) s = $3 } END { print "vce_max_v = " s }' "$run"/*/startup.log

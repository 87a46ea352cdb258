#!/usr/bin/env bash
# flow/crossings.sh [N...]: runs the gain, vce, ac and startup benches, one run at a time,
# at the crossings of process, passives, temperature and supply that no corner covers
# (all six, or those numbered N, 1 to 6), through flow/sim.sh with each bench's command
# as signoff/celsiusflat_vga.toml gives it. Then meas/crossings.tcl writes the table:
# doc/crossings.md after all six, build/crossings/crossings.md after fewer. Exits
# non-zero only when the table cannot be written; failed runs go into the table.
set -eu -o pipefail
config=signoff/celsiusflat_vga.toml
runs=build/crossings
benches="gain vce ac startup"
combinations=(
    "slow, -40 C, 2.625 V|slow|wcs|-40|2.625"
    "fast, 125 C, 2.375 V|fast|bcs|125|2.375"
    "slow, fast passives, -40 C|slow|bcs|-40|2.375"
    "slow, fast passives, 125 C|slow|bcs|125|2.375"
    "fast, slow passives, -40 C|fast|wcs|-40|2.625"
    "fast, slow passives, 125 C|fast|wcs|125|2.625"
)
chosen=${*:-1 2 3 4 5 6}
mkdir -p "$runs"
results=$runs/results.txt
: > "$results"

for n in $chosen; do
    [[ $n =~ ^[1-6]$ ]] || { echo "flow/crossings.sh: combinations are numbered 1 to 6, not '$n'" >&2; exit 2; }
    IFS='|' read -r name corner passives temp vdd <<< "${combinations[n-1]}"
    dvdd=$([ "$corner" = slow ] && echo 1.08 || echo 1.32)
    for bench in $benches; do
        mapfile -t how < <(tclsh meas/crossings.tcl bench "$config" "$bench")
        log=$runs/$n.$bench.log
        echo "crossing $n ($name): $bench"
        status=ok
        CORNER=$corner PASSIVES=$passives TEMP=$temp VDD=$vdd DVDD=$dvdd RUNS=$runs \
            flow/sim.sh "${how[0]}" "$([ "${how[0]}" = deck ] && echo "${how[1]}" || echo "$bench")" \
            "${how[@]:$([ "${how[0]}" = deck ] && echo 2 || echo 1)}" > "$log" 2>&1 \
            || status="failed: $(grep -v '^\s*$' "$log" | tail -n 1 | tr '\t' ' ')"
        figures=$(grep -E '^[A-Za-z_]\w* = [-+0-9.eE]+\s*$' "$log" | paste -sd ';' - || true)
        printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$name" "$corner" "$passives" "$temp" "$vdd" \
            "$bench" "$status" "$figures" >> "$results"
        echo "  $status"
    done
done

table=$runs/crossings.md
[ "$chosen" = "1 2 3 4 5 6" ] && table=doc/crossings.md
tclsh meas/crossings.tcl table "$config" "$results" > "$table.new"
mv "$table.new" "$table"
echo "flow/crossings.sh: wrote $table"

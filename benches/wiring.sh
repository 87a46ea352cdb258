#!/usr/bin/env bash
# benches/wiring.sh: the wiring bench, a sign-off command bench run from the project root.
# Extraction is of capacitance only, so the core's wiring resistance and current density
# are read from its GDS by layout/wiring.py, connection by connection as
# build/layout/wiring.txt lists them (make layout writes both).
# Each connection's current is simulated here at the corner: the whole VGA at codes 0 and
# 15 (benches/wiring.sp through benches/fixed_code.sh, decoder outputs fixed), with the
# core from its schematic and an ammeter on each terminal that the table names. The core's
# DC currents come from the schematic because the capacitance-only extraction does not
# change them. A connection's current is the larger of the two codes.
# The RL and RE segments' values are simulated at the corner from their device lines in
# $SIGNOFF_NETLIST (model and geometry).
# Prints em_ratio_max, via_cuts_min, feed_drop_mv, rl_tap_pct, re_head_pct, and the
# extraction's capacitance on op and on (op_wiring_ff, on_wiring_ff, op_on_wiring_ff).
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PYTHON_EXE:?}"
root=$(pwd)
run=$SIGNOFF_DIR
table=$root/build/layout/wiring.txt
gds=$root/build/layout/vga_core.gds
fail() { echo "wiring.sh: $*" >&2; exit 1; }
[ -s "$table" ] || fail "no $table (make layout writes it)"
[ -s "$gds" ] || fail "no $gds (make layout writes it)"

# the metered core and the other blocks, from their schematics, apart from the netlist
# that sign-off gives
mkdir -p "$run/metered"
tclsh benches/wiring.tcl meter netlist/vga_core.spice "$table" "$run/metered/vga_core.spice" > "$run/ammeters.txt" ||
    fail "the ammeters could not be placed"
{
    echo "* the whole VGA's cells for the wiring bench, the core metered; written by benches/wiring.sh"
    echo ".include $run/metered/vga_core.spice"
    for cell in vga_unit vga_follower vga_bias vga_por vga_pulldown; do
        echo ".include $root/netlist/$cell.spice"
    done
} > "$run/metered/cells.spice"

# operating points at codes 0 and 15, one after the other
raws=()
for code in 0 15; do
    mkdir -p "$run/code$code"
    SIGNOFF_DIR=$run/code$code SIGNOFF_NETLIST=$run/metered/cells.spice \
        bash benches/fixed_code.sh wiring "$code" > "$run/code$code.log" 2>&1 ||
        { tail -n 20 "$run/code$code.log" >&2; fail "the operating point at code $code failed"; }
    grep '^decoder at code' "$run/code$code.log"
    raws+=("$run/code$code/wiring_op.raw")
done
tclsh benches/wiring.tcl sum "$table" "$run/ammeters.txt" xdut.xcore "${raws[@]}" \
    > "$run/currents.txt" 2> "$run/currents.log" || { cat "$run/currents.log" >&2; fail "no currents"; }

# RL and RE segments as the netlist draws them, at the corner
mkdir -p "$run/segments"
tclsh benches/wiring.tcl segments netlist/vga_core.spice "$SIGNOFF_NETLIST" "$run/segments/body.sp" ||
    fail "the segments could not be found in $SIGNOFF_NETLIST"
{
    echo "wiring bench: RL and RE segments at the corner"
    cat "$SIGNOFF_HEADER" "$run/segments/body.sp"
} > "$run/segments/run.sp"
flow/run_ngspice.sh "$run/segments/run.sp" || fail "the segments' run failed"
awk '$1 == "segment" { print $2, $3, $4 }' "$run/segments/run.log" > "$run/resistors.txt"
[ -s "$run/resistors.txt" ] || fail "the segments' run printed no values"

"$PYTHON_EXE" layout/wiring.py "$table" "$gds" --currents "$run/currents.txt" --resistors "$run/resistors.txt" \
    > "$run/reader.txt" || fail "layout/wiring.py failed"
grep -Ev '^(kit|piece) ' "$run/reader.txt"
for figure in em_ratio_max via_cuts_min feed_drop_mv rl_tap_pct re_head_pct; do
    grep -Eq "^$figure = " "$run/reader.txt" || fail "layout/wiring.py gave no $figure"
done
tclsh benches/wiring.tcl caps "$SIGNOFF_NETLIST" || fail "no wiring capacitance in $SIGNOFF_NETLIST"

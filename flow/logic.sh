#!/usr/bin/env bash
# usage: flow/logic.sh OUT (the flow's folders and the gate-level run all go into OUT)
set -eu -o pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd -P)
[ $# -eq 1 ] || { echo "usage: flow/logic.sh OUT" >&2; exit 2; }
: "${FLOW_HOME:?flow/logic.sh: FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?flow/logic.sh: PDK_ROOT must name the kit}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow/logic.sh: no flow at $FLOW_HOME" >&2; exit 2; }

out=$(realpath -m "$1")
case "$out/" in
    "$(realpath "$FLOW_HOME")"/*) echo "flow/logic.sh: $out lies in the flow" >&2; exit 2 ;;
    "$root"/build/?*) ;;
    "$root"/*) echo "flow/logic.sh: $out lies among the sources; give a folder under build/" >&2; exit 2 ;;
esac
mkdir -p "$out"

fail() { echo "flow/logic.sh: $*" >&2; exit 1; }

# synthesis to routing
cd "$out"
rm -rf logs objects reports results
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/logic/config.mk" WORK_HOME="$out" \
    NUM_CORES=2 finish > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 20 flow.log >&2
    fail "the flow failed (make exit $status, $out/flow.log)"
fi

logs=$out/logs/ihp-sg13g2/vga_decoder/base
reports=$out/reports/ihp-sg13g2/vga_decoder/base
results=$out/results/ihp-sg13g2/vga_decoder/base
for f in "$logs/6_report.json" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$results/6_final.v"; do
    [ -f "$f" ] || fail "the flow wrote no $f"
done

# worst slack over both corners, extracted, from the final report's metrics
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
metric() {
    local value
    value=$(sed -n "s/^[[:space:]]*\"finish__timing__$1__ws\": *\([^,]*\),\{0,1\}$/\1/p" "$logs/6_report.json")
    [[ $value =~ $number ]] || fail "no $1 slack in $logs/6_report.json"
    # an unconstrained design reports an infinite slack
    awk -v v="$value" 'BEGIN { exit !(v > -1e3 && v < 1e3) }' || fail "$1 slack $value: no path is timed"
    echo "$value"
}
setup=$(metric setup)
hold=$(metric hold)

# routing DRC left, and antenna violations after the last check
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
antenna=$(sed -n 's/^\[INFO ANT-0002\] Found \([0-9][0-9]*\) net violations\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $logs/5_2_route.log"

# routed netlist against the RTL
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
sed 's/^module vga_decoder (/module vga_decoder_gates (/' "$results/6_final.v" > gates.v
grep -q '^module vga_decoder_gates (' gates.v || fail "no module vga_decoder in $results/6_final.v"
iverilog -g2012 -s decoder_gates_tb -o gates.vvp "$root/benches/decoder_gates.sv" \
    "$root/rtl/vga_decoder.sv" gates.v "$cells/sg13g2_udp.v" "$cells/sg13g2_stdcell.v" \
    > gates.log 2>&1 || { cat gates.log >&2; fail "iverilog failed on the routed netlist"; }
vvp -n gates.vvp >> gates.log 2>&1 || { cat gates.log >&2; fail "the gate-level simulation failed"; }
mismatches=$(sed -n 's/^gate_mismatches = \([0-9][0-9]*\)$/\1/p' gates.log)
[[ $mismatches =~ ^[0-9]+$ ]] || { cat gates.log >&2; fail "no gate_mismatches in $out/gates.log"; }

# routed GDS against the flow's netlist, by the kit's KLayout LVS deck (the flow's own
# make lvs compares nothing on this platform)
: "${PYTHON_EXE:?flow/logic.sh: PYTHON_EXE must name a Python with the klayout module}"
mkdir -p lvs
cat > lvs/cdl.tcl <<EOF
read_db $results/6_final.odb
write_cdl -masters $FLOW_HOME/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl -include_fillers lvs/vga_decoder.cdl
EOF
openroad -exit -no_init lvs/cdl.tcl > lvs/cdl.log 2>&1 || { tail -n 5 lvs/cdl.log >&2; fail "openroad wrote no CDL"; }
grep -q '^\.SUBCKT vga_decoder ' lvs/vga_decoder.cdl || fail "no vga_decoder in $out/lvs/vga_decoder.cdl"
cat "$FLOW_HOME/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl" lvs/vga_decoder.cdl > lvs/schematic.cdl
rm -rf lvs/run
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" --layout="$results/6_final.gds" \
    --netlist=lvs/schematic.cdl --topcell=vga_decoder --run_dir=lvs/run --run_mode=deep > lvs/lvs.log 2>&1 \
    || { tail -n 5 lvs/lvs.log >&2; fail "the kit's LVS failed to run ($out/lvs/lvs.log)"; }
lvsdb=$(ls lvs/run/*.lvsdb 2>/dev/null | head -n 1)
[ -n "$lvsdb" ] || fail "the kit's LVS wrote no database ($out/lvs/lvs.log)"
"$PYTHON_EXE" "$root/flow/lvs_mismatches.py" "$lvsdb" > lvs/mismatches.txt || fail "the LVS database could not be read"
lvs_mismatches=$(sed -n 's/^mismatches = \([0-9][0-9]*\)$/\1/p' lvs/mismatches.txt)
[[ $lvs_mismatches =~ ^[0-9]+$ ]] || fail "no mismatch count in $out/lvs/mismatches.txt"
lvs_status=$(sed -n 's/.*| Status *| \([A-Z]*\) .*/\1/p' lvs/lvs.log | tail -n 1)
case $lvs_status/$lvs_mismatches in
    PASS/0) ;;
    FAIL/0|PASS/*) fail "the LVS summary ($lvs_status) disagrees with its database ($lvs_mismatches mismatches)" ;;
    FAIL/*) head -n 20 lvs/mismatches.txt ;;
    *) fail "no Status line in $out/lvs/lvs.log" ;;
esac

grep '^gate-level:' gates.log
echo "routing: $drc DRC, $antenna antenna nets"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna))"
echo "gate_mismatches = $mismatches"
echo "lvs_mismatches = $lvs_mismatches"

#!/usr/bin/env bash
# benches/loop.sh: the loop bench (benches/loop.sp), a sign-off command bench run from
# the project root. Runs the deck twice, one ngspice process after the other:
#   core    the core that sign-off gives ($SIGNOFF_NETLIST: the extraction of the drawn
#           core, or its schematic) with the loop legs added, since a capacitance-only
#           extraction has no wiring resistance (design review DR16, DR29): each leg
#           connection of build/layout/wiring.txt, every cut and metal run of it at the
#           kit's high corner as layout/wiring.py reads them from the GDS, in series with
#           the terminal that it names;
#   schem   the core's schematic (netlist/vga_core.spice) as drawn in xschem, no legs.
# Prints the core run's loop_db_c0 and loop_db_c15 (and ai_db, ieib_db), and
# loop_shift_db_c0 and loop_shift_db_c15, the core run against the schematic's.
set -eu -o pipefail
: "${SIGNOFF_DIR:?}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PYTHON_EXE:?}"
root=$(pwd)
run=$SIGNOFF_DIR
table=$root/build/layout/wiring.txt
gds=$root/build/layout/vga_core.gds
fail() { echo "loop.sh: $*" >&2; exit 1; }
[ -s "$table" ] || fail "no $table (make layout writes it)"
[ -s "$gds" ] || fail "no $gds (make layout writes it)"

# the legs, read from the GDS
"$PYTHON_EXE" layout/wiring.py "$table" "$gds" > "$run/reader.txt" || fail "layout/wiring.py failed"
awk '$1 == "conn" && $3 == "class=leg" {
        ohms = ""; terminal = ""
        for (i = 4; i <= NF; i++) {
            if ($i ~ /^ohm=/) ohms = substr($i, 5)
            if ($i ~ /^terminals=/) terminal = substr($i, 11)
        }
        print terminal, ohms
    }' "$run/reader.txt" > "$run/legs.txt"
[ -s "$run/legs.txt" ] || fail "$table holds no leg connection"
sed "s/^/leg /" "$run/legs.txt"

one() {
    local name=$1 netlist=$2 legfile=$3
    local dir=$run/$name
    mkdir -p "$dir"
    tclsh benches/loop_netlist.tcl "$netlist" "$dir/core.spice" "$legfile" > "$dir/probes.txt" ||
        fail "$name: the netlist could not be prepared"
    local script=""
    for role in qp qn sp sn; do
        local vector
        vector=$(awk -v r="$role" '$1 == "probe" && $2 == r { print $3 }' "$dir/probes.txt")
        [ -n "$vector" ] || fail "$name: no ammeter for $role"
        script="$script -e s/AM_${role^^}/$vector/"
    done
    {
        head -n 1 benches/loop.sp
        cat "$SIGNOFF_HEADER"
        sed -e "s|^\.include \$ROOT/benches/cells.spice|.include $dir/core.spice|" $script benches/loop.sp |
            tail -n +2 | sed -e '/^\.end\s*$/Id'
        echo ".end"
    } > "$dir/run.sp"
    rm -f "$dir/loop.txt"
    flow/run_ngspice.sh "$dir/run.sp" || fail "the $name run failed"
    # the figures go to loop.txt, apart from the log, where ngspice's warnings can land
    # inside a printed line
    [ -s "$dir/loop.txt" ] || fail "the $name run wrote no loop.txt"
    awk '!/^(ai_db|ieib_db|loop_db)_c(0|15) = [-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ { bad = 1; print "loop.sh: unread line: " $0 > "/dev/stderr" }
         END { exit bad }' "$dir/loop.txt" || fail "the $name run's loop.txt holds an unread line"
    [ "$(grep -c . "$dir/loop.txt")" = 6 ] || fail "the $name run's loop.txt holds no six figures"
}

# the schematic from the project, whatever sign-off gives
awk '/^\.subckt vga_core /,0' "$root/netlist/vga_core.spice" > "$run/schematic.spice"
one core "$SIGNOFF_NETLIST" "$run/legs.txt"
one schem "$run/schematic.spice" none

cat "$run/core/loop.txt"
for code in 0 15; do
    a=$(awk -v k="loop_db_c$code" '$1 == k { print $3 }' "$run/core/loop.txt")
    b=$(awk -v k="loop_db_c$code" '$1 == k { print $3 }' "$run/schem/loop.txt")
    [ -n "$a" ] && [ -n "$b" ] || fail "loop_db_c$code missing from a run"
    awk -v a="$a" -v b="$b" -v c="$code" 'BEGIN { d = a - b; if (d < 0) d = -d; printf "loop_shift_db_c%s = %.4g\n", c, d }'
done

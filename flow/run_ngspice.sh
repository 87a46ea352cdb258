#!/usr/bin/env bash
# flow/run_ngspice.sh [--gmin-retry] DECK: runs `ngspice -b` on DECK in DECK's folder,
# writing the log beside it (NAME.sp -> NAME.log), and fails, naming the log, when ngspice
# exits non-zero or its log holds a line that makes the results worthless (an error, a
# time step too small, an aborted run, a co-simulation or file that could not be opened).
# The one such check of the project's benches and runners.
# With --gmin-retry an operating point from ngspice's transient start fails the run too,
# since that start ends where its time runs out, settled or not; the deck then runs once
# more at the other gmin step factor (2.5 where it had ngspice's 10, 10 where it had 2.5),
# its first log kept as NAME.first.log. Each factor finds points that the other misses.
set -eu -o pipefail
retry=no
[ "${1:-}" != --gmin-retry ] || { retry=yes; shift; }
deck=$1
dir=$(dirname "$deck"); name=$(basename "$deck" .sp); log=$dir/$name.log
bad='^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|Message: .*(failed to|cannot open|mismatched)|Unable to open|Cannot open'

run() {
    (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "ngspice failed on $deck, see $log" >&2; return 1; }
    if grep -Eq "$bad" "$log"; then
        grep -E "$bad" "$log" | head -3 >&2
        echo "ngspice reported errors on $deck, see $log" >&2
        return 1
    fi
    if [ $retry = yes ] && grep -q 'Transient op' "$log"; then
        echo "an operating point of $deck came from ngspice's transient start, see $log" >&2
        return 1
    fi
}

run && exit 0
[ $retry = yes ] || exit 1
mv "$log" "$dir/$name.first.log"
if grep -Eq '^\.option.* gminfactor=2\.5( |$)' "$deck"; then
    sed -i -E 's/^(\.option.* )gminfactor=2\.5( |$)/\1gminfactor=10\2/' "$deck"
    factor=10
else
    grep -Eq '^\.end\s*$' "$deck" || { echo "$deck has no .end line to put a gmin option before" >&2; exit 1; }
    sed -i -E 's/^\.end\s*$/.option gminfactor=2.5\n.end/' "$deck"
    factor=2.5
fi
echo "flow/run_ngspice.sh: $deck failed; running it again at gmin steps of $factor"
run

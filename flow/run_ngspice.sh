#!/usr/bin/env bash
# flow/run_ngspice.sh DECK: runs `ngspice -b` on DECK in DECK's folder, writing the log
# beside it (NAME.sp -> NAME.log), and fails, naming the log, when ngspice exits
# non-zero or its log holds a line that makes the results worthless (an error, a time
# step too small, an aborted run, a co-simulation or file that could not be opened).
# The one such check of the project's benches and runners.
set -eu -o pipefail
deck=$1
dir=$(dirname "$deck"); name=$(basename "$deck" .sp); log=$dir/$name.log
bad='^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|Message: .*(failed to|cannot open|mismatched)|Unable to open|Cannot open'
(cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || { echo "ngspice failed on $deck, see $log" >&2; exit 1; }
if grep -Eq "$bad" "$log"; then
    grep -E "$bad" "$log" | head -3 >&2
    echo "ngspice reported errors on $deck, see $log" >&2
    exit 1
fi

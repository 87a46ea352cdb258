#!/usr/bin/env bash
# flow/nodesets.sh DECK: prints one .nodeset line that starts the thermal node of every
# npn13G2 in the flattened run deck DECK at zero rise (the kit's VBIC card has a thermal
# node t in each instance). A .nodeset holds a node only in ngspice's first iterations
# and then lets it go. With it, every operating point of the sign-off runs converged by
# gmin stepping; without it, some (slow, 125 C, 2.625 V; mismatch samples of the extracted
# core) failed gmin and source stepping and ngspice's transient start ran for tens of
# minutes (design notes, "Operating point with self-heating"). The deck's instances are
# walked from its top level down; fails when it holds no npn13G2.
set -eu -o pipefail
deck=${1:?flow/nodesets.sh: name the run deck}
# continuation lines (+) joined to their line first
awk '/^\+/ { line = line " " substr($0, 2); next } { if (NR > 1) print line; line = $0 } END { print line }' "$deck" | awk -v deck="$deck" '
    function walk(cell, path,    n, i, item, parts) {
        n = split(children[cell], item, " ")
        for (i = 1; i <= n; i++) {
            split(item[i], parts, ":")
            if (parts[2] == "npn13g2") { nodes = nodes " v(" path parts[1] ".t)=0"; count++ }
            else if (parts[2] in defined) walk(parts[2], path parts[1] ".")
        }
    }
    /^\.subckt / { cell = tolower($2); defined[cell] = 1; next }
    /^\.ends/ { cell = ""; next }
    /^\.control/ { control = 1; next }
    /^\.endc/ { control = 0; next }
    !control && /^[xX]/ {
        sub(/;.*/, "")
        for (i = 2; i <= NF; i++) if ($i ~ /=/) break
        children[cell == "" ? "(top)" : cell] = children[cell == "" ? "(top)" : cell] " " tolower($1) ":" tolower($(i - 1))
    }
    END {
        walk("(top)", "")
        if (count == 0) { print "flow/nodesets.sh: no npn13G2 in " deck > "/dev/stderr"; exit 1 }
        print ".nodeset" nodes
    }'

#!/usr/bin/env bash
# flow/core_nodesets.sh NETLIST: prints one .nodeset line that starts the thermal node of
# every npn13G2 inside vga_core (instance xdut.xcore of the fixture) at zero rise. With the
# extracted core, some mismatch samples sent the self-heating temperature to NaN in the
# first Newton steps, so gmin and source stepping failed and the slow transient start took
# over (design notes, "Operating point of the extracted core with mismatch"). Fails when
# NETLIST holds no vga_core or no npn13G2 in it.
set -eu -o pipefail
netlist=${1:?flow/core_nodesets.sh: name the netlist}
awk '
    function walk(cell, path,    n, i, item, parts) {
        n = split(children[cell], item, " ")
        for (i = 1; i <= n; i++) {
            split(item[i], parts, ":")
            if (parts[2] == "npn13g2") { nodes = nodes " v(" path "." parts[1] ".t)=0"; count++ }
            else if (parts[2] in defined) walk(parts[2], path "." parts[1])
        }
    }
    /^\.subckt / { cell = tolower($2); defined[cell] = 1; next }
    /^\.ends/ { cell = ""; next }
    cell != "" && /^[xX]/ {
        for (i = 2; i <= NF; i++) if ($i ~ /=/) break
        children[cell] = children[cell] " " tolower($1) ":" tolower($(i - 1))
    }
    END {
        if (!("vga_core" in defined)) { print "flow/core_nodesets.sh: no vga_core in " FILENAME > "/dev/stderr"; exit 1 }
        walk("vga_core", "xdut.xcore")
        if (count == 0) { print "flow/core_nodesets.sh: no npn13G2 in vga_core" > "/dev/stderr"; exit 1 }
        print ".nodeset" nodes
    }' "$netlist"

#!/usr/bin/env tclsh
# flow/flatten.tcl ROOT DECK RUNDIR: prints DECK with $ROOT replaced by ROOT and the
# project's own .include files written in place (the kit's model files stay included),
# so that ngspice reads one file, as sign-off gives it one. The Icarus file named in a
# d_cosim's sim_args is linked into RUNDIR and named there by a relative path, since
# ngspice lowers the case of that path.
lassign $argv root deck rundir
proc lines {root path} {
    set f [open $path]; set text [string map [list {$ROOT} $root] [read $f]]; close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} { set name [file join [file dirname $path] $name] }
            if {[string first $root/ $name] == 0} {
                lappend out "* included: $name" {*}[lines $root $name]
                continue
            }
        }
        lappend out $line
    }
    return $out
}
foreach line [lines $root $deck] {
    if {[regexp -nocase {^(\.model.*sim_args\s*=\s*\[\s*")([^"]+)(".*)$} $line -> head vvp tail]} {
        set link [file join $rundir [file tail $vvp]]
        file delete $link
        file link -symbolic $link $vvp
        set line "$head./[file tail $vvp]$tail"
    }
    puts $line
}

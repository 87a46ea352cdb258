# eye.test -- meas/eye.tcl on the stored PRBS7 eye and on eyes made from its bits.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

set case [file join [file dirname [file dirname $meastest::testdir]] tests cases eye prbs7_ideal.dat]

# the stored rows: time, data, output
proc stored {} {
    set rows {}
    set f [open $::case]
    while {[gets $f line] >= 0} {
        if {[string index $line 0] ne "*"} { lappend rows [regexp -all -inline {\S+} $line] }
    }
    close $f
    return $rows
}

# bits of the stored data, one a 100 ps bit, from its middle
proc bits {} {
    set rows [stored]
    set out {}
    set i 0
    for {set k 0} {$k < 143} {incr k} {
        set t [expr {($k + 0.5)*100e-12}]
        while {[lindex $rows $i+1 0] < $t} { incr i }
        lappend out [expr {[lindex $rows $i 1] > 0}]
    }
    return $out
}

# breakpoints of the bits at +-amplitude, each edge a 20 ps ramp from the bit's start;
# an edge is late by late ps when the bit before it repeated the one before that
# (pattern "run") or when it did not (pattern "single")
proc ramps {bits amplitude late pattern} {
    set level [expr {[lindex $bits 0] ? $amplitude : -$amplitude}]
    set points [list 0 $level]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set next [expr {[lindex $bits $k] ? $amplitude : -$amplitude}]
        if {$next == $level} continue
        set run [expr {$k >= 2 && [lindex $bits $k-2] == [lindex $bits $k-1]}]
        set t [expr {$k*100 + (($pattern eq "run") == $run ? $late : 0)}]
        lappend points $t $level [expr {$t + 20}] $next
        set level $next
    }
    lappend points 14300 $level
}

proc value {points t} {
    foreach {t1 v1} $points {
        if {$t1 >= $t} {
            if {![info exists t0] || $t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0)*($t - $t0)/($t1 - $t0)}]
        }
        set t0 $t1; set v0 $v1
    }
    return $v0
}

# rows: time, data at +-0.5 V, output at +-amplitude with its late edges
proc made {amplitude late pattern} {
    set bits [bits]
    merged [ramps $bits 0.5 0 run] [ramps $bits $amplitude $late $pattern]
}

# rows of two breakpoint lists (ps, V) at every breakpoint of either
proc merged {data output} {
    set times [lsort -real -unique [concat [dict keys $data] [dict keys $output]]]
    lmap t $times { list [expr {$t*1e-12}] [value $data $t] [value $output $t] }
}

test eye-1.1 {the stored eye: 400 mV high, 1 UI wide, 400 mVppd} -body {
    set figs [meastest::figures [meastest::run eye $case 100e-12 16]]
    meastest::check $figs eye_height_mv 400 1e-3 eye_width_ui 1 1e-6 eye_level_mvppd 400 1e-3
} -result {}

test eye-1.2 {twice the output: twice the height and level} -body {
    set rows [lmap row [stored] { list [lindex $row 0] [lindex $row 1] [expr {2*[lindex $row 2]}] }]
    set figs [meastest::figures [meastest::run eye [meastest::rows $rows] 100e-12 16]]
    meastest::check $figs eye_height_mv 800 1e-3 eye_width_ui 1 1e-6 eye_level_mvppd 800 1e-3
} -result {}

test eye-1.3 {the output's sign swapped: a closed eye, negative level} -body {
    set rows [lmap row [stored] { list [lindex $row 0] [lindex $row 1] [expr {-[lindex $row 2]}] }]
    set figs [meastest::figures [meastest::run eye [meastest::rows $rows] 100e-12 16]]
    meastest::check $figs eye_height_mv -400 1e-3 eye_width_ui 0 0 eye_level_mvppd -400 1e-3
} -result {}

test eye-1.4 {edges after a run late by 10 ps: 0.9 UI wide} -body {
    set figs [meastest::figures [meastest::run eye [meastest::rows [made 0.2 10 run]] 100e-12 16]]
    meastest::check $figs eye_height_mv 400 1e-3 eye_width_ui 0.9 1e-6 eye_level_mvppd 400 1e-3
} -result {}

test eye-1.5 {edges after a single bit late by 10 ps: 0.9 UI wide as well} -body {
    set figs [meastest::figures [meastest::run eye [meastest::rows [made 0.2 10 single]] 100e-12 16]]
    meastest::check $figs eye_height_mv 400 1e-3 eye_width_ui 0.9 1e-6
} -result {}

test eye-1.6 {edges late by 30 ps: 0.7 UI} -body {
    set figs [meastest::figures [meastest::run eye [meastest::rows [made 0.2 30 run]] 100e-12 16]]
    meastest::check $figs eye_width_ui 0.7 1e-6
} -result {}

# each bit at 0.9 of its level where the next bit differs (a precursor): the settled level
# is the one inside runs
proc precursor {amplitude} {
    set bits [bits]
    set levels {}
    foreach b $bits next [lrange $bits 1 end] {
        set level [expr {$b ? $amplitude : -$amplitude}]
        if {$next ne "" && $next != $b} { set level [expr {0.9*$level}] }
        lappend levels $level
    }
    set points [list 0 [lindex $levels 0]]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        if {[lindex $levels $k] == [lindex $levels $k-1]} continue
        lappend points [expr {$k*100}] [lindex $levels $k-1] [expr {$k*100 + 20}] [lindex $levels $k]
    }
    lappend points 14300 [lindex $levels end]
    merged [ramps $bits 0.5 0 run] $points
}

test eye-1.7 {a 10 % precursor: 360 mV high, the level still 400 mVppd} -body {
    set figs [meastest::figures [meastest::run eye [meastest::rows [precursor 0.2]] 100e-12 16]]
    meastest::check $figs eye_height_mv 360 1e-3 eye_level_mvppd 400 1e-3
} -result {}

test eye-1.8 {exactly the three figures, in order} -body {
    dict keys [meastest::figures [meastest::run eye $case 100e-12 16]]
} -result {eye_height_mv eye_width_ui eye_level_mvppd}

test eye-2.1 {a missing file} -body {
    set path [meastest::missing]
    meastest::fails [meastest::run eye $path 100e-12 16] $path
} -result ok

test eye-2.2 {a garbled line} -body {
    set rows [stored]
    set path [meastest::datafile "[join [lrange $rows 0 9] \n]\n 1e-9 0.5 oops\n"]
    meastest::fails [meastest::run eye $path 100e-12 16] $path
} -result ok

test eye-2.3 {time that does not rise} -body {
    set rows [stored]
    set path [meastest::rows [lreplace $rows 20 21 [lindex $rows 21] [lindex $rows 20]]]
    meastest::fails [meastest::run eye $path 100e-12 16] $path
} -result ok

test eye-2.4 {too few bits} -body {
    set path [meastest::rows [lrange [stored] 0 40]]
    meastest::fails [meastest::run eye $path 100e-12 16] $path
} -result ok

test eye-2.5 {a data signal at zero in the middle of its bits} -body {
    set rows [lmap row [stored] { list [lindex $row 0] [expr {0.01*[lindex $row 1] + 0.2}] [lindex $row 2] }]
    set rows [lreplace $rows 30 30 [list [lindex $rows 30 0] 0 [lindex $rows 30 2]]]
    set path [meastest::rows $rows]
    meastest::fails [meastest::run eye $path 100e-12 16] $path
} -result ok

test eye-2.6 {a bit period that is not a time} -body {
    meastest::fails [meastest::run eye $case -1 16]
} -result ok

meastest::cleanup
cleanupTests

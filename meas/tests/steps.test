# steps.test -- meas/steps.tcl on made-up gain tables with known steps.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

# gain(c) from a list of the 15 steps, starting at g0 dB at code 0.
proc table {g0 steps} {
    set gains [list $g0]
    foreach s $steps {
        lappend gains [expr {[lindex $gains end] + $s}]
    }
    return $gains
}

# Rows "code gain" in a scrambled order (codes 7, 14, 5, 12, ... : 7 c mod 16).
proc scrambled {gains} {
    set rows {}
    for {set i 0} {$i < 16} {incr i} {
        set c [expr {(7 * $i + 7) % 16}]
        lappend rows [list $c [lindex $gains $c]]
    }
    return $rows
}

# Steps of about 1.07 dB; the largest, 1.42 dB, from code 9 to 10; the smallest 0.85.
set good [table 0.4 {1.05 1.1 1.0 0.85 1.1 1.05 1.1 1.0 1.05 1.42 1.0 1.1 1.05 1.0 1.1}]
# The same with a fall of 0.2 dB from code 6 to 7.
set bad [table 0.4 {1.05 1.1 1.0 0.85 1.1 1.05 -0.2 1.0 1.05 1.42 1.0 1.1 1.05 1.0 1.1}]

test steps-1.1 {a monotonic table: range, steps and the worst step's code} -body {
    set figs [meastest::figures [meastest::run steps [meastest::rows [scrambled $good]]]]
    meastest::check $figs gain_min_db 0.4 1e-6 gain_max_db [lindex $good 15] 1e-4 \
        step_max_db 1.42 1e-6 step_min_db 0.85 1e-6 worst_step_code 9 0
} -result {}

test steps-1.2 {a non-monotonic table: negative step_min_db} -body {
    set figs [meastest::figures [meastest::run steps [meastest::rows [scrambled $bad]]]]
    meastest::check $figs step_min_db -0.2 1e-6 step_max_db 1.42 1e-6 worst_step_code 9 0
} -result {}

test steps-1.3 {exactly the five figures, in order} -body {
    dict keys [meastest::figures [meastest::run steps [meastest::rows [scrambled $good]]]]
} -result {gain_max_db gain_min_db step_max_db step_min_db worst_step_code}

test steps-2.1 {a missing code} -body {
    set path [meastest::rows [lrange [scrambled $good] 0 end-1]]
    meastest::fails [meastest::run steps $path] $path
} -result ok

test steps-2.2 {a repeated code} -body {
    set rows [scrambled $good]
    lset rows 3 0 [lindex $rows 4 0]
    set path [meastest::rows $rows]
    meastest::fails [meastest::run steps $path] $path
} -result ok

test steps-2.3 {a code out of range, a code that is not an integer} -body {
    set rows [scrambled $good]
    set p1 [meastest::rows [concat $rows {{16 17.0}}]]
    lset rows 0 0 2.5
    set p2 [meastest::rows $rows]
    list [meastest::fails [meastest::run steps $p1] $p1] \
        [meastest::fails [meastest::run steps $p2] $p2]
} -result {ok ok}

test steps-2.4 {missing file, empty file, malformed line} -body {
    set p1 [meastest::missing]
    set p2 [meastest::datafile ""]
    set p3 [meastest::datafile "0 0.4\n1.0 abc\n"]
    list [meastest::fails [meastest::run steps $p1] $p1] \
        [meastest::fails [meastest::run steps $p2] $p2] \
        [meastest::fails [meastest::run steps $p3] $p3]
} -result {ok ok ok}

meastest::cleanup
cleanupTests

# drift.test -- meas/drift.tcl on a drift table with a known worst point.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

# 16 codes at -40/27/125 C x 2.375/2.5/2.625 V, as the drift bench runs them. Each
# code has its own level (1.05 dB a code, plus an offset the reference takes out) and
# small drifts of at most 0.3 dB; code 11 at -40 C, 2.625 V has -0.47 dB planted.
proc driftRows {} {
    set rows {}
    foreach temp {-40 27 125} {
        foreach vdd {2.375 2.5 2.625} {
            for {set c 0} {$c < 16} {incr c} {
                set g [expr {0.3 + 1.05 * $c + 0.07 * sin($c)
                             + 0.0015 * ($temp - 27) + 0.8 * ($vdd - 2.5)}]
                if {$c == 11 && $temp == -40 && $vdd == 2.625} {
                    set g [expr {0.3 + 1.05 * $c + 0.07 * sin($c) - 0.47}]
                }
                lappend rows [list $c $temp $vdd $g]
            }
        }
    }
    return $rows
}

test drift-1.1 {the planted worst point, with its code, condition and sign} -body {
    set figs [meastest::figures [meastest::run drift [meastest::rows [driftRows]]]]
    meastest::check $figs gain_drift_db 0.47 1e-5 drift_code 11 0 drift_temp -40 0 \
        drift_vdd 2.625 0 drift_signed_db -0.47 1e-5
} -result {}

test drift-1.2 {exactly the five figures, in order} -body {
    dict keys [meastest::figures [meastest::run drift [meastest::rows [driftRows]]]]
} -result {gain_drift_db drift_code drift_temp drift_vdd drift_signed_db}

test drift-1.3 {a reference printed as 2.5000004 V still matches (1e-6)} -body {
    set rows {{3 27 2.5000004 4.0} {3 125 2.5 4.2} {5 27 2.5 6.0} {5 -40 2.5 5.9}}
    set figs [meastest::figures [meastest::run drift [meastest::rows $rows]]]
    meastest::check $figs gain_drift_db 0.2 1e-6 drift_code 3 0 drift_temp 125 0 \
        drift_signed_db 0.2 1e-6
} -result {}

test drift-2.1 {a code without its reference row} -body {
    set rows {}
    foreach row [driftRows] {
        lassign $row c temp vdd
        if {!($c == 7 && $temp == 27 && $vdd == 2.5)} {
            lappend rows $row
        }
    }
    set path [meastest::rows $rows]
    meastest::fails [meastest::run drift $path] $path
} -result ok

test drift-2.2 {a code with its reference alone} -body {
    set path [meastest::rows {{0 27 2.5 1.0} {0 125 2.5 1.1} {1 27 2.5 2.0}}]
    meastest::fails [meastest::run drift $path] $path
} -result ok

test drift-2.3 {a condition repeated for a code} -body {
    set path [meastest::rows [concat [driftRows] {{4 125 2.375 4.5}}]]
    meastest::fails [meastest::run drift $path] $path
} -result ok

test drift-2.4 {missing file, empty file, malformed line, three columns} -body {
    set p1 [meastest::missing]
    set p2 [meastest::datafile ""]
    set p3 [meastest::datafile "0 27 2.5 1.0\n1.0 abc 2.5 1.0\n"]
    set p4 [meastest::datafile "0 27 1.0\n0 125 1.1\n"]
    list [meastest::fails [meastest::run drift $p1] $p1] \
        [meastest::fails [meastest::run drift $p2] $p2] \
        [meastest::fails [meastest::run drift $p3] $p3] \
        [meastest::fails [meastest::run drift $p4] $p4]
} -result {ok ok ok ok}

meastest::cleanup
cleanupTests

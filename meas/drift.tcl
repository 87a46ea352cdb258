# drift.tcl FILE -- worst gain drift over temperature and supply, each code against itself.
#
# FILE is written by the drift bench, one row a code and condition, in any order:
#     1  gain code (an integer)
#     2  temperature, C
#     3  supply VCC, V
#     4  gain, dB
# Each code is held against its own reference row at 27 C and 2.5 V (matched within
# 1e-6), so a code's fixed offset from the nominal table does not count as drift, only
# its movement with temperature and supply. Each code needs its reference and at least
# one other condition; a condition may not appear twice for a code.
#
# Prints, at the row with the largest |gain - reference| over all codes and conditions
# (the first such row in the file on a tie):
#     gain_drift_db    that largest |gain - reference|, dB
#     drift_code       its code
#     drift_temp       its temperature, C
#     drift_vdd        its supply, V
#     drift_signed_db  gain - reference there, dB (negative: the gain fell)
#
# Errors (exit 1, nothing printed on stdout): file missing or empty, malformed line,
# a code that is not an integer, a code without its reference row, a code with fewer
# than two conditions, a condition repeated for a code.

source [file join [file dirname [file normalize [info script]]] table.tcl]

set tref 27.0
set vref 2.5
set match 1e-6

meas::main {
    lassign [meas::args $argv 1 1 "meas/drift.tcl FILE"] path
    set rows [meas::read_table $path 4]

    # Group the rows by code, keeping the file order; check codes and repeats.
    set codes {}
    foreach row $rows {
        lassign $row code temp vdd g
        if {![meas::is_code $code]} {
            meas::fail $path "code [format %g $code] is not an integer"
        }
        set c [expr {int(round($code))}]
        if {$c ni $codes} {
            lappend codes $c
            set byCode($c) {}
        }
        foreach other $byCode($c) {
            lassign $other t2 v2
            if {abs($temp - $t2) <= $match && abs($vdd - $v2) <= $match} {
                meas::fail $path "code $c has the condition [format %g $temp] C,\
                    [format %g $vdd] V twice"
            }
        }
        lappend byCode($c) [list $temp $vdd $g]
    }

    # Each code's reference gain.
    foreach c $codes {
        foreach r $byCode($c) {
            lassign $r temp vdd g
            if {abs($temp - $tref) <= $match && abs($vdd - $vref) <= $match} {
                set ref($c) $g
            }
        }
        if {![info exists ref($c)]} {
            meas::fail $path "code $c has no reference row at [format %g $tref] C,\
                [format %g $vref] V"
        }
        if {[llength $byCode($c)] < 2} {
            meas::fail $path "code $c has only its reference condition; need at least two"
        }
    }

    # The largest deviation, rows in file order.
    set worst ""
    foreach row $rows {
        lassign $row code temp vdd g
        set c [expr {int(round($code))}]
        set d [expr {$g - $ref($c)}]
        if {$worst eq "" || abs($d) > [lindex $worst 0]} {
            set worst [list [expr {abs($d)}] $c $temp $vdd $d]
        }
    }

    lassign $worst drift code temp vdd signed
    meas::report $path gain_drift_db $drift drift_code $code drift_temp $temp \
        drift_vdd $vdd drift_signed_db $signed
}

# model_error.test -- meas/model_error.tcl on gain tables with a known worst point.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

# 16 codes at -40, 27 and 125 C; the model is off by small amounts, and by -0.43 dB at
# code 5, 125 C, and +0.31 dB at code 12, -40 C.
proc errorRows {} {
    set rows {}
    foreach temp {-40 27 125} {
        for {set c 0} {$c < 16} {incr c} {
            set g [expr {0.4 + 1.1*$c + 0.002*($temp - 27)}]
            set m [expr {$g + 0.05*sin($c + $temp)}]
            if {$c == 5 && $temp == 125} { set m [expr {$g - 0.43}] }
            if {$c == 12 && $temp == -40} { set m [expr {$g + 0.31}] }
            lappend rows [list $c $temp $g $m]
        }
    }
    return $rows
}

test model_error-1.1 {the worst point, its code, temperature and sign} -body {
    set figs [meastest::figures [meastest::run model_error [meastest::rows [errorRows]]]]
    meastest::check $figs model_error_db 0.43 1e-6 model_error_code 5 0 \
        model_error_temp 125 0 model_error_signed_db -0.43 1e-6
} -result {}

test model_error-1.2 {the rows in reverse order give the same worst point} -body {
    set figs [meastest::figures [meastest::run model_error [meastest::rows [lreverse [errorRows]]]]]
    meastest::check $figs model_error_db 0.43 1e-6 model_error_code 5 0 model_error_temp 125 0
} -result {}

test model_error-1.3 {a model above the transistors reads positive} -body {
    set rows {}
    foreach row [errorRows] {
        lassign $row c temp g m
        if {$c == 5 && $temp == 125} { set m [expr {$g + 0.2}] }
        lappend rows [list $c $temp $g $m]
    }
    set figs [meastest::figures [meastest::run model_error [meastest::rows $rows]]]
    meastest::check $figs model_error_db 0.31 1e-6 model_error_code 12 0 \
        model_error_temp -40 0 model_error_signed_db 0.31 1e-6
} -result {}

test model_error-1.4 {exactly the four figures, in order} -body {
    dict keys [meastest::figures [meastest::run model_error [meastest::rows [errorRows]]]]
} -result {model_error_db model_error_code model_error_temp model_error_signed_db}

test model_error-2.1 {a code missing at one temperature} -body {
    set path [meastest::rows [lrange [errorRows] 0 end-1]]
    meastest::fails [meastest::run model_error $path] $path
} -result ok

test model_error-2.2 {a code twice at one temperature} -body {
    set rows [errorRows]
    set path [meastest::rows [lreplace $rows 3 3 [lindex $rows 4]]]
    meastest::fails [meastest::run model_error $path] $path
} -result ok

test model_error-2.3 {a missing file} -body {
    set path [meastest::missing]
    meastest::fails [meastest::run model_error $path] $path
} -result ok

test model_error-2.4 {a garbled line} -body {
    set path [meastest::datafile " 0 27 1.0 1.1\n 1 27 2.0 x\n"]
    meastest::fails [meastest::run model_error $path] $path
} -result ok

meastest::cleanup
cleanupTests

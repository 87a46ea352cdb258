# model_ld.test -- meas/model_ld.tcl on register runs with a known worst hold.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

proc staticRows {} {
    set rows {}
    for {set c 0} {$c < 16} {incr c} { lappend rows [list $c [expr {0.4 + 1.1*$c}]] }
    return $rows
}

# holds at codes 0, 15, 0, 7, 8; the one at code 8 reads 0.07 dB low, and G moving
# without LD changed the gain by 0.004 dB during the second
proc holdRows {} {
    set rows {}
    foreach code {0 15 0 7 8} change {1e-7 0.004 2e-7 1e-8 3e-7} {
        set gain [expr {0.4 + 1.1*$code + ($code == 8 ? -0.07 : 1e-6)}]
        lappend rows [list $code $change $gain]
    }
    return $rows
}

test model_ld-1.1 {the worst hold, its code, the largest change and the count} -body {
    set figs [meastest::figures [meastest::run model_ld [meastest::rows [staticRows]] [meastest::rows [holdRows]]]]
    meastest::check $figs ld_hold_change_db 0.004 1e-9 ld_step_error_db 0.07 1e-6 \
        ld_step_error_code 8 0 ld_holds 5 0
} -result {}

test model_ld-1.2 {exactly the four figures, in order} -body {
    dict keys [meastest::figures [meastest::run model_ld [meastest::rows [staticRows]] [meastest::rows [holdRows]]]]
} -result {ld_hold_change_db ld_step_error_db ld_step_error_code ld_holds}

test model_ld-2.1 {a code missing from the static table} -body {
    set path [meastest::rows [lrange [staticRows] 0 end-1]]
    meastest::fails [meastest::run model_ld $path [meastest::rows [holdRows]]] $path
} -result ok

test model_ld-2.2 {a hold at a code that is not an integer} -body {
    set path [meastest::rows [list {7.5 1e-7 8.6}]]
    meastest::fails [meastest::run model_ld [meastest::rows [staticRows]] $path] $path
} -result ok

test model_ld-2.3 {a negative gain change} -body {
    set path [meastest::rows [list {7 -1e-3 8.1}]]
    meastest::fails [meastest::run model_ld [meastest::rows [staticRows]] $path] $path
} -result ok

test model_ld-2.4 {no holds file} -body {
    set path [meastest::missing]
    meastest::fails [meastest::run model_ld [meastest::rows [staticRows]] $path] $path
} -result ok

meastest::cleanup
cleanupTests

# model_ld.tcl STATIC HOLDS -- the model's register against its static gain.
#
# STATIC holds one row a code: code (0 .. 15) and the model's gain with LD held high, in
# dB; every code exactly once. HOLDS holds one row a hold, in time order: the code that
# the hold should show, the largest gain change while G moved without an LD edge, and
# the gain at the hold's end, both in dB.
#
# Prints:
#     ld_hold_change_db  largest gain change over the holds, dB
#     ld_step_error_db   largest |gain at a hold's end - static gain at its code|, dB
#     ld_step_error_code the code of that hold (the first on a tie)
#     ld_holds           number of holds

source [file join [file dirname [file normalize [info script]]] table.tcl]

meas::main {
    lassign [meas::args $argv 2 2 "meas/model_ld.tcl STATIC HOLDS"] static_path holds_path

    foreach row [meas::read_table $static_path 2] {
        lassign $row code gain
        if {![meas::is_code $code] || $code < 0 || $code > 15} {
            meas::fail $static_path "code [format %g $code] is not an integer in 0 .. 15"
        }
        set code [expr {int(round($code))}]
        if {[info exists static($code)]} {
            meas::fail $static_path "code $code appears twice"
        }
        set static($code) $gain
    }
    for {set c 0} {$c < 16} {incr c} {
        if {![info exists static($c)]} {
            meas::fail $static_path "code $c is missing"
        }
    }

    set holds [meas::read_table $holds_path 3]
    set change 0
    set worst ""
    foreach row $holds {
        lassign $row code hold_change gain
        if {![meas::is_code $code] || $code < 0 || $code > 15} {
            meas::fail $holds_path "code [format %g $code] is not an integer in 0 .. 15"
        }
        if {$hold_change < 0} {
            meas::fail $holds_path "a gain change of [format %g $hold_change] dB is negative"
        }
        set code [expr {int(round($code))}]
        set change [expr {max($change, $hold_change)}]
        set error [expr {abs($gain - $static($code))}]
        if {$worst eq "" || $error > [lindex $worst 0]} {
            set worst [list $error $code]
        }
    }
    lassign $worst error code
    meas::report $holds_path ld_hold_change_db $change ld_step_error_db $error \
        ld_step_error_code $code ld_holds [llength $holds]
}

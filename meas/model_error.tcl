# model_error.tcl FILE -- largest gain difference between the model and the transistors.
#
# FILE holds one row a code and temperature, in any order: code (0 .. 15), temperature
# in C, the transistors' gain and the model's gain, both in dB. Every code must appear
# exactly once at each temperature, and at least one temperature is needed.
#
# Prints, at the row with the largest |model - transistors| (the first on a tie):
#     model_error_db         that largest difference, dB
#     model_error_code       its code
#     model_error_temp       its temperature, C
#     model_error_signed_db  model - transistors there, dB

source [file join [file dirname [file normalize [info script]]] table.tcl]

meas::main {
    lassign [meas::args $argv 1 1 "meas/model_error.tcl FILE"] path
    set rows [meas::read_table $path 4]

    set temps {}
    foreach row $rows {
        lassign $row code temp
        if {![meas::is_code $code] || $code < 0 || $code > 15} {
            meas::fail $path "code [format %g $code] is not an integer in 0 .. 15"
        }
        set key [list [expr {int(round($code))}] [format %g $temp]]
        if {[info exists seen($key)]} {
            meas::fail $path "code [lindex $key 0] appears twice at [lindex $key 1] C"
        }
        set seen($key) 1
        if {[format %g $temp] ni $temps} { lappend temps [format %g $temp] }
    }
    foreach temp $temps {
        for {set c 0} {$c < 16} {incr c} {
            if {![info exists seen([list $c $temp])]} {
                meas::fail $path "code $c is missing at $temp C"
            }
        }
    }

    set worst ""
    foreach row $rows {
        lassign $row code temp transistors model
        set d [expr {$model - $transistors}]
        if {$worst eq "" || abs($d) > [lindex $worst 0]} {
            set worst [list [expr {abs($d)}] [expr {int(round($code))}] $temp $d]
        }
    }
    lassign $worst error code temp signed
    meas::report $path model_error_db $error model_error_code $code model_error_temp $temp \
        model_error_signed_db $signed
}

# steps.tcl FILE -- gain range and code steps of the 16 gain settings.
#
# FILE is written by the gain bench, one row a code, in any order:
#     1  gain code, 0 .. 15 (an integer)
#     2  gain at that code, dB
# Every code must appear exactly once.
#
# Prints:
#     gain_max_db      gain at code 15 (the highest code)
#     gain_min_db      gain at code 0 (the lowest code)
#     step_max_db      largest gain(c+1) - gain(c), c = 0 .. 14
#     step_min_db      smallest such step; negative if the gain is not monotonic
#     worst_step_code  the c of the largest step (the lowest c on a tie)
# The limits hold gain_max_db and gain_min_db to the ends of the range, step_max_db to
# the resolution, and step_min_db >= 0 to monotonicity.
#
# Errors (exit 1, nothing printed on stdout): file missing or empty, malformed line,
# a code that is not an integer in 0 .. 15, a code missing or repeated.

source [file join [file dirname [file normalize [info script]]] table.tcl]

set ncodes 16

meas::main {
    lassign [meas::args $argv 1 1 "meas/steps.tcl FILE"] path
    set rows [meas::read_table $path 2]

    # gain($c) for each code, each exactly once.
    array set gain {}
    foreach row $rows {
        lassign $row code g
        if {![meas::is_code $code] || $code < 0 || $code > $ncodes - 1} {
            meas::fail $path "code [format %g $code] is not an integer in 0 .. [expr {$ncodes - 1}]"
        }
        set c [expr {int(round($code))}]
        if {[info exists gain($c)]} {
            meas::fail $path "code $c appears more than once"
        }
        set gain($c) $g
    }
    for {set c 0} {$c < $ncodes} {incr c} {
        if {![info exists gain($c)]} {
            meas::fail $path "code $c is missing"
        }
    }

    set step_max -Inf
    set step_min Inf
    set worst ""
    for {set c 0} {$c < $ncodes - 1} {incr c} {
        set s [expr {$gain([expr {$c + 1}]) - $gain($c)}]
        if {$s > $step_max} {
            set step_max $s
            set worst $c
        }
        set step_min [expr {min($step_min, $s)}]
    }

    meas::report $path gain_max_db $gain([expr {$ncodes - 1}]) gain_min_db $gain(0) \
        step_max_db $step_max step_min_db $step_min worst_step_code $worst
}

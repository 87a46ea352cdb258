# bandwidth.tcl FILE -- low-frequency gain, peaking and -3 dB bandwidth of an AC sweep.
#
# FILE is written by the ac bench after an .ac sweep, e.g.
#     wrdata $SIGNOFF_DIR/ac.dat db(v(outp,outn))
# so it has two columns:
#     1  frequency, Hz (> 0, strictly increasing, as .ac writes it)
#     2  differential gain, dB
#
# Prints:
#     gain_lf_db  gain at the lowest frequency: the reference for the other two
#     peaking_db  largest gain in the sweep minus the reference; 0 if nothing is above it
#     bw_ghz      first frequency where the gain is 3 dB below the reference, GHz
# The crossing is interpolated linearly in dB against log10(frequency) between the two
# points that bracket it. For a single pole the error of that straight line is at most
# 0.7 % with 10 points a decade and 0.17 % with 20 (worst placement of the grid), so
# the ac bench should sweep at least 20 points a decade.
#
# Errors (exit 1, nothing printed on stdout): file missing or empty, malformed line,
# fewer than 2 points, a frequency <= 0 or not increasing, no -3 dB crossing.

source [file join [file dirname [file normalize [info script]]] table.tcl]

meas::main {
    lassign [meas::args $argv 1 1 "meas/bandwidth.tcl FILE"] path
    set rows [meas::read_table $path 2]
    if {[llength $rows] < 2} {
        meas::fail $path "too few points ([llength $rows]); need at least 2"
    }

    set fprev 0.0
    foreach row $rows {
        set f [lindex $row 0]
        if {$f <= 0} {
            meas::fail $path "frequency $f is not positive"
        }
        if {$f <= $fprev} {
            meas::fail $path "frequency $f does not increase after $fprev"
        }
        set fprev $f
    }

    # Reference: the lowest frequency of the sweep, where the response is flat.
    set ref [lindex $rows 0 1]

    # Peaking: anything above the reference, anywhere in the sweep.
    set gmax $ref
    foreach row $rows {
        set gmax [expr {max($gmax, [lindex $row 1])}]
    }
    set peaking [expr {$gmax - $ref}]

    # Bandwidth: the first point at or below ref - 3 dB, and the point before it.
    set target [expr {$ref - 3.0}]
    set bw ""
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows $i] f1 g1
        if {$g1 <= $target} {
            lassign [lindex $rows [expr {$i - 1}]] f0 g0
            set x [expr {($target - $g0) / ($g1 - $g0)}]
            set logf [expr {log10($f0) + $x * (log10($f1) - log10($f0))}]
            set bw [expr {10.0 ** $logf / 1e9}]
            break
        }
    }
    if {$bw eq ""} {
        meas::fail $path "no -3 dB crossing: the gain stays above [format %.4g $target] dB\
            up to the last frequency [format %.4g [lindex $rows end 0]] Hz"
    }

    meas::report $path gain_lf_db $ref peaking_db $peaking bw_ghz $bw
}

# bandwidth.tcl FILE -- low-frequency gain, peaking and -3 dB bandwidth of an AC sweep.
# bandwidth.tcl CODE=FILE ... -- the peaking of several codes' sweeps, and the largest.
#
# FILE is written by the ac bench after an .ac sweep, e.g.
#     wrdata $SIGNOFF_DIR/ac.dat db(v(outp,outn))
# so it has two columns:
#     1  frequency, Hz (> 0, strictly increasing, as .ac writes it)
#     2  differential gain, dB
#
# Prints, for one FILE:
#     gain_lf_db  gain at the lowest frequency: the reference for the other two
#     peaking_db  largest gain in the sweep minus the reference; 0 if nothing is above it
#     bw_ghz      first frequency where the gain is 3 dB below the reference, GHz
# and for CODE=FILE pairs (the gain bench's sweeps at some codes):
#     peaking_cCODE_db  peaking_db of each code's sweep, in the order given
#     peaking_max_db    the largest of them
# The crossing is interpolated linearly in dB against log10(frequency) between the two
# points that bracket it. For a single pole the error of that straight line is at most
# 0.7 % with 10 points a decade and 0.17 % with 20 (worst placement of the grid), so
# the ac bench should sweep at least 20 points a decade.
#
# Errors (exit 1, nothing printed on stdout): file missing or empty, malformed line,
# fewer than 2 points, a frequency <= 0 or not increasing, no -3 dB crossing (one FILE
# only), a CODE that is not 0 .. 15 or is given twice.

source [file join [file dirname [file normalize [info script]]] table.tcl]

# reference gain and peaking of a checked sweep
proc peaking {path rows} {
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
    set gmax $ref
    foreach row $rows {
        set gmax [expr {max($gmax, [lindex $row 1])}]
    }
    return [list $ref [expr {$gmax - $ref}]]
}

meas::main {
    set usage "meas/bandwidth.tcl FILE | CODE=FILE ..."
    lassign [meas::args $argv 1 16 $usage] first

    if {[string first = $first] >= 0} {
        set figures {}
        set worst ""
        foreach pair $argv {
            if {![regexp {^([0-9]+)=(.+)$} $pair -> code path] || $code > 15 || [string length $code] > 2} {
                meas::fail usage "'$pair' is not CODE=FILE with a code 0 .. 15"
            }
            set code [scan $code %d]
            if {[dict exists $figures peaking_c${code}_db]} {
                meas::fail usage "code $code is given twice"
            }
            lassign [peaking $path [meas::read_table $path 2]] ref peak
            dict set figures peaking_c${code}_db $peak
            set worst [expr {$worst eq "" ? $peak : max($worst, $peak)}]
        }
        meas::report [join $argv] {*}$figures peaking_max_db $worst
    } else {
        meas::args $argv 1 1 $usage
        set path $first
        set rows [meas::read_table $path 2]
        lassign [peaking $path $rows] ref peaking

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
}

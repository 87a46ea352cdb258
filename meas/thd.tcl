# thd.tcl FILE F0 [NPER] -- output amplitude and harmonic distortion of a sine transient.
#
# FILE is written by the thd bench after a transient and `linearize`, e.g.
#     linearize v(outp) v(outn)
#     wrdata $SIGNOFF_DIR/tran.dat v(outp,outn)
# so it has two columns, uniformly sampled:
#     1  time, s
#     2  differential output, V
# F0 is the test frequency in Hz; NPER (default 4) is the number of whole periods,
# taken from the end of the record, that are analysed (the start-up settles before).
#
# The NPER periods must be a whole number of time steps (pick the linearize step as
# 1/F0 divided by an integer); then a direct DFT over them is exact for harmonics of F0,
# with no window and no leakage. Harmonics 1 to 9 are summed directly:
#     A_k = (2/N) * | sum_i v_i exp(-j 2 pi k NPER i / N) |,   i = 0 .. N-1
# at least 20 samples a period keep harmonic 9 below the Nyquist frequency.
#
# Prints:
#     vout_ppd  2 A_1, the peak-to-peak differential output, mV
#     hd2_db    20 log10(A_2 / A_1)
#     hd3_db    20 log10(A_3 / A_1)
#     thd_db    20 log10(sqrt(A_2^2 + ... + A_9^2) / A_1)
# A harmonic below 1e-15 of the fundamental (the double-precision floor of the sums)
# is printed as -300 dB rather than minus infinity.
#
# Errors (exit 1, nothing printed on stdout): file missing or empty, malformed line,
# bad F0 or NPER, non-uniform time step, fewer than 20 samples a period, a record
# shorter than NPER periods, NPER periods not a whole number of steps, no fundamental.

source [file join [file dirname [file normalize [info script]]] table.tcl]

meas::main {
    lassign [meas::args $argv 2 3 "meas/thd.tcl FILE F0 \[NPER\]"] path f0 nper
    if {$nper eq ""} {
        set nper 4
    }
    if {![string is double -strict $f0] || !($f0 > 0) || $f0 == Inf} {
        meas::fail $path "F0 '$f0' is not a positive frequency in Hz"
    }
    if {![regexp {^[1-9][0-9]{0,5}$} $nper]} {
        meas::fail $path "NPER '$nper' is not a positive whole number of periods"
    }
    set f0 [expr {double($f0)}]
    set nper [scan $nper %d]
    set rows [meas::read_table $path 2]
    set n [llength $rows]
    set dt [meas::uniform_step $path $rows]

    set spp [expr {1.0 / ($f0 * $dt)}]
    if {$spp < 20 * (1 - 1e-9)} {
        meas::fail $path "[format %.3g $spp] samples a period of F0; need at least 20"
    }
    # The analysed window: the last N samples, exactly NPER periods long.
    set k [expr {$nper * $spp}]
    set nwin [expr {int(round($k))}]
    if {$nwin > $n} {
        meas::fail $path "record is [format %.4g [expr {($n - 1) * $dt * $f0}]] periods of F0;\
            need $nper"
    }
    if {abs($k - $nwin) > 1e-3} {
        meas::fail $path "$nper periods of F0 are [format %.6g $k] time steps, not a whole\
            number: linearize with a step of 1/F0 divided by an integer"
    }
    set v {}
    foreach row [lrange $rows end-[expr {$nwin - 1}] end] {
        lappend v [lindex $row 1]
    }

    # Direct DFT at harmonics 1..9 of F0 (bins NPER, 2 NPER, ... of the window).
    set pi [expr {acos(-1.0)}]
    set amp {}
    for {set h 1} {$h <= 9} {incr h} {
        set w [expr {2.0 * $pi * $h * $nper / $nwin}]
        set re 0.0
        set im 0.0
        set i 0
        foreach x $v {
            set re [expr {$re + $x * cos($w * $i)}]
            set im [expr {$im - $x * sin($w * $i)}]
            incr i
        }
        lappend amp [expr {2.0 / $nwin * hypot($re, $im)}]
    }

    set a1 [lindex $amp 0]
    set peak 0.0
    foreach x $v {
        set peak [expr {max($peak, abs($x))}]
    }
    if {!($a1 > 0 && $a1 > 1e-12 * $peak)} {
        meas::fail $path "no signal at F0 = [format %.6g $f0] Hz in the last $nper periods"
    }
    set sum2 0.0
    foreach a [lrange $amp 1 end] {
        set sum2 [expr {$sum2 + $a * $a}]
    }
    set db {x {expr {20.0 * log10(max($x, 1e-15))}}}
    set hd2 [apply $db [expr {[lindex $amp 1] / $a1}]]
    set hd3 [apply $db [expr {[lindex $amp 2] / $a1}]]
    set thd [apply $db [expr {sqrt($sum2) / $a1}]]

    meas::report $path vout_ppd [expr {2000.0 * $a1}] hd2_db $hd2 hd3_db $hd3 thd_db $thd
}

# eye.tcl FILE UI SKIP -- eye of a data waveform, folded at the bit period.
#
# FILE holds time (s), the source's data signal and the output (V), one row a time point,
# times rising, steps of any size (both signals are taken as straight between points).
# Bit k is the sign of the data signal in the middle of [k UI, (k + 1) UI); the first SKIP
# bits are left out of the fold. At each phase of the bit period, for each whole number
# of bits of delay, the eye's opening is the lowest output of the ones less the highest
# output of the zeros; the delay that opens it most counts at that phase.
#
# Prints:
#     eye_height_mv    the largest opening, mV (negative: the eye is closed)
#     eye_width_ui     the span of phases around it where the eye is open, UI (0 if closed)
#     eye_level_mvppd  at that phase, the mean of the ones with three ones before and one
#                      after less the same mean of the zeros: the settled level, mVppd

source [file join [file dirname [file normalize [info script]]] table.tcl]

set phases 100

# the output at times t0 + i*step, i = 0 .. n-1, from rows sorted by time
proc resample {times values t0 step n} {
    set out {}
    set j 0
    set last [expr {[llength $times] - 1}]
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$t0 + $i*$step}]
        while {$j < $last - 1 && [lindex $times [expr {$j + 1}]] < $t} { incr j }
        set ta [lindex $times $j]; set tb [lindex $times [expr {$j + 1}]]
        set va [lindex $values $j]; set vb [lindex $values [expr {$j + 1}]]
        lappend out [expr {$va + ($vb - $va)*($t - $ta)/($tb - $ta)}]
    }
    return $out
}

meas::main {
    lassign [meas::args $argv 3 3 "meas/eye.tcl FILE UI SKIP"] path ui skip
    if {![string is double -strict $ui] || $ui <= 0} { meas::fail usage "UI must be a positive time in s, not '$ui'" }
    if {![string is integer -strict $skip] || $skip < 3} { meas::fail usage "SKIP must be an integer of at least 3, not '$skip'" }
    set rows [meas::read_table $path 3]
    set times {}; set data {}; set output {}
    foreach row $rows {
        lassign $row t d v
        if {[llength $times] && $t <= [lindex $times end]} {
            meas::fail $path "time [format %g $t] s does not rise"
        }
        lappend times $t; lappend data $d; lappend output $v
    }
    if {[lindex $times 0] > 0} { meas::fail $path "the data start at [format %g [lindex $times 0]] s, not 0" }
    set nbits [expr {int(floor([lindex $times end]/$ui*(1 + 1e-9)))}]
    set maxdelay 3
    if {$nbits < $skip + $maxdelay + 16} { meas::fail $path "$nbits bits, too few for SKIP $skip" }

    # bits from the data signal
    set mid [resample $times $data [expr {$ui/2}] $ui $nbits]
    set swing [tcl::mathfunc::max {*}[lmap x $mid {expr {abs($x)}}]]
    set bits {}
    foreach x $mid {
        if {abs($x) < 0.5*$swing} { meas::fail $path "the data signal is at [format %g $x] V in the middle of a bit, not a logic level" }
        lappend bits [expr {$x > 0}]
    }
    set ones [tcl::mathop::+ {*}[lrange $bits $skip end]]
    if {$ones == 0 || $ones == $nbits - $skip} { meas::fail $path "the data hold one level only" }

    # the fold: opening at phase j of the output bit u against data bit u - n
    set samples [resample $times $output 0 [expr {$ui/$phases}] [expr {$nbits*$phases}]]
    proc opening {j n} {
        upvar #0 samples samples bits bits skip skip nbits nbits phases phases cache cache
        if {[info exists cache($j,$n)]} { return $cache($j,$n) }
        set low Inf; set high -Inf
        for {set u [expr {max($skip + $n, 0)}]} {$u < min($nbits, $nbits + $n)} {incr u} {
            set v [lindex $samples [expr {$u*$phases + $j}]]
            if {[lindex $bits [expr {$u - $n}]]} {
                set low [expr {min($low, $v)}]
            } else {
                set high [expr {max($high, $v)}]
            }
        }
        set cache($j,$n) [expr {$low - $high}]
    }
    set height -Inf
    for {set n 0} {$n <= $maxdelay} {incr n} {
        for {set j 0} {$j < $phases} {incr j} {
            if {[opening $j $n] > $height} {
                set height [opening $j $n]
                set centre $j; set delay $n
            }
        }
    }

    # width: the open span around the centre, phase unwrapped across the bit's ends, and
    # each end found between grid phases
    set width 0.0
    if {$height > 0} {
        set span 0
        foreach step {1 -1} {
            set last $height
            for {set m 1} {$m <= $phases} {incr m} {
                set p [expr {$centre + $step*$m}]
                set j [expr {$p % $phases}]
                set now [opening $j [expr {$delay + ($p - $j)/$phases}]]
                if {$now <= 0} {
                    set span [expr {$span + $m - 1 + $last/($last - $now)}]
                    break
                }
                set last $now
            }
        }
        set width [expr {min(1.0, $span/double($phases))}]
    }

    # settled level at the centre, from bits inside runs: a centre late in the bit already
    # carries part of the next bit's edge
    set n $delay
    set sum(1) 0; set count(1) 0; set sum(0) 0; set count(0) 0
    for {set u [expr {$skip + $n}]} {$u < $nbits - 1} {incr u} {
        set b [lindex $bits [expr {$u - $n}]]
        if {[lrange $bits [expr {$u - $n - 3}] [expr {$u - $n + 1}]] eq [list $b $b $b $b $b]} {
            set sum($b) [expr {$sum($b) + [lindex $samples [expr {$u*$phases + $centre}]]}]
            incr count($b)
        }
    }
    if {$count(1) == 0 || $count(0) == 0} { meas::fail $path "no runs of five equal bits in the fold" }
    set level [expr {$sum(1)/$count(1) - $sum(0)/$count(0)}]

    meas::report $path eye_height_mv [expr {1000*$height}] eye_width_ui $width \
        eye_level_mvppd [expr {1000*$level}]
}

# code_step.tcl FILE F0 T0 TEND [T0 TEND ...] -- gain settling and common-mode excursion
# after gain-code steps, from a sine transient.
#
# FILE is written by the code-step bench after `linearize`, three columns, uniformly
# sampled:
#     1  time, s
#     2  differential output, V
#     3  output common mode, (outp + outn)/2, V
# F0 is the signal frequency in Hz; each pair T0 TEND is one step, the LD edge at T0
# and the next change at TEND, in seconds.
#
# A window of one period slides along the record in steps of a twentieth of a period.
# In each window the fundamental's amplitude is a direct DFT at F0 and the common mode
# is the window's mean, so the signal's own even-order ripple does not count as
# excursion. The settled values are those of the last three periods before TEND.
#     settle       time from T0 to the end of the last window whose amplitude lies
#                  more than 0.1 dB from the settled amplitude
#     excursion    largest |common mode - settled common mode| of the windows that
#                  end after T0
#     level        peak-to-peak of the differential output over the last three periods
#
# Prints, for step k (1, 2, ...): settle_ns_k, cm_excursion_mv_k, vout_mvppd_k, and
# over all steps settle_ns and cm_excursion_mv, the largest.
#
# Errors (exit 1, nothing printed): file missing or malformed, non-uniform time step,
# fewer than 20 samples a period, a step outside the record, a hold shorter than five
# periods, no signal at the end of a hold.

source [file join [file dirname [file normalize [info script]]] table.tcl]

meas::main {
    set usage "meas/code_step.tcl FILE F0 T0 TEND \[T0 TEND ...\]"
    if {[llength $argv] < 4 || [llength $argv] % 2 != 0} {
        meas::fail usage "tclsh $usage"
    }
    set steps [lassign $argv path f0]
    foreach x [list $f0 {*}$steps] {
        if {![string is double -strict $x] || $x < 0 || $x == Inf} {
            meas::fail $path "'$x' is not a time or frequency"
        }
    }
    set rows [meas::read_table $path 3]
    set n [llength $rows]
    set tfirst [lindex $rows 0 0]
    set dt [meas::uniform_step $path $rows]
    set spp [expr {round(1.0 / ($f0 * $dt))}]
    if {$spp < 20} {
        meas::fail $path "$spp samples a period, fewer than 20"
    }
    set hop [expr {max(1, $spp / 20)}]

    # sliding one-period windows: end time, amplitude, mean common mode
    set pi [expr {acos(-1.0)}]
    set wins {}
    for {set i 0} {$i + $spp <= $n} {incr i $hop} {
        set re 0.0; set im 0.0; set cm 0.0
        for {set k $i} {$k < $i + $spp} {incr k} {
            lassign [lindex $rows $k] t v c
            set w [expr {2 * $pi * $f0 * $t}]
            set re [expr {$re + $v * cos($w)}]
            set im [expr {$im + $v * sin($w)}]
            set cm [expr {$cm + $c}]
        }
        set tend [expr {[lindex $rows [expr {$i + $spp - 1}] 0] + $dt}]
        lappend wins [list $tend [expr {2.0 / $spp * hypot($re, $im)}] [expr {$cm / $spp}]]
    }

    set figures {}
    set worst_settle 0.0
    set worst_cm 0.0
    set period [expr {1.0 / $f0}]
    set k 0
    foreach {t0 tend} $steps {
        incr k
        if {$t0 < $tfirst + $period || $tend > [lindex $rows end 0] + $dt / 2} {
            meas::fail $path "step $k ($t0 to $tend s) is not inside the record"
        }
        if {$tend - $t0 < 5 * $period} {
            meas::fail $path "step $k holds fewer than five periods"
        }

        # settled values: windows ending in the last three periods
        set amps {}; set cms {}
        foreach win $wins {
            lassign $win te a c
            if {$te > $tend - 3 * $period + $dt / 2 && $te <= $tend + $dt / 2} {
                lappend amps $a
                lappend cms $c
            }
        }
        if {[llength $amps] == 0} {
            meas::fail $path "step $k: no window in its last three periods"
        }
        set afinal [expr {[tcl::mathop::+ {*}$amps] / [llength $amps]}]
        set cfinal [expr {[tcl::mathop::+ {*}$cms] / [llength $cms]}]
        if {!($afinal > 0)} {
            meas::fail $path "step $k: no signal at the end of its hold"
        }

        set settle 0.0
        set excursion 0.0
        foreach win $wins {
            lassign $win te a c
            if {$te <= $t0 || $te > $tend + $dt / 2} {
                continue
            }
            if {abs(20 * log10($a / $afinal)) > 0.1} {
                set settle [expr {$te - $t0}]
            }
            set excursion [expr {max($excursion, abs($c - $cfinal))}]
        }

        set vmin Inf; set vmax -Inf
        foreach row $rows {
            lassign $row t v
            if {$t >= $tend - 3 * $period && $t <= $tend} {
                set vmin [expr {min($vmin, $v)}]
                set vmax [expr {max($vmax, $v)}]
            }
        }
        lappend figures settle_ns_$k [expr {$settle * 1e9}] \
            cm_excursion_mv_$k [expr {$excursion * 1e3}] \
            vout_mvppd_$k [expr {($vmax - $vmin) * 1e3}]
        set worst_settle [expr {max($worst_settle, $settle)}]
        set worst_cm [expr {max($worst_cm, $excursion)}]
    }
    meas::report $path {*}$figures settle_ns [expr {$worst_settle * 1e9}] \
        cm_excursion_mv [expr {$worst_cm * 1e3}]
}

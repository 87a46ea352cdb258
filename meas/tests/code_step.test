# code_step.test -- meas/code_step.tcl on sines whose amplitude and common mode step
# with known settling.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

set pi [expr {acos(-1.0)}]
set f0 1e9

# 1 GHz at 50 samples a period for 40 ns. At t0 = 10 ns the amplitude goes from a1 to
# a2 along an exponential of time constant tau, and the common mode takes a bump of
# height bump (a Gaussian 1 ns wide, centred 2 ns after t0) plus a 2 GHz ripple that is
# not excursion. At 30 ns a second step goes back at once, with no bump.
proc record {a1 a2 tau bump} {
    global pi f0
    set dt [expr {1.0 / ($f0 * 50)}]
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * $dt}]
        set w [expr {2 * $pi * $f0 * $t}]
        if {$t < 10e-9} {
            set a $a1
        } elseif {$t < 30e-9} {
            set a [expr {$a2 + ($a1 - $a2) * exp(-($t - 10e-9) / $tau)}]
        } else {
            set a $a1
        }
        set x [expr {($t - 12e-9) / 1e-9}]
        set cm [expr {0.9 + 0.01 * cos(2 * $w) + $bump * exp(-$x * $x)}]
        lappend rows [list $t [expr {$a * sin($w + 0.3)}] $cm]
    }
    return $rows
}

# Time for |20 log10(a/a2)| to fall to 0.1 dB along the exponential from a1 to a2.
proc settle_exact {a1 a2 tau} {
    set band [expr {$a2 * (10 ** (0.1 / 20) - 1)}]
    if {$a1 < $a2} {
        set band [expr {$a2 * (1 - 10 ** (-0.1 / 20))}]
    }
    expr {$tau * log(abs($a1 - $a2) / $band) * 1e9}
}

test code_step-1.1 {settling of a rising amplitude within a period; bump height; level} -body {
    set figs [meastest::figures [meastest::run code_step [meastest::rows [record 0.1 0.2 1e-9 0.03]] \
        $f0 10e-9 30e-9 30e-9 40e-9]]
    meastest::check $figs settle_ns_1 [settle_exact 0.1 0.2 1e-9] 1.0 \
        cm_excursion_mv_1 30 3 vout_mvppd_1 400 1 settle_ns_2 0 1.0 \
        settle_ns [settle_exact 0.1 0.2 1e-9] 1.0 cm_excursion_mv 30 3
} -result {}

test code_step-1.2 {a falling amplitude and no bump: small excursion} -body {
    set figs [meastest::figures [meastest::run code_step [meastest::rows [record 0.2 0.1 0.5e-9 0]] \
        $f0 10e-9 30e-9]]
    meastest::check $figs settle_ns_1 [settle_exact 0.2 0.1 0.5e-9] 1.0 cm_excursion_mv_1 0 1
} -result {}

test code_step-1.3 {a slow tail: settling far past the step} -body {
    set figs [meastest::figures [meastest::run code_step [meastest::rows [record 0.1 0.2 3e-9 0]] \
        $f0 10e-9 30e-9]]
    meastest::check $figs settle_ns_1 [settle_exact 0.1 0.2 3e-9] 1.0
} -result {}

test code_step-2.1 {a hold shorter than five periods fails} -body {
    meastest::fails [meastest::run code_step [meastest::rows [record 0.1 0.2 1e-9 0]] \
        $f0 10e-9 13e-9]
} -result ok

test code_step-2.2 {a step outside the record fails} -body {
    meastest::fails [meastest::run code_step [meastest::rows [record 0.1 0.2 1e-9 0]] \
        $f0 10e-9 50e-9]
} -result ok

test code_step-2.3 {a missing file fails and names it} -body {
    set path [meastest::missing]
    meastest::fails [meastest::run code_step $path $f0 10e-9 30e-9] $path
} -result ok

test code_step-2.4 {a malformed line fails} -body {
    meastest::fails [meastest::run code_step [meastest::datafile "0 0.1 0.9\n1e-12 x 0.9\n"] \
        $f0 10e-9 30e-9]
} -result ok

meastest::cleanup
cleanupTests

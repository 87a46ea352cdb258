# bandwidth.test -- meas/bandwidth.tcl on responses with known corners and peaks.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

# Log-spaced frequencies from f1 to f2, n points a decade.
proc logsweep {f1 f2 n} {
    set out {}
    set steps [expr {int(round($n * log10($f2 / $f1)))}]
    for {set i 0} {$i <= $steps} {incr i} {
        lappend out [expr {$f1 * 10.0 ** (double($i) / $n)}]
    }
    return $out
}

# Single pole: gain_db = 20 log10(A / |1 + j f/fc|).
proc onePole {a fc freqs} {
    set rows {}
    foreach f $freqs {
        lappend rows [list $f [expr {20 * log10($a) - 10 * log10(1 + ($f / $fc) ** 2)}]]
    }
    return $rows
}

# Two poles: H = A w0^2 / (s^2 + s w0/Q + w0^2).
proc twoPole {a f0 q freqs} {
    set rows {}
    foreach f $freqs {
        set u [expr {($f / $f0) ** 2}]
        lappend rows [list $f [expr {20 * log10($a) - 10 * log10((1 - $u) ** 2 + $u / $q ** 2)}]]
    }
    return $rows
}

set fc 5.3e9
set a 6.3
set fl 1e6
# Exact -3 dB point of the single pole against its own gain at fl.
set bwPole [expr {$fc * sqrt(10 ** 0.3 * (1 + ($fl / $fc) ** 2) - 1) / 1e9}]

test bandwidth-1.1 {single pole, 5.3 GHz, 10 points a decade: bw within 1 %, no peaking} -body {
    set r [meastest::run bandwidth [meastest::rows [onePole $a $fc [logsweep $fl 1e11 10]]]]
    set figs [meastest::figures $r]
    meastest::check $figs bw_ghz $bwPole [expr {0.01 * $bwPole}] peaking_db 0 1e-9 \
        gain_lf_db [expr {20 * log10($a)}] 1e-4
} -result {}

test bandwidth-1.2 {single pole, 10 points a decade, any placement of the grid: within 1 %} -body {
    set bad {}
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        set start [expr {$fl * 10 ** ($k / 100.0)}]
        set exact [expr {$fc * sqrt(10 ** 0.3 * (1 + ($start / $fc) ** 2) - 1) / 1e9}]
        set figs [meastest::figures [meastest::run bandwidth \
            [meastest::rows [onePole $a $fc [logsweep $start 1e11 10]]]]]
        set msg [meastest::check $figs bw_ghz $exact [expr {0.01 * $exact}]]
        if {$msg ne ""} {
            lappend bad $msg
        }
    }
    set bad
} -result {}

test bandwidth-1.3 {exactly the figures, in order, and nothing else} -body {
    set r [meastest::run bandwidth [meastest::rows [onePole $a $fc [logsweep $fl 1e11 10]]]]
    list [dict get $r code] [regexp -all -line {^(\w+) = } [dict get $r out]] \
        [dict keys [meastest::figures $r]] [dict get $r err]
} -result {0 3 {gain_lf_db peaking_db bw_ghz} {}}

# Two-pole, Q = 1.2: peak Q / sqrt(1 - 1/(4 Q^2)), and |H|^2 = 10^-0.3 at
# u = (f/f0)^2 = (b + sqrt(b^2 - 4 (1 - 10^0.3))) / 2 with b = 2 - 1/Q^2.
set q 1.2
set f0 4e9
set peak [expr {20 * log10($q / sqrt(1 - 1 / (4 * $q ** 2)))}]
set b [expr {2 - 1 / $q ** 2}]
set bwPeak [expr {$f0 * sqrt(($b + sqrt($b ** 2 - 4 * (1 - 10 ** 0.3))) / 2) / 1e9}]

test bandwidth-2.1 {two poles, Q = 1.2: peaking and bw against the closed form} -body {
    set figs [meastest::figures [meastest::run bandwidth \
        [meastest::rows [twoPole 2.0 $f0 $q [logsweep $fl 1e11 100]]]]]
    meastest::check $figs peaking_db $peak 0.02 bw_ghz $bwPeak [expr {0.01 * $bwPeak}]
} -result {}

test bandwidth-2.2 {the known answers are what they should be} -body {
    list [format %.3f $peak] [format %.3f $bwPeak]
} -result {2.412 5.433}

test bandwidth-3.1 {no -3 dB crossing in the sweep is an error} -body {
    set path [meastest::rows [onePole $a 100e9 [logsweep $fl 1e10 10]]]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.2 {missing file} -body {
    set path [meastest::missing]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.3 {empty file} -body {
    set path [meastest::datafile ""]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.4 {malformed line "1.0 abc"} -body {
    set path [meastest::datafile "1e6 16.0\n1.0 abc\n1e10 0.0\n"]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.5 {a single point is too few} -body {
    set path [meastest::datafile "1e6 16.0\n"]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.6 {frequencies that do not increase (two sweeps in one file)} -body {
    set rows [onePole $a $fc [logsweep $fl 1e11 5]]
    set path [meastest::rows [concat $rows $rows]]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.7 {a NaN gain} -body {
    set path [meastest::datafile "1e6 16.0\n1e9 nan\n1e10 0.0\n"]
    meastest::fails [meastest::run bandwidth $path] $path
} -result ok

test bandwidth-3.8 {no argument is a usage error} -body {
    meastest::fails [meastest::run bandwidth]
} -result ok

# Codes' sweeps: peaking of each and the largest, no -3 dB crossing needed.
test bandwidth-4.1 {three codes: each one's peaking and the largest} -body {
    set flat [meastest::rows [onePole $a 100e9 [logsweep $fl 1e10 20]]]
    set peaked [meastest::rows [twoPole 2.0 $f0 $q [logsweep $fl 1e11 100]]]
    set one [meastest::rows [onePole $a $fc [logsweep $fl 1e11 20]]]
    set figs [meastest::figures [meastest::run bandwidth 0=$peaked 8=$flat 15=$one]]
    list [dict keys $figs] [meastest::check $figs peaking_c0_db $peak 0.02 peaking_c8_db 0 1e-9 \
        peaking_c15_db 0 1e-9 peaking_max_db $peak 0.02]
} -result {{peaking_c0_db peaking_c8_db peaking_c15_db peaking_max_db} {}}

test bandwidth-4.2 {a code above 15 is a usage error} -body {
    set path [meastest::rows [onePole $a $fc [logsweep $fl 1e11 20]]]
    meastest::fails [meastest::run bandwidth 16=$path]
} -result ok

test bandwidth-4.3 {a code given twice is a usage error} -body {
    set path [meastest::rows [onePole $a $fc [logsweep $fl 1e11 20]]]
    meastest::fails [meastest::run bandwidth 8=$path 8=$path]
} -result ok

test bandwidth-4.4 {one code's file missing fails the whole run} -body {
    set good [meastest::rows [onePole $a $fc [logsweep $fl 1e11 20]]]
    set path [meastest::missing]
    meastest::fails [meastest::run bandwidth 0=$good 15=$path] $path
} -result ok

test bandwidth-4.5 {a file and a CODE=FILE pair mixed is a usage error} -body {
    set path [meastest::rows [onePole $a $fc [logsweep $fl 1e11 20]]]
    meastest::fails [meastest::run bandwidth 0=$path $path]
} -result ok

meastest::cleanup
cleanupTests

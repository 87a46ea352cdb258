# thd.test -- meas/thd.tcl on sines with known harmonics.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

set pi [expr {acos(-1.0)}]
set f0 1e9
set a1 0.2                                  ;# 400 mVppd, the thd bench's level
set a2 [expr {$a1 * 10 ** (-45 / 20.0)}]    ;# HD2 -45 dB
set a3 [expr {$a1 * 10 ** (-50 / 20.0)}]    ;# HD3 -50 dB
set a5 [expr {$a1 * 10 ** (-60 / 20.0)}]    ;# HD5 and HD9 -60 dB: thd sums beyond 3
set thdExact [expr {20 * log10(sqrt($a2 ** 2 + $a3 ** 2 + 2 * $a5 ** 2) / $a1)}]

# nper periods of the test signal at spp samples a period, a DC offset, harmonics at
# odd phases, and for the first `junk` periods a start-up transient (an off-frequency
# tone) that the analysis must leave out.
proc sine {spp periods {junk 3}} {
    global pi f0 a1 a2 a3 a5
    set dt [expr {1.0 / ($f0 * $spp)}]
    set rows {}
    for {set i 0} {$i <= $spp * $periods} {incr i} {
        set t [expr {$i * $dt}]
        set w [expr {2 * $pi * $f0 * $t}]
        set v [expr {0.05 + $a1 * sin($w) + $a2 * sin(2 * $w + 0.7) + $a3 * cos(3 * $w + 0.3)
                     + $a5 * sin(5 * $w + 1.1) + $a5 * cos(9 * $w - 0.4)}]
        if {$t < $junk / $f0} {
            set v [expr {$v + 0.3 * sin(1.37 * $w) + 0.1 * exp(-$t * $f0)}]
        }
        lappend rows [list $t $v]
    }
    return $rows
}

test thd-1.1 {known HD2, HD3, THD within 0.1 dB; amplitude in mV; default 4 periods} -body {
    set figs [meastest::figures [meastest::run thd [meastest::rows [sine 50 10]] $f0]]
    meastest::check $figs vout_ppd [expr {2000 * $a1}] 1e-2 hd2_db -45 0.1 hd3_db -50 0.1 \
        thd_db $thdExact 0.1
} -result {}

test thd-1.2 {NPER 7 of 10 periods: the start-up is still left out} -body {
    set figs [meastest::figures [meastest::run thd [meastest::rows [sine 50 10]] 1e9 7]]
    meastest::check $figs hd2_db -45 0.1 hd3_db -50 0.1 thd_db $thdExact 0.1
} -result {}

test thd-1.3 {a 1/30 ns step as wrdata prints it (9 digits) counts as uniform} -body {
    set figs [meastest::figures [meastest::run thd [meastest::rows [sine 30 12]] $f0]]
    meastest::check $figs hd2_db -45 0.1 hd3_db -50 0.1 thd_db $thdExact 0.1
} -result {}

test thd-1.4 {20 samples a period, the least allowed, is still exact for harmonic 9} -body {
    set figs [meastest::figures [meastest::run thd [meastest::rows [sine 20 8]] $f0]]
    meastest::check $figs hd2_db -45 0.1 hd3_db -50 0.1 thd_db $thdExact 0.1
} -result {}

test thd-1.5 {the known THD is what it should be} -body {
    format %.2f $thdExact
} -result -43.60

test thd-1.6 {exactly the four figures, in order} -body {
    dict keys [meastest::figures [meastest::run thd [meastest::rows [sine 50 10]] $f0]]
} -result {vout_ppd hd2_db hd3_db thd_db}

test thd-2.1 {non-uniform time step} -body {
    set rows [sine 50 10]
    lset rows 200 0 [expr {[lindex $rows 200 0] + 0.01 / (50 * $f0)}]
    set path [meastest::rows $rows]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.2 {fewer than 20 samples a period} -body {
    set path [meastest::rows [sine 19 10 0]]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.3 {a record shorter than NPER periods} -body {
    set path [meastest::rows [sine 50 3 0]]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.4 {NPER periods not a whole number of steps} -body {
    set path [meastest::rows [sine 50 10]]
    meastest::fails [meastest::run thd $path 1.3e9] $path
} -result ok

test thd-2.5 {missing file} -body {
    set path [meastest::missing]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.6 {empty file} -body {
    set path [meastest::datafile ""]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.7 {malformed line "1.0 abc"} -body {
    set path [meastest::datafile "0.0 0.0\n1.0 abc\n"]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.8 {no signal: a flat record} -body {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} {
        lappend rows [list [expr {$i * 2e-11}] 0.1]
    }
    set path [meastest::rows $rows]
    meastest::fails [meastest::run thd $path $f0] $path
} -result ok

test thd-2.9 {bad F0 and NPER arguments} -body {
    set path [meastest::rows [sine 50 10]]
    list [meastest::fails [meastest::run thd $path 1GHz] $path] \
        [meastest::fails [meastest::run thd $path -1e9] $path] \
        [meastest::fails [meastest::run thd $path $f0 0] $path] \
        [meastest::fails [meastest::run thd $path]]
} -result {ok ok ok ok}

meastest::cleanup
cleanupTests

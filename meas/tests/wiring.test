# wiring.test -- layout/wiring.py on a synthetic layout of known cuts, widths and squares
# (tests/cases/wiring).

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

set root [file dirname $meastest::measdir]
set reader [file join $root layout wiring.py]
set cases [file join $root tests cases wiring]
set python $::env(PYTHON_EXE)

set gds [meastest::datafile ""]
exec $python [file join $cases synthetic.py] $gds

# run the reader; a dict of code, out, err
proc reader {table args} {
    set out [meastest::datafile ""]
    set err [meastest::datafile ""]
    set code 0
    if {[catch {exec $::python $::reader $table $::gds {*}$args >$out 2>$err} message opts]} {
        set errorcode [dict get $opts -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} { return -options $opts $message }
        set code [lindex $errorcode 2]
    }
    set result [dict create code $code]
    foreach {key path} [list out $out err $err] {
        set f [open $path]; dict set result $key [read $f]; close $f
    }
    return $result
}

# the key=value fields of one "piece NAME INDEX" or "conn NAME" line, or of the figures
proc fields {result kind args} {
    if {[dict get $result code] != 0} { return "run failed: $result" }
    foreach line [split [dict get $result out] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 0 [llength $args]] eq [list $kind {*}$args]} {
            set found {}
            foreach word [lrange $words [expr {[llength $args] + 1}] end] {
                if {[regexp {^(\w+)=(.*)$} $word -> key value]} { dict set found $key $value }
            }
            return $found
        }
    }
    return "no $kind $args line"
}

proc figure {result name} {
    if {[dict get $result code] != 0} { return "run failed: $result" }
    if {![regexp -line "^$name = (\\S+)$" [dict get $result out] -> value]} { return "no $name" }
    return $value
}

# "" when every key is within its relative tolerance of the answer
proc close_to {found args} {
    set bad {}
    foreach {key expected tolerance} $args {
        if {![dict exists $found $key]} { lappend bad "$key missing from $found"; continue }
        set got [dict get $found $key]
        if {![string is double -strict $got] || abs($got - $expected) > $tolerance * abs($expected)} {
            lappend bad "$key = $got, expected $expected"
        }
    }
    join $bad "; "
}

# a table that is the known one with LINES added
proc table_with {lines} {
    set f [open [file join $::cases table.txt]]; set text [read $f]; close $f
    meastest::datafile "$text$lines\n"
}

proc failed {result words} {
    if {[dict get $result code] == 0} { return "exit 0" }
    foreach word $words {
        if {[string first $word [dict get $result err]] < 0} { return "'$word' not in: [dict get $result err]" }
    }
    return ok
}

set known [file join $cases table.txt]
set currents [file join $cases currents.txt]
set resistors [file join $cases resistors.txt]

test wiring-1.1 {a 2 x 3 via array counts 6 cuts, 20/6 ohm, the stray cut outside its box left out} -body {
    close_to [fields [reader $known] piece feed_a 1] cuts 6 0 ohm 3.333 0.002
} -result ""

test wiring-1.2 {a strap 10 um by 0.8 um: 12.5 squares at 0.103 ohm, the stray metal in its box left out} -body {
    close_to [fields [reader $known] piece feed_a 2] width_um 0.8 0.001 squares 12.5 0.001 ohm 1.2875 0.002
} -result ""

test wiring-1.3 {tapered strap, wide then narrow: the narrow section's width, 4/2 + 6/1 squares} -body {
    close_to [fields [reader $known] piece tap_a 2] width_um 1.0 0.001 squares 8 0.001
} -result ""

test wiring-1.4 {tapered strap, narrow then wide: the same width and squares} -body {
    close_to [fields [reader $known] piece leg_a 1] width_um 1.0 0.001 squares 8 0.001
} -result ""

test wiring-1.5 {slanted taper from 2 um to 1 um over 4 um: 4 ln 2 squares, 1 um narrowest} -body {
    close_to [fields [reader $known] piece head_a 1] width_um 1.0 0.002 squares 2.7726 0.002
} -result ""

test wiring-1.6 {TopMetal2 at 0.0145 ohm/sq, a connection's ohms the sum of its pieces} -body {
    set r [reader $known]
    list [close_to [fields $r piece leg_a 2] width_um 5 0.001 ohm 0.058 0.002] \
        [close_to [fields $r conn leg_a] ohm 0.882 0.002 width_um 1.0 0.001] \
        [dict get [fields $r conn feed_a] cuts]
} -result [list "" "" via3:6]

test wiring-2.1 {current density: worst piece over every connection, per cut and per um} -body {
    set r [reader $known --currents $currents]
    list [close_to [fields $r piece feed_a 1] ratio 0.5 0.002] \
        [close_to [fields $r piece feed_a 2] ratio 0.75 0.002] \
        [close_to [fields $r piece tap_a 1] ratio 0.5 0.002] \
        [figure $r em_ratio_max] [figure $r via_cuts_min]
} -result [list "" "" "" 0.85 1]

test wiring-2.2 {current density: the worst moves with the currents} -body {
    set other [meastest::datafile "feed_a 2.0e-3\ntap_a 0.2e-3\nhead_a 0.5e-3\nleg_a 1.7e-3\ntap_b 0.1e-3\n"]
    figure [reader $known --currents $other] em_ratio_max
} -result 1.25

test wiring-2.3 {feed drop: the feed's ohms times its current} -body {
    figure [reader $known --currents $currents] feed_drop_mv
} -result 5.545

test wiring-2.4 {series wiring of each segment over its value, worst of the segments} -body {
    set r [reader $known --resistors $resistors]
    list [figure $r rl_tap_pct] [figure $r re_head_pct]
} -result {10.41 0.2856}

test wiring-2.5 {series wiring: the other segment is worst when its value is lower} -body {
    set low [meastest::datafile "rl xgc.XRL1a 200\nrl xgc.XRL1b 10\nre xin.XRD1a 100\n"]
    figure [reader $known --resistors $low] rl_tap_pct
} -result 12.88

test wiring-3.1 {a piece that finds no metal fails, naming its connection} -body {
    failed [reader [table_with "conn lost_a dc xgc.XS1a.c\npiece lost_a m1 0 0 5 5 x"]] {lost_a m1}
} -result ok

test wiring-3.2 {a via piece that finds no cut fails, naming its connection} -body {
    failed [reader [table_with "conn lost_b dc xgc.XS1a.c\npiece lost_b via4 0 0 5 5 -"]] {lost_b via4}
} -result ok

test wiring-3.3 {a run with a gap fails} -body {
    failed [reader [table_with "conn open_a dc xgc.XS1a.c\npiece open_a m2 0 39 9 41 x"]] {open_a m2}
} -result ok

test wiring-3.4 {a cut across the box's edge fails} -body {
    failed [reader [table_with "conn edge_a dc xgc.XS1a.c\npiece edge_a via3 0.1 -0.1 1.2 0.8 -"]] {edge_a via3}
} -result ok

test wiring-4.1 {garbled lines fail} -body {
    set results {}
    foreach line {
        "piece feed_a m4 0 9 10 x"
        "piece feed_a m4 0 9 ten 11.5 x"
        "piece feed_a m9 0 9 10 11.5 x"
        "piece feed_a m4 10 9 0 11.5 x"
        "piece feed_a via3 0 9 10 11.5 x"
        "conn bad_a wide xgc.XS1a.c"
        "conn bad_b leg xgc.XS1a.c,xgc.XS1b.c"
        "conn bad_c rl_tap xgc.XRL1a.c"
        "conn feed_a feed xgc.XRL1a.1"
        "conn bad_d dc"
        "pieec feed_a m4 0 9 10 11.5 x"
    } {
        set r [reader [table_with $line]]
        lappend results [expr {[dict get $r code] == 1 && [string match "wiring.py: *" [dict get $r err]]}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1}

test wiring-4.2 {a connection without pieces, or a piece without its connection, fails} -body {
    list [failed [reader [table_with "conn alone_a dc xgc.XS1a.c"]] alone_a] \
        [failed [reader [table_with "piece stray_a m4 0 9 10 11.5 x"]] stray_a]
} -result {ok ok}

test wiring-4.3 {a currents file without every connection, or with an unknown one, fails} -body {
    list [failed [reader $known --currents [meastest::datafile "feed_a 1e-3\n"]] tap_a] \
        [failed [reader $known --currents [meastest::datafile "feed_a 1e-3\ntap_a 1e-3\nhead_a 1e-3\nleg_a 1e-3\ntap_b 1e-3\nextra_a 1e-3\n"]] extra_a]
} -result {ok ok}

test wiring-4.4 {a segment with no tap, or a tap on no listed segment, fails} -body {
    list [failed [reader $known --resistors [meastest::datafile "rl xgc.XRL1a 200\nrl xgc.XRL1b 50\nrl xgc.XRL2a 50\nre xin.XRD1a 100\n"]] XRL2a] \
        [failed [reader $known --resistors [meastest::datafile "rl xgc.XRL1a 200\nre xin.XRD1a 100\n"]] XRL1b]
} -result {ok ok}

test wiring-4.5 {a missing table or layout fails} -body {
    list [failed [reader [meastest::missing]] {cannot read}] \
        [failed [reader [meastest::datafile ""]] {no connection}]
} -result {ok ok}

meastest::cleanup
cleanupTests

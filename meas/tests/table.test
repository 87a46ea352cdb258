# table.test -- the shared wrdata reader, meas::read_table, called in this process.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]
source [file join $meastest::measdir table.tcl]

# The reader's error message, or "no error".
proc readError {path ncols} {
    if {[catch {meas::read_table $path $ncols} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return "no error"
}

test table-1.1 {reads wrdata rows as doubles, skips blanks and comments} -body {
    set path [meastest::datafile "* ngspice\n# note\n\n 1.00000000e+06 -1.5e-07 \n  +.5  3\r\n2 010\n"]
    meas::read_table $path 2
} -result {{1000000.0 -1.5e-7} {0.5 3.0} {2.0 10.0}}

test table-1.2 {a word in a number column is an error naming file and line} -body {
    set path [meastest::datafile "1.0 2.0\n1.0 abc\n"]
    readError $path 2
} -match glob -result {MEAS {*meas-test*.dat: line 2: 'abc' is not a number}}

test table-1.3 {NaN and infinity are errors} -body {
    set a [readError [meastest::datafile "1.0 nan\n"] 2]
    set b [readError [meastest::datafile "1.0 -inf\n"] 2]
    set c [readError [meastest::datafile "1.0 1e999\n"] 2]
    list [string match {*not a finite number*} $a] [string match {*not a finite number*} $b] \
        [string match {*overflows*} $c]
} -result {1 1 1}

test table-1.4 {a wrong number of columns is an error} -body {
    readError [meastest::datafile "1 2\n1 2 3\n"] 2
} -match glob -result {MEAS {*: line 2: expected 2 columns, found 3}}

test table-1.5 {hexadecimal is not read as a number} -body {
    readError [meastest::datafile "0x10 1\n"] 2
} -match glob -result {MEAS {*'0x10' is not a number}}

test table-1.6 {an empty or comment-only file is an error} -body {
    list [readError [meastest::datafile ""] 2] [readError [meastest::datafile "* only\n"] 2]
} -match glob -result {{MEAS {*: no data (empty file, or only comments)}} {MEAS {*: no data*}}}

test table-1.7 {a missing file is an error} -body {
    readError [meastest::missing] 2
} -match glob -result {MEAS {*: file not found}}

meastest::cleanup
cleanupTests

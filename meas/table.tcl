# table.tcl -- shared reader and reporting for the measurement scripts in meas/.
#
# Sourced by the measurement scripts; it defines procs and
# runs nothing by itself.
#
# The data files are those of ngspice `wrdata FILE vec ...`: one point a line, numbers
# separated by white space (ngspice writes them as %.8e). Blank lines and lines whose
# first non-blank character is `*` or `#` are skipped; every other line must hold
# exactly the number of columns the calling script expects, each a finite decimal
# number. Anything else (a word, `nan`, `inf`, a missing column) stops the script:
# a figure computed from a half-read file is worse than no figure.
#
# Contract with signoff: figures go to stdout as `name = number` lines, and only after
# every one of them has been computed; any problem goes to stderr as a single line
# `error: FILE: problem`, with exit status 1 and no figure.

namespace eval meas {}

# Raise an error that meas::main reports as is, "error: WHERE: WHAT".
proc meas::fail {where what} {
    return -code error -errorcode MEAS "$where: $what"
}

# Read a wrdata file into a list of rows, each a list of ncols doubles.
proc meas::read_table {path ncols} {
    if {![file exists $path]} {
        fail $path "file not found"
    }
    if {![file isfile $path]} {
        fail $path "not a regular file"
    }
    if {[catch {open $path r} ch]} {
        fail $path "cannot open: $ch"
    }
    # A decimal number as ngspice prints it: sign, digits, optional fraction and
    # exponent. This refuses nan, inf, hex and words, which [string is double] would
    # partly let through.
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    set lineno 0
    while {[gets $ch line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* #}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols} {
            close $ch
            fail $path "line $lineno: expected $ncols columns, found [llength $fields]"
        }
        set row {}
        foreach tok $fields {
            if {[regexp -nocase {^[-+]?(nan|inf)} $tok]} {
                close $ch
                fail $path "line $lineno: '$tok' is not a finite number (NaN or infinity)"
            }
            if {![regexp $number $tok]} {
                close $ch
                fail $path "line $lineno: '$tok' is not a number"
            }
            # scan %g reads the decimal text as is (no octal reading of "010").
            set v [scan $tok %g]
            if {abs($v) == Inf} {
                close $ch
                fail $path "line $lineno: '$tok' overflows a double"
            }
            lappend row $v
        }
        lappend rows $row
    }
    close $ch
    if {[llength $rows] == 0} {
        fail $path "no data (empty file, or only comments)"
    }
    return $rows
}

# True if v is an integer code to within rounding.
proc meas::is_code {v} {
    expr {abs($v - round($v)) < 1e-9}
}

# The uniform time step of rows (time in the first column), or an error naming the first
# point off the grid. wrdata prints 9 significant digits, so a printed time carries a
# rounding of up to 0.5e-8 of itself; a step between two printed times may thus differ
# from the true one by 1e-8 |t| on top of the 1e-6 relative tolerance. (ngspice's own
# adaptive steps differ by far more than either.)
proc meas::uniform_step {path rows} {
    set n [llength $rows]
    if {$n < 2} {
        fail $path "too few points ($n)"
    }
    set dt [expr {([lindex $rows end 0] - [lindex $rows 0 0]) / ($n - 1)}]
    if {!($dt > 0)} {
        fail $path "time does not increase"
    }
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $rows [expr {$i - 1}] 0]
        set tb [lindex $rows $i 0]
        set tol [expr {1e-6 * $dt + 1e-8 * max(abs($ta), abs($tb))}]
        if {abs(($tb - $ta) - $dt) > $tol} {
            fail $path "time step not uniform at point [expr {$i + 1}]\
                (step [format %.6g [expr {$tb - $ta}]] s, mean [format %.6g $dt] s):\
                linearize before wrdata"
        }
    }
    return $dt
}

# Print figures given as name value pairs, as `name = number`. Every value is checked
# first, so that a bad one prints nothing at all.
proc meas::report {where args} {
    foreach {name value} $args {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail $where "$name is not a finite number ($value)"
        }
    }
    foreach {name value} $args {
        if {$value == 0} {
            set value 0.0   ;# no "-0"
        }
        puts [format "%s = %.6g" $name $value]
    }
}

# Run a script body; turn any error into one `error:` line on stderr and exit 1.
# Errors raised by meas::fail already name the file; anything else is a fault of the
# script itself and is reported with the script's name.
proc meas::main {body} {
    if {[catch {uplevel 1 $body} msg opts]} {
        set msg [string map {"\n" " "} $msg]
        if {[dict get $opts -errorcode] ne "MEAS"} {
            set msg "[file tail $::argv0]: unexpected failure: $msg"
        }
        puts stderr "error: $msg"
        exit 1
    }
    exit 0
}

# Check the number of command-line arguments; return them.
proc meas::args {argv min max usage} {
    set n [llength $argv]
    if {$n < $min || $n > $max} {
        fail "usage" "tclsh $usage"
    }
    return $argv
}

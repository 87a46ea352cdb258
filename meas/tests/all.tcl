# all.tcl -- run every meas/tests/*.test with tcltest; exit 1 if any test failed or any
# test file stopped with an error.
#
#     tclsh meas/tests/all.tcl            (from any working folder)
#
# The .test files also source this file for the helpers below (running a script as the
# bench's post does, writing known-answer data); the runner at the bottom only starts
# when this file is the main script.

package require Tcl 8.6
package require tcltest 2.5

namespace eval meastest {
    variable testdir [file dirname [file normalize [info script]]]
    variable measdir [file dirname $testdir]
    variable made {}
}

# Write text into a new temporary file; return its path. Removed by meastest::cleanup.
proc meastest::datafile {text} {
    variable made
    set ch [file tempfile path meas-test.dat]
    puts -nonewline $ch $text
    close $ch
    lappend made $path
    return $path
}

# Write rows (lists of numbers) in the layout of ngspice wrdata (%.8e, one row a line).
proc meastest::rows {rows} {
    set text ""
    foreach row $rows {
        foreach x $row {
            append text [format " % .8e " $x]
        }
        append text "\n"
    }
    datafile $text
}

# A path that does not exist.
proc meastest::missing {} {
    set path [datafile ""]
    file delete $path
    return $path
}

proc meastest::cleanup {} {
    variable made
    foreach path $made {
        file delete -force $path
    }
    set made {}
}

# Run meas/NAME.tcl with args in a child tclsh, as a bench's post runs it.
# Returns a dict: code (exit status), out (stdout), err (stderr).
proc meastest::run {name args} {
    variable measdir
    set out [datafile ""]
    set err [datafile ""]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $measdir $name.tcl] {*}$args \
            >$out 2>$err} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} {
            return -options $opts $msg
        }
        set code [lindex $ec 2]
    }
    set result [dict create code $code]
    foreach {key path} [list out $out err $err] {
        set ch [open $path]
        dict set result $key [read $ch]
        close $ch
    }
    return $result
}

# The `name = number` figures of a run, as a dict; "" if the run failed or printed any
# other line on stdout or anything on stderr.
proc meastest::figures {result} {
    if {[dict get $result code] != 0 || [dict get $result err] ne ""} {
        return "run failed: $result"
    }
    set figs [dict create]
    foreach line [split [string trimright [dict get $result out] "\n"] "\n"] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                || ![string is double -strict $value]} {
            return "stray output line: '$line'"
        }
        dict set figs $name $value
    }
    return $figs
}

# "" if the figure is within tol (absolute) of expected, else a message.
proc meastest::near {figs name expected tol} {
    if {![dict exists $figs $name]} {
        return "$name missing from: $figs"
    }
    set got [dict get $figs $name]
    if {abs($got - $expected) > $tol} {
        return "$name = $got, expected $expected +- $tol"
    }
    return ""
}

# Compare several figures; returns "" when all match, else the messages.
proc meastest::check {figs args} {
    set bad {}
    foreach {name expected tol} $args {
        set msg [near $figs $name $expected $tol]
        if {$msg ne ""} {
            lappend bad $msg
        }
    }
    return [join $bad "; "]
}

# "ok" if a run failed the way a bench must see it: exit 1, one `error:` line on stderr
# that names the file (when given), and no `name = ...` line on stdout.
proc meastest::fails {result {file ""}} {
    set err [dict get $result err]
    if {[dict get $result code] != 1} {
        return "exit [dict get $result code], not 1: $result"
    }
    if {![string match "error: *" $err] || [llength [split [string trim $err] "\n"]] != 1} {
        return "stderr is not one 'error:' line: '$err'"
    }
    if {$file ne "" && [string first $file $err] < 0} {
        return "the error does not name $file: '$err'"
    }
    if {[regexp -line {^\s*\w+\s*=} [dict get $result out]]} {
        return "a figure was printed: '[dict get $result out]'"
    }
    return ok
}

# The runner, only when this file is the main script.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # Data files go to the system's temporary folder (file tempfile), not to the
    # working folder; say so in tcltest's header too.
    tcltest::configure -testdir $meastest::testdir \
        -tmpdir [file dirname [meastest::missing]] {*}$::argv
    # Count what the children report: runAllTests sums their totals, then calls this.
    proc tcltest::cleanupTestsHook {} {
        variable numTests
        set ::meastest::total $numTests(Total)
        set ::meastest::failed $numTests(Failed)
    }
    # runAllTests returns 1 if a test failed or a test file exited with an error.
    set status [tcltest::runAllTests]
    if {$status || $meastest::failed > 0 || $meastest::total == 0} {
        puts "meas tests: FAILED ($meastest::failed of $meastest::total tests failed;\
            runAllTests status $status)"
        exit 1
    }
    puts "meas tests: all $meastest::total passed"
    exit 0
}

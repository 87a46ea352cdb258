# crossings.tcl -- the crossings' bench commands and their table, from the sign-off
# configuration.
#
#     tclsh meas/crossings.tcl bench CONFIG NAME
#         prints how bench NAME runs, as flow/sim.sh takes it, one item a line: "deck",
#         the deck and its post (if any), or "command" and the command
#     tclsh meas/crossings.tcl table CONFIG RESULTS
#         prints doc/crossings.md from RESULTS
#
# CONFIG is a sign-off configuration (TOML) and the file its `include` names. Only what
# these two need is read: tables, arrays of tables ([[bench]], [[spec]]), and keys whose
# values are strings (basic or literal), numbers, booleans, arrays or inline tables;
# anything else stops the script.
#
# RESULTS is written by flow/crossings.sh, one line a run, fields separated by tabs:
#     1  combination, e.g. "slow, -40 C, 2.625 V"
#     2  process (slow, fast), 3  passives (wcs, bcs), 4  temperature, C, 5  VCC, V
#     6  bench
#     7  "ok", or "failed: MESSAGE"
#     8  the run's figures, "name = value" separated by ";"
# Each run is judged against the rows that hold at every corner (no `corners`, no
# `samples`, not stretch) whose figure is on its bench. A failed run, a row's figure
# missing from a run that did not fail, and a row not met are each listed as a failure.

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval toml {}

# The value at the start of text, as {value rest}: strings unquoted, arrays as lists,
# inline tables as their text.
proc toml::value {where text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        \" {
            set out ""
            set i 1
            while {$i < [string length $text]} {
                set ch [string index $text $i]
                if {$ch eq "\\"} {
                    set next [string index $text [incr i]]
                    switch -- $next {
                        n { append out \n }
                        t { append out \t }
                        \" - \\ { append out $next }
                        default { meas::fail $where "escape \\$next is not read" }
                    }
                } elseif {$ch eq "\""} {
                    return [list $out [string range $text [expr {$i + 1}] end]]
                } else {
                    append out $ch
                }
                incr i
            }
            meas::fail $where "a string does not end"
        }
        ' {
            set end [string first ' $text 1]
            if {$end < 0} {
                meas::fail $where "a string does not end"
            }
            return [list [string range $text 1 [expr {$end - 1}]] [string range $text [expr {$end + 1}] end]]
        }
        \[ {
            set items {}
            set text [string range $text 1 end]
            while 1 {
                set text [string trimleft $text]
                if {[string index $text 0] eq "\]"} {
                    return [list $items [string range $text 1 end]]
                }
                lassign [value $where $text] item text
                lappend items $item
                set text [string trimleft $text]
                if {[string index $text 0] eq ","} {
                    set text [string range $text 1 end]
                } elseif {[string index $text 0] ne "\]"} {
                    meas::fail $where "an array is not closed on its line"
                }
            }
        }
        \{ {
            set end [string first \} $text]
            if {$end < 0} {
                meas::fail $where "an inline table is not closed on its line"
            }
            return [list [string range $text 0 $end] [string range $text [expr {$end + 1}] end]]
        }
        default {
            if {![regexp {^([-+0-9.eE_a-z]+)(.*)$} $text -> word rest]} {
                meas::fail $where "'$text' is not a value"
            }
            set word [string map {_ {}} $word]
            if {$word in {true false}} {
                return [list $word $rest]
            }
            if {![string is double -strict $word]} {
                meas::fail $where "'$word' is not a value"
            }
            return [list $word $rest]
        }
    }
}

# The configuration as a dict: key "bench" and "spec" hold lists of dicts, one a table.
proc toml::read {path} {
    if {[catch {open $path} ch]} {
        meas::fail $path "cannot open: $ch"
    }
    set lines [split [::read $ch] \n]
    close $ch
    set config [dict create bench {} spec {} include {}]
    set table ""
    set entry {}
    set lineno 0
    foreach line $lines {
        incr lineno
        set where "$path: line $lineno"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.]+)\s*\]\]$} $line -> name]} {
            if {$table ne ""} {
                dict lappend config $table $entry
            }
            set table $name
            set entry {}
            continue
        }
        if {[regexp {^\[\s*([\w.]+)\s*\]$} $line]} {
            if {$table ne ""} {
                dict lappend config $table $entry
            }
            set table ""
            set entry {}
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key text]} {
            meas::fail $where "'$line' is not a key and value"
        }
        lassign [value $where $text] val rest
        set rest [string trim $rest]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            meas::fail $where "'$rest' after the value"
        }
        if {$table ne ""} {
            dict set entry $key $val
        } elseif {$key eq "include"} {
            dict lappend config include $val
        }
    }
    if {$table ne ""} {
        dict lappend config $table $entry
    }
    return $config
}

# Benches and rows of CONFIG and of the files it includes (paths from the project root,
# the folder above CONFIG's own folder, as sign-off takes them).
proc toml::config {path} {
    set config [read $path]
    set root [file dirname [file dirname [file normalize $path]]]
    foreach name [dict get $config include] {
        set other [read [file join $root $name]]
        foreach key {bench spec} {
            dict set config $key [concat [dict get $other $key] [dict get $config $key]]
        }
    }
    return $config
}

proc toml::get {entry key {default ""}} {
    if {[dict exists $entry $key]} {
        return [dict get $entry $key]
    }
    return $default
}

proc bench {path name} {
    foreach entry [dict get [toml::config $path] bench] {
        if {[toml::get $entry name] ne $name} {
            continue
        }
        if {[dict exists $entry command]} {
            return [list command [dict get $entry command]]
        }
        if {[dict exists $entry deck]} {
            set out [list deck [dict get $entry deck]]
            if {[dict exists $entry post]} {
                lappend out [dict get $entry post]
            }
            return $out
        }
        meas::fail $path "bench $name has neither deck nor command"
    }
    meas::fail $path "no bench $name"
}

# The limit of a row as text, e.g. "at least 16", "16 to 17".
proc limit {row} {
    set lo [toml::get $row min]
    set hi [toml::get $row max]
    if {$lo ne "" && $hi ne ""} {
        return "$lo to $hi"
    }
    if {$lo ne ""} {
        return "at least $lo"
    }
    return "at most $hi"
}

proc table {path results} {
    set rows {}
    foreach row [dict get [toml::config $path] spec] {
        if {[dict exists $row corners] || [dict exists $row samples]
                || [toml::get $row stretch false] eq "true"
                || !([dict exists $row min] || [dict exists $row max])} {
            continue
        }
        lappend rows $row
    }

    if {[catch {open $results} ch]} {
        meas::fail $results "cannot open: $ch"
    }
    set runs {}
    set lineno 0
    while {[gets $ch line] >= 0} {
        incr lineno
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 8} {
            close $ch
            meas::fail $results "line $lineno: [llength $fields] fields, not 8"
        }
        set figs [dict create]
        foreach pair [split [lindex $fields 7] ";"] {
            if {[string trim $pair] eq ""} {
                continue
            }
            if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $pair -> name value]
                    || ![string is double -strict $value]} {
                close $ch
                meas::fail $results "line $lineno: '$pair' is not a figure"
            }
            dict set figs $name $value
        }
        lappend runs [list {*}[lrange $fields 0 6] $figs]
    }
    close $ch
    if {[llength $runs] == 0} {
        meas::fail $results "no runs"
    }

    set combos {}
    set benches {}
    foreach run $runs {
        lassign $run combo process passives temp vdd bench
        if {$combo ni $combos} {
            lappend combos $combo
            set condition($combo) [list $process $passives $temp $vdd]
        }
        if {$bench ni $benches} {
            lappend benches $bench
        }
    }

    set failures {}
    foreach run $runs {
        lassign $run combo - - - - bench status figs
        if {$status ne "ok"} {
            lappend failures [list $combo $bench "the run" "" "" [string trim [string range $status 7 end]]]
            continue
        }
        foreach row $rows {
            if {![regexp {^(\w+)\.(\w+)$} [toml::get $row figure] -> rowBench name] || $rowBench ne $bench} {
                continue
            }
            set rowName [toml::get $row name]
            if {![dict exists $figs $name]} {
                lappend failures [list $combo $bench $rowName $name "" "not printed"]
                continue
            }
            set value [dict get $figs $name]
            set lo [toml::get $row min]
            set hi [toml::get $row max]
            if {($lo ne "" && $value < $lo) || ($hi ne "" && $value > $hi)} {
                lappend failures [list $combo $bench $rowName $name $value "[limit $row] [toml::get $row unit]"]
            }
        }
    }

    set out {}
    lappend out "Generated by `make crossings` (flow/crossings.sh and meas/crossings.tcl) from the runs below and [file tail $path]; do not edit."
    lappend out "# Crossings" ""
    lappend out "The benches below ran once at each crossing of process, passives, temperature and supply\
        that no corner of the limits file covers. MOS and HBT models take the process corner; resistors\
        and capacitors take the passives' corner. Each figure is judged against the rows that hold at\
        every corner. Every block, the core too, is simulated from its schematic netlist\
        (flow/sim.sh); the drawn core's extraction is simulated only by the sign-off runs." ""
    lappend out "| No. | Combination | MOS and HBT | Resistors and capacitors | Temperature (C) | VCC (V) |"
    lappend out "|---|---|---|---|---|---|"
    set number 0
    foreach combo $combos {
        lassign $condition($combo) process passives temp vdd
        set column($combo) [incr number]
        lappend out "| $number | $combo | $process | $passives | $temp | $vdd |"
    }
    lappend out "" "## Failures" ""
    if {[llength $failures] == 0} {
        lappend out "None: every run finished and every row was met."
    } else {
        lappend out "| Combination | Bench | Row | Figure | Value | Limit or cause |"
        lappend out "|---|---|---|---|---|---|"
        foreach failure $failures {
            lappend out "| [join $failure { | }] |"
        }
    }
    foreach bench $benches {
        set names {}
        foreach run $runs {
            if {[lindex $run 5] eq $bench} {
                foreach name [dict keys [lindex $run 7]] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
        # a bench with many figures reads better turned over: a row per figure, a column per
        # combination (numbered as in the first table), one table per code
        if {[llength $names] > 8} {
            set groups {}
            foreach name $names {
                set group [expr {[regexp {^c(\d+)_} $name -> code] ? ", code $code" : ""}]
                if {![dict exists $groups $group]} {
                    dict set groups $group {}
                }
                dict lappend groups $group $name
            }
            set header {}
            foreach combo $combos {
                lappend header $column($combo)
            }
            if {[dict size $groups] > 1 && [dict exists $groups ""]} {
                dict set groups ", worst of the codes" [dict get $groups ""]
                dict unset groups ""
            }
            dict for {group members} $groups {
                lappend out "" "## Bench $bench$group" ""
                lappend out "| Figure | [join $header { | }] |"
                lappend out "|---[string repeat {|---:} [llength $combos]]|"
                foreach name $members {
                    set cells {}
                    foreach combo $combos {
                        set cell ""
                        foreach run $runs {
                            lassign $run runCombo - - - - runBench status figs
                            if {$runCombo eq $combo && $runBench eq $bench} {
                                set cell [expr {[dict exists $figs $name] ? [format %.5g [dict get $figs $name]] : ($status eq "ok" ? "" : "failed")}]
                            }
                        }
                        lappend cells $cell
                    }
                    lappend out "| [regsub {^c\d+_} $name {}] | [join $cells { | }] |"
                }
            }
            continue
        }
        lappend out "" "## Bench $bench" ""
        lappend out "| Combination | [join $names { | }] |"
        lappend out "|---[string repeat {|---} [llength $names]]|"
        foreach run $runs {
            lassign $run combo - - - - runBench status figs
            if {$runBench ne $bench} {
                continue
            }
            set cells {}
            foreach name $names {
                lappend cells [expr {[dict exists $figs $name] ? [format %.5g [dict get $figs $name]] : ($status eq "ok" ? "" : "failed")}]
            }
            lappend out "| $combo | [join $cells { | }] |"
        }
    }
    return [join $out \n]
}

meas::main {
    set usage "meas/crossings.tcl bench CONFIG NAME | table CONFIG RESULTS"
    lassign [meas::args $argv 3 3 $usage] mode path arg
    switch -- $mode {
        bench { puts [join [bench $path $arg] \n] }
        table { puts [table $path $arg] }
        default { meas::fail usage "tclsh $usage" }
    }
}

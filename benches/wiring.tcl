#!/usr/bin/env tclsh
# benches/wiring.tcl, the wiring bench's netlist work (benches/wiring.sh):
#   meter NETLIST TABLE OUT       copies the core's schematic to OUT with an ammeter in
#                                 series with every terminal that TABLE names; prints
#                                 "ammeter TERMINAL PATH" (PATH: the source inside vga_core)
#   sum TABLE AMMETERS TOP RAW... each connection's current, the larger over the RAW
#                                 files (ASCII operating points) of the absolute sum of its
#                                 terminals' currents; TOP is vga_core's instance path
#   segments SCHEMATIC NETLIST OUT writes OUT, a deck body that holds each RL and RE segment
#                                 of SCHEMATIC as NETLIST draws it (model and geometry)
#   caps NETLIST                  the C lines of NETLIST's vga_core on op, on and between them

proc fail {message} {
    puts stderr "wiring.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} f]} { fail "cannot read $path" }
    set text [read $f]
    close $f
    return $text
}

# spice lines with continuations joined and comments dropped
proc joined {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [regsub {\s*;.*$} $line ""]
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc words {line} { regexp -all -inline {\S+} $line }

# last field without "=": the subcircuit or model of an instance line
proc instance_model {fields} {
    set model ""
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} { set model [string tolower $field] }
    }
    return $model
}

proc instance_nodes {fields} {
    set nodes {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} break
        lappend nodes $field
    }
    lrange $nodes 0 end-1
}

proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $text -> value suffix]} {
        fail "'$text' is not a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# subcircuits of a netlist: name -> {ports lines}
proc cells {lines} {
    set ports [dict create]
    set bodies [dict create]
    set cell ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> name list]} {
            set cell [string tolower $name]
            dict set ports $cell [string tolower [words $list]]
            dict set bodies $cell {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set cell ""
            continue
        }
        if {$cell ne "" && [llength [words $line]]} { dict lappend bodies $cell $line }
    }
    set cells [dict create]
    dict for {cell list} $ports { dict set cells $cell [list $list [dict get $bodies $cell]] }
    return $cells
}

# leaf devices under CELL as {path model nets params}, each net named as vga_core names
# it (its ports by name, inner nets by instance path)
proc flatten {cells cell netmap prefix} {
    set found {}
    lassign [dict get $cells $cell] ports lines
    foreach line $lines {
        set fields [words $line]
        set name [lindex $fields 0]
        if {[string match {[.*]*} $name]} continue
        set global {}
        if {[string match -nocase x* $name]} {
            set model [instance_model $fields]
            set nodes [instance_nodes $fields]
        } elseif {[string match -nocase c* $name]} {
            set model c
            set nodes [lrange $fields 1 2]
        } else {
            continue
        }
        foreach node [string tolower $nodes] {
            lappend global [expr {[dict exists $netmap $node] ? [dict get $netmap $node] : "$prefix$node"}]
        }
        if {[dict exists $cells $model]} {
            set inner [dict create]
            foreach port [lindex [dict get $cells $model] 0] net $global {
                if {$port eq "" || $net eq ""} { fail "$name does not match the ports of $model" }
                dict set inner $port $net
            }
            lappend found {*}[flatten $cells $model $inner "$prefix[string tolower $name]."]
        } else {
            set params [lrange $fields [expr {[llength $nodes] + 2}] end]
            if {$model eq "c"} { set params [lindex $fields 3] }
            lappend found [list "$prefix$name" $model $global $params]
        }
    }
    return $found
}

proc core_devices {path} {
    set cells [cells [joined [slurp $path]]]
    if {![dict exists $cells vga_core]} { fail "no vga_core in $path" }
    set netmap [dict create]
    foreach port [lindex [dict get $cells vga_core] 0] { dict set netmap $port $port }
    flatten $cells vga_core $netmap ""
}

proc table_connections {path} {
    set connections {}
    foreach line [split [slurp $path] \n] {
        set fields [words $line]
        if {[lindex $fields 0] eq "conn"} {
            if {[llength $fields] != 4} { fail "unread line in $path: $line" }
            lappend connections [lindex $fields 1] [split [lindex $fields 3] ,]
        }
    }
    if {![llength $connections]} { fail "$path holds no connection" }
    return $connections
}

proc geometry {params} {
    set found {}
    foreach param $params {
        if {[regexp -nocase {^(w|l)=(\S+)$} $param -> key value]} {
            dict set found [string tolower $key] [spice_number $value]
        }
    }
    if {![dict exists $found w] || ![dict exists $found l]} { fail "no w and l in '$params'" }
    return $found
}

proc meter {netlist table out} {
    set lines [joined [slurp $netlist]]
    set cells [cells $lines]
    if {![dict exists $cells vga_core]} { fail "no vga_core in $netlist" }
    set terminals {}
    foreach {name list} [table_connections $table] {
        foreach terminal $list {
            if {$terminal ni $terminals} { lappend terminals $terminal }
        }
    }

    # where each terminal sits: its cell, device line and node position
    set added [dict create]
    set count 0
    foreach terminal $terminals {
        set parts [split [string tolower $terminal] .]
        if {[llength $parts] < 2} { fail "terminal $terminal names no device" }
        set cell vga_core
        foreach instance [lrange $parts 0 end-2] {
            set model ""
            foreach line [lindex [dict get $cells $cell] 1] {
                set fields [words $line]
                if {[string tolower [lindex $fields 0]] eq $instance} { set model [instance_model $fields] }
            }
            if {![dict exists $cells $model]} { fail "$terminal: no instance $instance in $cell" }
            set uses 0
            foreach {other body} $cells {
                foreach line [lindex $body 1] {
                    if {[instance_model [words $line]] eq $model} { incr uses }
                }
            }
            if {$uses != 1} { fail "$terminal: $model is placed $uses times, so its ammeter would not be one" }
            set cell $model
        }
        set device [lindex $parts end-1]
        set pin [lindex $parts end]
        set body [lindex [dict get $cells $cell] 1]
        set index -1
        for {set i 0} {$i < [llength $body]} {incr i} {
            if {[string tolower [lindex [words [lindex $body $i]] 0]] eq $device} { set index $i }
        }
        if {$index < 0} { fail "$terminal: no device $device in $cell" }
        set fields [words [lindex $body $index]]
        set model [instance_model $fields]
        switch -glob -- $model,$pin {
            npn13g2,c { set position 1 }
            npn13g2,b { set position 2 }
            npn13g2,e { set position 3 }
            rppd,1 - rhigh,1 - rsil,1 - cap_cmim,1 { set position 1 }
            rppd,2 - rhigh,2 - rsil,2 - cap_cmim,2 { set position 2 }
            default { fail "$terminal: $model has no terminal $pin" }
        }
        set node [lindex $fields $position]
        set meter am[incr count]
        lset fields $position ${node}_$meter
        lset body $index [join $fields " "]
        dict set cells $cell [list [lindex [dict get $cells $cell] 0] [linsert $body end "V$meter $node ${node}_$meter dc 0"]]
        set path [join [list {*}[lrange $parts 0 end-2] v$meter] .]
        puts "ammeter $terminal $path"
    }

    set f [open $out w]
    puts $f "* vga_core's schematic with an ammeter on each terminal of the core's DC connections; written by benches/wiring.tcl"
    dict for {cell body} $cells {
        puts $f ".subckt $cell [join [lindex $body 0] " "]"
        puts $f [join [lindex $body 1] \n]
        puts $f ".ends $cell"
    }
    close $f
}

# the vectors of an ASCII operating point, name -> value
proc raw_values {path} {
    set lines [split [slurp $path] \n]
    set names {}
    set values {}
    set section ""
    foreach line $lines {
        if {[regexp {^Variables:} $line]} { set section variables; continue }
        if {[regexp {^Values:} $line]} { set section values; continue }
        set fields [words $line]
        switch -- $section {
            variables {
                if {[llength $fields] >= 2} { lappend names [string tolower [lindex $fields 1]] }
            }
            values {
                if {[llength $fields]} { lappend values [lindex $fields end] }
            }
        }
    }
    if {![llength $names] || [llength $names] != [llength $values]} {
        fail "$path: [llength $names] vectors against [llength $values] values"
    }
    set result [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} { fail "$path: $name is '$value'" }
        dict set result $name $value
    }
    return $result
}

proc sum {table ammeters top raws} {
    set paths [dict create]
    foreach line [split [slurp $ammeters] \n] {
        if {[regexp {^ammeter (\S+) (\S+)$} $line -> terminal path]} { dict set paths $terminal $path }
    }
    set runs {}
    foreach raw $raws { lappend runs [raw_values $raw] }
    if {![llength $runs]} { fail "no operating point given" }
    foreach {name terminals} [table_connections $table] {
        set worst 0.0
        set each {}
        foreach run $runs {
            set total 0.0
            foreach terminal $terminals {
                if {![dict exists $paths $terminal]} { fail "no ammeter on $terminal" }
                set vector "i(v.[string tolower $top.[dict get $paths $terminal]])"
                if {![dict exists $run $vector]} { fail "the operating point holds no $vector" }
                set total [expr {$total + [dict get $run $vector]}]
            }
            lappend each [format %.4g [expr {abs($total)}]]
            set worst [expr {max($worst, abs($total))}]
        }
        puts stderr "current $name $each"
        puts [format "%s %.6g" $name $worst]
    }
}

proc segments {schematic netlist out} {
    set ports {inp inn op on ie ibp ibn ix vbb vk vcc gnd}
    set drawn [core_devices $netlist]
    set deck {}
    set report {}
    set k 0
    foreach device [core_devices $schematic] {
        lassign $device path model nets params
        if {$model ni {rppd rhigh rsil}} continue
        lassign $nets a b
        if {$a eq $b} continue
        set kind [expr {"op" in $nets || "on" in $nets ? "rl" : "re"}]
        set size [geometry $params]
        set outer [lsort [lmap net [lrange $nets 0 1] { expr {$net in $ports ? $net : "-"} }]]
        set match ""
        foreach candidate $drawn {
            lassign $candidate - other_model other_nets other_params
            if {$other_model ne $model} continue
            set other_size [geometry $other_params]
            if {abs([dict get $other_size w] - [dict get $size w]) > 1e-9
                    || abs([dict get $other_size l] - [dict get $size l]) > 1e-9} continue
            set other_outer [lsort [lmap net [lrange $other_nets 0 1] { expr {$net in $ports ? $net : "-"} }]]
            if {$other_outer eq $outer} { set match $candidate; break }
        }
        if {$match eq ""} { fail "$path ($model w=[dict get $size w] l=[dict get $size l] on $nets) is not in $netlist" }
        incr k
        lappend deck "Vseg$k seg$k 0 dc 0.1" "Xseg$k seg$k 0 0 $model [join [lindex $match 3] " "]"
        lappend report "let r = 0.1/abs(i(vseg$k))" "echo \"segment $kind $path \$&r\""
    }
    if {$k == 0} { fail "no RL or RE segment in $schematic" }
    set f [open $out w]
    puts $f [join $deck \n]
    puts $f ".control\nset num_threads=1\nop\n[join $report \n]\n.endc\n.end"
    close $f
}

proc caps {netlist} {
    set total [dict create op 0.0 on 0.0 across 0.0]
    set seen 0
    foreach device [core_devices $netlist] {
        lassign $device path model nets value
        if {$model ne "c"} continue
        set farads [spice_number $value]
        foreach net {op on} {
            if {$net in $nets} { dict set total $net [expr {[dict get $total $net] + $farads}]; incr seen }
        }
        if {[lsort $nets] eq {on op}} { dict set total across [expr {[dict get $total across] + $farads}] }
    }
    if {!$seen} { fail "no capacitor on op or on in $netlist" }
    puts [format "op_wiring_ff = %.4g" [expr {[dict get $total op] * 1e15}]]
    puts [format "on_wiring_ff = %.4g" [expr {[dict get $total on] * 1e15}]]
    puts [format "op_on_wiring_ff = %.4g" [expr {[dict get $total across] * 1e15}]]
}

set arguments [lassign $argv command]
switch -- $command {
    meter { if {[llength $arguments] != 3} { fail "usage: meter NETLIST TABLE OUT" }; meter {*}$arguments }
    sum { if {[llength $arguments] < 4} { fail "usage: sum TABLE AMMETERS TOP RAW..." }; sum {*}[lrange $arguments 0 2] [lrange $arguments 3 end] }
    segments { if {[llength $arguments] != 3} { fail "usage: segments SCHEMATIC NETLIST OUT" }; segments {*}$arguments }
    caps { if {[llength $arguments] != 1} { fail "usage: caps NETLIST" }; caps {*}$arguments }
    default { fail "unknown command '$command'" }
}

#!/usr/bin/env tclsh
# benches/loop_netlist.tcl IN OUT LEGS|none
# Copies the netlist IN to OUT for the loop bench, with two changes to every npn13G2 of
# vga_core, found by its nets wherever it stands (the schematic's vga_input and
# vga_gaincell, or the extraction's flat vga_core):
#   - an ammeter in the collector of each side of the input pair (c dp|dn, b inp|inn) and
#     of the signal pair (c op|on, e ie), one per side and subcircuit: Vam_qp, Vam_qn,
#     Vam_sp, Vam_sn;
#   - with LEGS ("TERMINAL OHMS" lines, TERMINAL as the schematic names it, xgc.XS1a.e),
#     each leg as a resistor in series with that terminal of a device of the same role.
#     The legs of XS1*, XS2*, XD1*, XD2* go to the devices on op, on, dp and dn, device by
#     device in the file's order, since the extraction renames devices; a side's legs
#     stand in parallel, so their order within the side does not matter to first order.
#     A device whose base and collector share a net gets a node of its own for the lead
#     that holds a leg.
# Prints the path of each ammeter's current as "probe NAME VECTOR", for the deck.
lassign $argv in out legsfile
if {$legsfile eq ""} {
    puts stderr "usage: loop_netlist.tcl IN OUT LEGS|none"
    exit 2
}

proc fail {message} {
    puts stderr "loop_netlist.tcl: $message"
    exit 1
}

# legs by side: a list of devices, each a dict of terminal (c, b, e) to ohms
array set legs {S1 {} S2 {} D1 {} D2 {}}
if {$legsfile ne "none"} {
    if {[catch {open $legsfile} f]} { fail "cannot read $legsfile" }
    set devices {}
    foreach line [split [read $f] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\.(X(S1|S2|D1|D2)\w*)\.([cbe])\s+([0-9.eE+-]+)\s*$} $line -> path device side pin ohms]
                || ![string is double -strict $ohms]} {
            fail "unread line in $legsfile (a leg of the diode or signal pair, TERMINAL OHMS): $line"
        }
        set key $path.$device
        if {![dict exists $devices $key]} { dict set devices $key [dict create side $side pins {}] }
        dict update devices $key entry {
            set pins [dict get $entry pins]
            dict set pins $pin [format %.6g [expr {([dict exists $pins $pin] ? [dict get $pins $pin] : 0) + $ohms}]]
            dict set entry pins $pins
        }
    }
    close $f
    dict for {key entry} $devices {
        lappend legs([dict get $entry side]) [dict get $entry pins]
    }
    foreach side {S1 S2 D1 D2} {
        if {[llength $legs($side)] == 0} { fail "$legsfile has no legs for $side" }
    }
}

# join continuation lines
if {[catch {open $in} f]} { fail "cannot read $in" }
set lines {}
foreach line [split [read $f] \n] {
    if {[string match +* $line] && [llength $lines]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $f

set out_lines {}
set subckt ""
set instances {}
set meters {}
set used {S1 0 S2 0 D1 0 D2 0}
set count 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
        set subckt [string tolower $name]
        set added {}
    }
    if {[regexp -nocase {^\.ends} $line]} {
        foreach extra $added { lappend out_lines $extra }
        set subckt ""
    }
    # instances of the core's subcircuits, for the probe paths
    if {$subckt eq "vga_core" && [regexp -nocase {^(x\S+)\s.*\s(vga_input|vga_gaincell)\s*$} $line -> inst cell]} {
        dict set instances [string tolower $cell] [string tolower $inst]
    }
    set fields [regexp -all -inline {\S+} $line]
    if {$subckt ne "" && [llength $fields] >= 6 && [string match -nocase x* [lindex $fields 0]]
            && [string equal -nocase [lindex $fields 5] npn13g2]} {
        lassign [lrange $fields 1 4] c b e s
        set role ""
        if {$c in {dp dn} && $b in {inp inn}} {
            set role [expr {$c eq "dp" ? "qp" : "qn"}]
        } elseif {$c in {op on} && $e eq "ie"} {
            set role [expr {$c eq "op" ? "sp" : "sn"}]
        } elseif {$c eq "vcc" && $b eq "vcc" && $e in {dp dn}} {
            set role [expr {$e eq "dp" ? "dp" : "dn"}]
        }
        set dev [lindex $fields 0]
        switch -- $role {
            qp - qn - sp - sn {
                set node ${c}_am_$role
                if {![dict exists $meters $subckt,$role]} {
                    dict set meters $subckt,$role 1
                    lappend added "Vam_$role $c $node dc 0"
                }
                set c $node
            }
        }
        set side [dict get {qp "" qn "" sp S1 sn S2 dp D1 dn D2 "" ""} $role]
        if {$side ne "" && $legsfile ne "none"} {
            set k [dict get $used $side]
            if {$k >= [llength $legs($side)]} { fail "more $side devices than legs in $legsfile" }
            dict set used $side [expr {$k + 1}]
            dict for {pin ohms} [lindex $legs($side) $k] {
                set node [set $pin]
                set $pin ${node}_leg[incr count]
                lappend added "Rleg$count [set $pin] $node $ohms"
            }
        }
        set line [join [list $dev $c $b $e $s {*}[lrange $fields 5 end]] " "]
    }
    lappend out_lines $line
}

if {$legsfile ne "none"} {
    foreach side {S1 S2 D1 D2} {
        if {[dict get $used $side] != [llength $legs($side)]} {
            fail "$side: [dict get $used $side] devices against [llength $legs($side)] legs"
        }
    }
}

# one ammeter per role, and where it stands
foreach role {qp qn sp sn} {
    set found {}
    dict for {key value} $meters {
        lassign [split $key ,] cell r
        if {$r eq $role} { lappend found $cell }
    }
    if {[llength $found] != 1} { fail "ammeter $role found in [llength $found] subcircuits" }
    set cell [lindex $found 0]
    if {$cell eq "vga_core"} {
        set path xdut
    } elseif {[dict exists $instances $cell]} {
        set path xdut.[dict get $instances $cell]
    } else {
        fail "no instance of $cell in vga_core"
    }
    puts "probe $role i(v.$path.vam_$role)"
}

set f [open $out w]
puts $f [join $out_lines \n]
close $f

# loop_netlist.test -- benches/loop_netlist.tcl on small core netlists of known shape.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

set script [file join [file dirname $meastest::measdir] benches loop_netlist.tcl]

# run the script; a dict of code, out, the written netlist's text
proc rewrite {netlist legs} {
    set out [meastest::datafile ""]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $netlist $out $legs 2>@1} text opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    set f [open $out]; set written [read $f]; close $f
    return [dict create code $code out $text netlist $written]
}

set hierarchical [meastest::datafile {.subckt vga_core inp inn op on ie ibp ibn ix vbb vk vcc gnd
xin inp inn dp dn ibp ibn gnd vga_input
xgc dp dn op on ie ix vbb vk vcc gnd vga_gaincell
.ends
.subckt vga_input inp inn dp dn ibp ibn gnd
XQ1a dp inp ibp gnd npn13G2 Nx=4
XQ2a dn inn ibn gnd npn13G2 Nx=4
.ends
.subckt vga_gaincell dp dn op on ie ix vbb vk vcc gnd
XD1a vcc vcc dp gnd npn13G2 Nx=5
XD2a vcc vcc dn gnd npn13G2 Nx=5
XS1a op dp ie gnd npn13G2 Nx=5
XS1b op dp ie gnd npn13G2 Nx=5
XS2a on dn ie gnd npn13G2 Nx=5
XS2b on dn ie gnd npn13G2 Nx=5
XB1 op vbb ix gnd npn13G2 Nx=4
.ends
}]

set flat [meastest::datafile {.subckt vga_core inp inn op on ie ibp ibn ix vbb vk vcc gnd
X3 dp inp ibp gnd npn13g2
+ nx=4
X4 dn inn ibn gnd npn13g2 nx=4
X7 vcc vcc dp gnd npn13g2 nx=5
X8 vcc vcc dn gnd npn13g2 nx=5
X9 op dp ie gnd npn13g2 nx=5
X10 op dp ie gnd npn13g2 nx=5
X11 on dn ie gnd npn13g2 nx=5
X12 on dn ie gnd npn13g2 nx=5
X13 op vbb ix gnd npn13g2 nx=4
.ends
}]

set legs [meastest::datafile "# legs\nxgc.XS1a.e 0.01\nxgc.XS2a.e 0.02\nxgc.XS1b.e 0.03\nxgc.XS2b.e 0.04\nxgc.XD1a.c 0.05\nxgc.XD2a.e 0.06\nxgc.XD1a.b 0.07\nxgc.XS1b.e 0.005\n"]

test loop_netlist-1.1 {schematic netlist: probe paths through the core's instances} -body {
    set r [rewrite $hierarchical none]
    list [dict get $r code] [dict get $r out]
} -result [list 0 "probe qp i(v.xdut.xin.vam_qp)\nprobe qn i(v.xdut.xin.vam_qn)\nprobe sp i(v.xdut.xgc.vam_sp)\nprobe sn i(v.xdut.xgc.vam_sn)"]

test loop_netlist-1.2 {schematic netlist with legs: each leg in its own device's lead} -body {
    set text [dict get [rewrite $hierarchical $legs] netlist]
    # the ohms in series with DEVICE's terminal at POSITION (1 c, 2 b, 3 e), or "none"
    proc leg {text device position} {
        regexp "\n$device (\\S+) (\\S+) (\\S+) " $text -> c b e
        set node [lindex [list $c $b $e] [expr {$position - 1}]]
        if {![regexp "\nRleg\\d+ $node \\S+ (\\S+)\n" $text -> ohms]} { return none }
        return $ohms
    }
    list [leg $text XS1a 3] [leg $text XS1b 3] [leg $text XS2a 3] [leg $text XS2b 3] \
        [leg $text XD1a 1] [leg $text XD1a 2] [leg $text XD1a 3] [leg $text XD2a 3] [leg $text XD2a 1] \
        [regexp {XS1a op_am_sp dp ie_leg\d+ gnd npn13G2 Nx=5} $text] \
        [regexp {XD1a vcc_leg\d+ vcc_leg\d+ dp gnd} $text] \
        [regexp {XB1 op vbb ix gnd} $text] [regexp -all {Vam_} $text]
} -result {0.01 0.035 0.02 0.04 0.05 0.07 none 0.06 none 1 1 1 4}

test loop_netlist-1.3 {extracted netlist: continuation lines joined, probes at the core} -body {
    set r [rewrite $flat $legs]
    list [dict get $r code] [lindex [split [dict get $r out] \n] 0] \
        [regexp {X3 dp_am_qp inp ibp gnd npn13g2 nx=4} [dict get $r netlist]] \
        [regexp -all {Rleg} [dict get $r netlist]]
} -result {0 {probe qp i(v.xdut.vam_qp)} 1 7}

test loop_netlist-2.1 {a missing legs file fails} -body {
    dict get [rewrite $flat [meastest::missing]] code
} -result 1

test loop_netlist-2.2 {a garbled legs line fails} -body {
    list [dict get [rewrite $flat [meastest::datafile "xgc.XS1a.e 0.01\nxgc.XS1b.e one\n"]] code] \
        [dict get [rewrite $flat [meastest::datafile "xgc.XS1a.e 0.01 0.02\n"]] code] \
        [dict get [rewrite $flat [meastest::datafile "S1a 1.0 0.01\n"]] code]
} -result {1 1 1}

test loop_netlist-2.4 {a leg outside the diode-signal loop fails} -body {
    dict get [rewrite $flat [meastest::datafile "xgc.XS1a.e 0.01\nxgc.XS2a.e 0.02\nxgc.XD1a.e 0.05\nxgc.XD2a.e 0.06\nxin.XQ1a.c 0.1\n"]] code
} -result 1

test loop_netlist-2.3 {legs that do not match the devices fail} -body {
    dict get [rewrite $flat [meastest::datafile "xgc.XS1a.e 0.01\nxgc.XS2a.e 0.02\nxgc.XD1a.e 0.05\nxgc.XD2a.e 0.06\n"]] code
} -result 1

meastest::cleanup
cleanupTests

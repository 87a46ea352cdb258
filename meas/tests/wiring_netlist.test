# wiring_netlist.test -- benches/wiring.tcl on small netlists and operating points of known
# currents and capacitance.

package require tcltest 2.5
namespace import tcltest::*
tcltest::configure {*}$argv
source [file join [file dirname [file normalize [info script]]] all.tcl]

set script [file join [file dirname $meastest::measdir] benches wiring.tcl]

proc wiring {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} text opts]} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    list $code $text
}

set schematic [meastest::datafile {.subckt vga_core inp inn op on ie ibp ibn ix vbb vk vcc gnd
xin inp inn dp dn ibp ibn gnd vga_input
xgc dp dn op on ie ix vbb vk vcc gnd vga_gaincell
Cw_op op gnd 4f m=1
.ends
.subckt vga_input inp inn dp dn ibp ibn gnd
XQ1a dp inp ibp gnd npn13G2 Nx=4
XRD1a ibp md1 gnd rppd w=5u l=1.85u m=1 b=0
XRD2a md1 ibn gnd rhigh w=5u l=1.3u m=1 b=0
XRDX1 gnd gnd gnd rppd w=5u l=1.85u m=1 b=0
.ends
.subckt vga_gaincell dp dn op on ie ix vbb vk vcc gnd
XD1a vcc vcc dp gnd npn13G2 Nx=5
XS1a op dp ie gnd npn13G2 Nx=5
XRL1a vcc op gnd rppd w=2u l=3.15u m=1 b=0
.ends
}]

set table [meastest::datafile {# two connections
conn d1a_base dc xgc.XD1a.b
piece d1a_base m1 0 0 1 1 x
conn d1a_feed feed xgc.XD1a.c,xgc.XD1a.b,xgc.XRL1a.1
piece d1a_feed m1 0 0 1 1 x
conn s1a_emitter leg xgc.XS1a.e
piece s1a_emitter m1 0 0 1 1 x
}]

test wiring_netlist-1.1 {an ammeter on each named terminal, one per terminal, base and collector apart} -body {
    set out [meastest::datafile ""]
    lassign [wiring meter $schematic $table $out] code text
    set f [open $out]; set netlist [read $f]; close $f
    list $code $text [regexp {\nXD1a vcc_am2 vcc_am1 dp gnd npn13G2} $netlist] \
        [regexp {\nVam1 vcc vcc_am1 dc 0\n} $netlist] [regexp {\nXRL1a vcc_am3 op gnd rppd} $netlist] \
        [regexp {\nXS1a op dp ie_am4 gnd} $netlist] [regexp {\nXQ1a dp inp ibp gnd} $netlist]
} -result [list 0 "ammeter xgc.XD1a.b xgc.vam1\nammeter xgc.XD1a.c xgc.vam2\nammeter xgc.XRL1a.1 xgc.vam3\nammeter xgc.XS1a.e xgc.vam4" 1 1 1 1 1]

test wiring_netlist-1.2 {a terminal on no device, or no such pin, fails} -body {
    set out [meastest::datafile ""]
    list [lindex [wiring meter $schematic [meastest::datafile "conn x dc xgc.XD9a.b\n"] $out] 0] \
        [lindex [wiring meter $schematic [meastest::datafile "conn x dc xgc.XD1a.q\n"] $out] 0] \
        [lindex [wiring meter $schematic [meastest::datafile "conn x dc xzz.XD1a.b\n"] $out] 0]
} -result {1 1 1}

# an ASCII operating point with the four ammeters' currents
proc raw {am1 am2 am3 am4} {
    set text "Title: test\nPlotname: Operating Point\nFlags: real\nNo. Variables: 5\nNo. Points: 1\nVariables:\n"
    append text "\t0\tv(vcc)\tvoltage\n"
    set i 1
    foreach value [list $am1 $am2 $am3 $am4] {
        append text "\t$i\ti(v.xdut.xcore.xgc.vam$i)\tcurrent\n"
        incr i
    }
    append text "Values:\n 0\t2.5\n\t$am1\n\t$am2\n\t$am3\n\t$am4\n"
    meastest::datafile $text
}
set ammeters [meastest::datafile "ammeter xgc.XD1a.b xgc.vam1\nammeter xgc.XD1a.c xgc.vam2\nammeter xgc.XRL1a.1 xgc.vam3\nammeter xgc.XS1a.e xgc.vam4\n"]

test wiring_netlist-2.1 {a connection's current: the signed sum of its terminals, absolute, larger of the runs} -body {
    set low [raw 1e-5 4e-4 1e-3 -5e-4]
    set high [raw 2e-5 8e-4 -3e-3 -1e-3]
    join [lsearch -all -inline -not [split [lindex [wiring sum $table $ammeters xdut.xcore $low $high] 1] \n] current*] \n
} -result "d1a_base 2e-05\nd1a_feed 0.00218\ns1a_emitter 0.001"

test wiring_netlist-2.2 {the same with the runs the other way round} -body {
    set low [raw 1e-5 4e-4 1e-3 -5e-4]
    set high [raw 2e-5 8e-4 -3e-3 -1e-3]
    join [lsearch -all -inline -not [split [lindex [wiring sum $table $ammeters xdut.xcore $high $low] 1] \n] current*] \n
} -result "d1a_base 2e-05\nd1a_feed 0.00218\ns1a_emitter 0.001"

test wiring_netlist-2.3 {an ammeter missing from the operating point fails} -body {
    lindex [wiring sum $table $ammeters xdut.xother [raw 1e-5 4e-4 1e-3 -5e-4]] 0
} -result 1

test wiring_netlist-2.4 {a garbled operating point fails} -body {
    lindex [wiring sum $table $ammeters xdut.xcore [meastest::datafile "Variables:\n\t0\tv(vcc)\tvoltage\nValues:\n 0\tnan1\n"]] 0
} -result 1

set extracted [meastest::datafile {* extracted
.subckt vga_core inp inn op on ie ibp ibn ix vbb vk vcc gnd
X0 xin_md1 ibp gnd rppd l=1.85u w=5u b=0
X1 gnd gnd gnd rppd l=1.85u w=5u b=0
X2 xin_md1 ibn gnd rhigh l=1.3u w=5u b=0
X3 vcc op gnd rppd l=3.15u
+ w=2u b=0
Cw0 op on 2.5e-15
Cw1 op gnd 10f
Cw2 on gnd 0.004p
Cw3 dp gnd 7f
.ends
}]

test wiring_netlist-3.1 {each RL and RE segment as the extraction draws it, shorted dummies left out} -body {
    set out [meastest::datafile ""]
    lassign [wiring segments $schematic $extracted $out] code text
    set f [open $out]; set deck [read $f]; close $f
    list $code [regexp -all -line {^Xseg} $deck] \
        [regexp {Xseg1 seg1 0 0 rppd l=1.85u w=5u b=0} $deck] [regexp {segment re xin.XRD1a} $deck] \
        [regexp {Xseg2 seg2 0 0 rhigh l=1.3u w=5u b=0} $deck] \
        [regexp {Xseg3 seg3 0 0 rppd l=3.15u w=2u b=0} $deck] [regexp {segment rl xgc.XRL1a} $deck]
} -result {0 3 1 1 1 1 1}

test wiring_netlist-3.2 {a segment drawn at another size fails} -body {
    set other [meastest::datafile [string map {l=3.15u l=2.5u} [read [open $extracted]]]]
    lindex [wiring segments $schematic $other [meastest::datafile ""]] 0
} -result 1

test wiring_netlist-4.1 {capacitance on op, on and between them, with suffixes} -body {
    lindex [wiring caps $extracted] 1
} -result "op_wiring_ff = 12.5\non_wiring_ff = 6.5\nop_on_wiring_ff = 2.5"

test wiring_netlist-4.2 {a core without capacitance on its outputs fails} -body {
    lindex [wiring caps [meastest::datafile ".subckt vga_core op on gnd\nX1 op on gnd rppd l=1u w=1u\n.ends\n"]] 0
} -result 1

meastest::cleanup
cleanupTests

# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga_core.tcl

set build build/layout

# DC connections of the core: name, class, the schematic terminals whose currents flow
# through it, and its largest current in mA with the code and corner where it occurs. The
# currents are the wiring bench's own operating points (codes 0 and 15 at the five corners,
# build/signoff/vga_core/spec/wiring/CORNER/currents.txt), worst over the corners and
# rounded up, from `signoff run signoff/vga_core.toml` at commit 7002aa9. RE and the clamps
# carry signal only. Every via array and strap holds at least two cuts and twice the kit's
# limit in hand at these currents.
set connections {
    {s1a_emitter   leg     xgc.XS1a.e  0.742 15 fast_hot}
    {s1b_emitter   leg     xgc.XS1b.e  0.742 15 fast_hot}
    {s1c_emitter   leg     xgc.XS1c.e  0.742 15 fast_hot}
    {s1d_emitter   leg     xgc.XS1d.e  0.742 15 fast_hot}
    {s2a_emitter   leg     xgc.XS2a.e  0.742 15 fast_hot}
    {s2b_emitter   leg     xgc.XS2b.e  0.742 15 fast_hot}
    {s2c_emitter   leg     xgc.XS2c.e  0.742 15 fast_hot}
    {s2d_emitter   leg     xgc.XS2d.e  0.742 15 fast_hot}
    {s1a_base      leg     xgc.XS1a.b  0.00271 15 slow_hot}
    {s1b_base      leg     xgc.XS1b.b  0.00271 15 slow_hot}
    {s1c_base      leg     xgc.XS1c.b  0.00271 15 slow_hot}
    {s1d_base      leg     xgc.XS1d.b  0.00271 15 slow_hot}
    {s2a_base      leg     xgc.XS2a.b  0.00271 15 slow_hot}
    {s2b_base      leg     xgc.XS2b.b  0.00271 15 slow_hot}
    {s2c_base      leg     xgc.XS2c.b  0.00271 15 slow_hot}
    {s2d_base      leg     xgc.XS2d.b  0.00271 15 slow_hot}
    {s1a_collector dc      xgc.XS1a.c  0.741 15 fast_hot}
    {s1b_collector dc      xgc.XS1b.c  0.741 15 fast_hot}
    {s1c_collector dc      xgc.XS1c.c  0.741 15 fast_hot}
    {s1d_collector dc      xgc.XS1d.c  0.741 15 fast_hot}
    {s2a_collector dc      xgc.XS2a.c  0.741 15 fast_hot}
    {s2b_collector dc      xgc.XS2b.c  0.741 15 fast_hot}
    {s2c_collector dc      xgc.XS2c.c  0.741 15 fast_hot}
    {s2d_collector dc      xgc.XS2d.c  0.741 15 fast_hot}
    {ie_left       dc      xgc.XS1a.e,xgc.XS1b.e,xgc.XS2c.e,xgc.XS2d.e  2.97 15 fast_hot}
    {ie_right      dc      xgc.XS2a.e,xgc.XS2b.e,xgc.XS1c.e,xgc.XS1d.e  2.97 15 fast_hot}
    {d1a_base      leg     xgc.XD1a.b  0.00197 0 slow_hot}
    {d1b_base      leg     xgc.XD1b.b  0.00197 0 slow_hot}
    {d1c_base      leg     xgc.XD1c.b  0.00197 0 slow_hot}
    {d1d_base      leg     xgc.XD1d.b  0.00197 0 slow_hot}
    {d2a_base      leg     xgc.XD2a.b  0.00197 0 slow_hot}
    {d2b_base      leg     xgc.XD2b.b  0.00197 0 slow_hot}
    {d2c_base      leg     xgc.XD2c.b  0.00197 0 slow_hot}
    {d2d_base      leg     xgc.XD2d.b  0.00197 0 slow_hot}
    {d_base_star   dc      xgc.XD1a.b,xgc.XD1b.b,xgc.XD1c.b,xgc.XD1d.b,xgc.XD2a.b,xgc.XD2b.b,xgc.XD2c.b,xgc.XD2d.b  0.0158 0 slow_hot}
    {d1a_emitter   dc      xgc.XD1a.e  0.543 0 fast_hot}
    {d1b_emitter   dc      xgc.XD1b.e  0.543 0 fast_hot}
    {d1c_emitter   dc      xgc.XD1c.e  0.543 0 fast_hot}
    {d1d_emitter   dc      xgc.XD1d.e  0.543 0 fast_hot}
    {d2a_emitter   dc      xgc.XD2a.e  0.543 0 fast_hot}
    {d2b_emitter   dc      xgc.XD2b.e  0.543 0 fast_hot}
    {d2c_emitter   dc      xgc.XD2c.e  0.543 0 fast_hot}
    {d2d_emitter   dc      xgc.XD2d.e  0.543 0 fast_hot}
    {d1a_collector dc      xgc.XD1a.c  0.543 0 fast_hot}
    {d1b_collector dc      xgc.XD1b.c  0.543 0 fast_hot}
    {d1c_collector dc      xgc.XD1c.c  0.543 0 fast_hot}
    {d1d_collector dc      xgc.XD1d.c  0.543 0 fast_hot}
    {d2a_collector dc      xgc.XD2a.c  0.543 0 fast_hot}
    {d2b_collector dc      xgc.XD2b.c  0.543 0 fast_hot}
    {d2c_collector dc      xgc.XD2c.c  0.543 0 fast_hot}
    {d2d_collector dc      xgc.XD2d.c  0.543 0 fast_hot}
    {d_row1_vcc    dc      xgc.XD1a.c,xgc.XD2a.c  1.09 0 fast_hot}
    {d_row2_vcc    dc      xgc.XD1b.c,xgc.XD2b.c  1.09 0 fast_hot}
    {d_row3_vcc    dc      xgc.XD2c.c,xgc.XD1c.c  1.09 0 fast_hot}
    {d_row4_vcc    dc      xgc.XD2d.c,xgc.XD1d.c  1.09 0 fast_hot}
    {dp_left       dc      xgc.XD1a.e,xgc.XD1b.e  1.09 0 fast_hot}
    {dp_right      dc      xgc.XD1c.e,xgc.XD1d.e  1.09 0 fast_hot}
    {dn_left       dc      xgc.XD2c.e,xgc.XD2d.e  1.09 0 fast_hot}
    {dn_right      dc      xgc.XD2a.e,xgc.XD2b.e  1.09 0 fast_hot}
    {dp_bridge     dc      xin.XQ1a.c,xgc.XD1a.e,xgc.XD1b.e  0.00543 15 slow_hot}
    {dn_bridge     dc      xin.XQ2b.c,xgc.XD2c.e,xgc.XD2d.e  0.00543 15 slow_hot}
    {q1a_collector dc      xin.XQ1a.c  1.09 0 fast_hot}
    {q1b_collector dc      xin.XQ1b.c  1.09 0 fast_hot}
    {q2a_collector dc      xin.XQ2a.c  1.09 0 fast_hot}
    {q2b_collector dc      xin.XQ2b.c  1.09 0 fast_hot}
    {q1a_emitter   dc      xin.XQ1a.e  1.09 0 fast_hot}
    {q1b_emitter   dc      xin.XQ1b.e  1.09 0 fast_hot}
    {q2a_emitter   dc      xin.XQ2a.e  1.09 0 fast_hot}
    {q2b_emitter   dc      xin.XQ2b.e  1.09 0 fast_hot}
    {q1a_base      dc      xin.XQ1a.b  0.00411 0 slow_hot}
    {q1b_base      dc      xin.XQ1b.b  0.00411 0 slow_hot}
    {q2a_base      dc      xin.XQ2a.b  0.00411 0 slow_hot}
    {q2b_base      dc      xin.XQ2b.b  0.00411 0 slow_hot}
    {rd1a_ibp      re_head xin.XRD1a.1 9.36e-06 15 fast_hot}
    {rd1a_md1      re_head xin.XRD1a.2 4.89e-06 15 fast_hot}
    {rd1b_ibp      re_head xin.XRD1b.1 9.36e-06 15 fast_hot}
    {rd1b_md1      re_head xin.XRD1b.2 4.89e-06 15 fast_hot}
    {rd2a_md1      re_head xin.XRD2a.1 2.17e-06 15 fast_hot}
    {rd2a_md2      re_head xin.XRD2a.2 2.31e-06 15 fast_hot}
    {rd2b_md1      re_head xin.XRD2b.1 2.17e-06 15 fast_hot}
    {rd2b_md2      re_head xin.XRD2b.2 2.31e-06 15 fast_hot}
    {rd2c_md1      re_head xin.XRD2c.1 2.17e-06 15 fast_hot}
    {rd2c_md2      re_head xin.XRD2c.2 2.31e-06 15 fast_hot}
    {rd2d_md1      re_head xin.XRD2d.1 2.17e-06 15 fast_hot}
    {rd2d_md2      re_head xin.XRD2d.2 2.31e-06 15 fast_hot}
    {rd3a_md2      re_head xin.XRD3a.1 5.18e-06 15 fast_hot}
    {rd3a_ibn      re_head xin.XRD3a.2 9.65e-06 15 fast_hot}
    {rd3b_md2      re_head xin.XRD3b.1 5.18e-06 15 fast_hot}
    {rd3b_ibn      re_head xin.XRD3b.2 9.65e-06 15 fast_hot}
    {re_ibp        dc      xin.XRD1a.1,xin.XRD1b.1  1.87e-05 15 fast_hot}
    {re_ibn        dc      xin.XRD3a.2,xin.XRD3b.2  1.93e-05 15 fast_hot}
    {rl_feed       feed    xgc.XRL1a.1,xgc.XRL1b.1,xgc.XRL2a.1,xgc.XRL2b.1  6.78 15 fast_hot}
    {rl1a_vcc      rl_tap  xgc.XRL1a.1 1.69 15 fast_hot}
    {rl1b_vcc      rl_tap  xgc.XRL1b.1 1.69 15 fast_hot}
    {rl2a_vcc      rl_tap  xgc.XRL2a.1 1.69 15 fast_hot}
    {rl2b_vcc      rl_tap  xgc.XRL2b.1 1.69 15 fast_hot}
    {rl1a_op       rl_tap  xgc.XRL1a.2 1.69 15 fast_hot}
    {rl1b_op       rl_tap  xgc.XRL1b.2 1.69 15 fast_hot}
    {rl2a_on       rl_tap  xgc.XRL2a.2 1.69 15 fast_hot}
    {rl2b_on       rl_tap  xgc.XRL2b.2 1.69 15 fast_hot}
    {op_strap_1    dc      xgc.XRL1a.2,xgc.XRL1b.2  3.39 15 fast_hot}
    {op_strap_2    dc      xgc.XRL1a.2,xgc.XRL1b.2,xgc.XS1a.c,xgc.XS1b.c  2.79 0 fast_hot}
    {op_gap_b      dc      xgc.XS1c.c,xgc.XS1d.c  1.48 15 fast_hot}
    {op_strap_3    dc      xgc.XRL1a.2,xgc.XRL1b.2,xgc.XS1a.c,xgc.XS1b.c,xgc.XS1c.c,xgc.XS1d.c  2.2 0 fast_hot}
    {op_strap_4    dc      xgc.XRL1a.2,xgc.XRL1b.2,xgc.XS1a.c,xgc.XS1b.c,xgc.XS1c.c,xgc.XS1d.c,xgc.XB1.c  0.00959 0 slow_hot}
    {on_strap_1    dc      xgc.XRL2a.2,xgc.XRL2b.2  3.39 15 fast_hot}
    {on_strap_2    dc      xgc.XRL2a.2,xgc.XRL2b.2,xgc.XS2a.c,xgc.XS2b.c  2.79 0 fast_hot}
    {on_gap_b      dc      xgc.XS2c.c,xgc.XS2d.c  1.48 15 fast_hot}
    {on_strap_3    dc      xgc.XRL2a.2,xgc.XRL2b.2,xgc.XS2a.c,xgc.XS2b.c,xgc.XS2c.c,xgc.XS2d.c  2.2 0 fast_hot}
    {on_strap_4    dc      xgc.XRL2a.2,xgc.XRL2b.2,xgc.XS2a.c,xgc.XS2b.c,xgc.XS2c.c,xgc.XS2d.c,xgc.XB2.c  0.00959 0 slow_hot}
    {b1_collector  dc      xgc.XB1.c   2.19 0 fast_hot}
    {b2_collector  dc      xgc.XB2.c   2.19 0 fast_hot}
    {b1_emitter    dc      xgc.XB1.e   2.19 0 fast_hot}
    {b2_emitter    dc      xgc.XB2.e   2.19 0 fast_hot}
    {b1_base       dc      xgc.XB1.b   0.00896 0 slow_hot}
    {b2_base       dc      xgc.XB2.b   0.00896 0 slow_hot}
    {k1_collector  dc      xgc.XK1.c   7.92e-06 0 fast_cold}
    {k1_base       dc      xgc.XK1.b   5.94e-06 0 fast_cold}
    {k1_emitter    dc      xgc.XK1.e   3.96e-06 0 fast_cold}
    {k2_collector  dc      xgc.XK2.c   7.92e-06 0 fast_cold}
    {k2_base       dc      xgc.XK2.b   5.94e-06 0 fast_cold}
    {k2_emitter    dc      xgc.XK2.e   3.96e-06 0 fast_cold}
    {k3_collector  dc      xgc.XK3.c   1.06e-05 0 fast_hot}
    {k3_base       dc      xgc.XK3.b   6.04e-06 0 fast_hot}
    {k3_emitter    dc      xgc.XK3.e   3.96e-06 0 fast_cold}
    {k4_collector  dc      xgc.XK4.c   1.06e-05 0 fast_hot}
    {k4_base       dc      xgc.XK4.b   6.04e-06 0 fast_hot}
    {k4_emitter    dc      xgc.XK4.e   3.96e-06 0 fast_cold}
}

# device sizes (as the schematic)
set nx(q) 4
set nx(d) 5
set nx(s) 5
set nx(b) 4
set nx(k) 1
set nx(dummy) 1
set nx(cn) 9
set rl_w 2
set rl_l 3.15
set rp_w 5
set rp_l 1.85
set rh_w 5
set rh_l 1.3
set ce_side 10.5

# floorplan
set gap_x 0.6
set lane_w 0.8
set stub_w 0.5
set tap_h 1.0
set ring_w 1.2
set ring_x 31.1
set chan 3.0
set chan_s 9.6
set x_in 16.5
set x_far 20.5
set strap_w 1.4
set op_in 3.5

# kit PCells, one GDS each, read as they are
proc pcell {cell device args} {
    global build
    set gds [file normalize $build/$cell.gds]
    puts [exec $::env(PYTHON_EXE) layout/pcells.py $gds $cell $device {*}$args]
    gds readonly true
    gds read $gds
}
foreach n [lsort -unique [list $nx(q) $nx(d) $nx(s) $nx(b) $nx(k) $nx(dummy) $nx(cn)]] {
    pcell npn$n npn13G2 Nx=$n
}
pcell rl rppd w=${rl_w}u l=${rl_l}u b=0
pcell rp rppd w=${rp_w}u l=${rp_l}u b=0
pcell rh rhigh w=${rh_w}u l=${rh_l}u b=0
pcell ce cmim w=${ce_side}u l=${ce_side}u
cellname create vga_core
load vga_core
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1,$x2)}]] [format %.3fum [expr {min($y1,$y2)}]] \
        [format %.3fum [expr {max($x1,$x2)}]] [format %.3fum [expr {max($y1,$y2)}]]
    paint $layer
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
}

# connection table and the drawn pieces
foreach row $connections {
    lassign $row name class terms amps
    if {[info exists conn($name,class)]} { error "connection $name listed twice" }
    set conn($name,class) $class
    set conn($name,terms) $terms
    set conn($name,amps) $amps
    set conn($name,pieces) {}
    lappend conn_names $name
}

# kit limits: mA a cut, mA per um; cut size, border, spacing and large-array spacing (Magic's
# cut rules); names in the wiring file
array set cut_limit {via1 0.4 via2 0.4 via3 0.4 via4 0.4 via5 1.4 via6 10.0}
array set cut_rule {
    via1 {0.19 0.005 0.22 0.29} via2 {0.19 0.005 0.22 0.29} via3 {0.19 0.005 0.22 0.29}
    via4 {0.19 0.005 0.22 0.29} via5 {0.42 0.1 0.42 0.42} via6 {0.9 0.5 1.06 1.06}
}
array set width_limit {m1 1.0 m2 2.0 m3 2.0 m4 2.0 m5 2.0 m6 15.0 m7 16.0}
array set file_layer {
    m1 m1 m2 m2 m3 m3 m4 m4 m5 m5 m6 tm1 m7 tm2
    via1 via1 via2 via2 via3 via3 via4 via4 via5 topvia1 via6 topvia2
}

# cuts Magic draws in a via area w x h; arrays over 1.42 um both ways take the wider spacing
proc cuts {layer w h} {
    global cut_rule
    lassign $cut_rule($layer) size border space wide
    if {$w > 1.42 && $h > 1.42} { set space $wide }
    set pitch [expr {$size + $space}]
    set nx [expr {int(floor(($w - 2 * $border + $space) / $pitch + 1e-6))}]
    set ny [expr {int(floor(($h - 2 * $border + $space) / $pitch + 1e-6))}]
    return [expr {max(0, $nx) * max(0, $ny)}]
}

# side of a via area holding n cuts in a row (small arrays)
proc via_len {layer n} {
    global cut_rule
    lassign $cut_rule($layer) size border space
    return [expr {$n * ($size + $space) - $space + 2 * $border + 0.02}]
}

proc need_cuts {name layer} {
    global conn cut_limit
    return [expr {max(2, int(ceil($conn($name,amps) / ($cut_limit($layer) / 2.0) - 1e-9)))}]
}

proc need_width {name layer} {
    global conn width_limit
    return [expr {$conn($name,amps) / ($width_limit($layer) / 2.0)}]
}

proc piece {name layer x1 y1 x2 y2 dir} {
    global conn file_layer
    if {![info exists conn($name,class)]} { error "piece for unlisted connection $name" }
    lappend conn($name,pieces) [list $file_layer($layer) \
        [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] $dir]
}

# a via array of one connection, checked against its current
proc via {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    set n [cuts $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
    set want [need_cuts $name $layer]
    if {$n < $want} { error "$name: $layer area [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] holds $n cuts, needs $want" }
    piece $name $layer $x1 $y1 $x2 $y2 -
    return $n
}

# a metal run of one connection, checked against its current
proc wire {name layer x1 y1 x2 y2 dir} {
    rect $layer $x1 $y1 $x2 $y2
    set w [expr {$dir eq "x" ? abs($y2 - $y1) : abs($x2 - $x1)}]
    set want [need_width $name $layer]
    if {$w < $want - 1e-6} { error "$name: $layer run [format {%.3f %.3f %.3f %.3f} $x1 $y1 $x2 $y2] is $w um wide, needs $want" }
    piece $name $layer $x1 $y1 $x2 $y2 $dir
}

# stacked via arrays over one area, metal lo to metal hi (at most metal5)
proc stack {name x1 y1 x2 y2 lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        rect m$k [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        via $name via$k $x1 $y1 $x2 $y2
    }
}

# a stack of n-cut arrays (n for the connection's current) centred at x y
proc drop {name x y lo hi} {
    set n 2
    for {set k $lo} {$k < $hi} {incr k} { set n [expr {max($n, [need_cuts $name via$k])}] }
    lassign [array_box $n] w h
    stack $name [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}] $lo $hi
    return [list $w $h]
}

# via area for n cuts of via1..via4: two or three rows at the small spacing, else square
proc array_box {n} {
    if {$n <= 2} { return [list [via_len via1 2] [via_len via1 1]] }
    foreach rows {2 3} {
        set cols [expr {int(ceil($n / double($rows)))}]
        if {$cols <= 3 || $rows == 3} {
            return [list [via_len via1 $cols] [via_len via1 $rows]]
        }
    }
}

# HBT: cell origin at the first emitter; flip puts the collector bar below. Pins are the
# bars' spans in y (C, B, E), the bar ends in x (x1, x2).
proc hbt {name n cx y flip} {
    global pin
    set len [expr {1.85 * ($n - 1)}]
    set x0 [expr {$cx - $len / 2.0}]
    place npn$n $x0 $y [expr {$flip ? "v" : ""}]
    set s [expr {$flip ? -1 : 1}]
    set c2 [expr {$n == 1 ? 1.25 : 1.46}]
    set c1 [expr {$n == 1 ? 1.01 : 1.02}]
    set pin($name,n) $n
    set pin($name,x1) [expr {$x0 - 0.925}]
    set pin($name,x2) [expr {$x0 + $len + 0.925}]
    set pin($name,cx) $cx
    set pin($name,y) $y
    set pin($name,s) $s
    set pin($name,C) [lsort -real [list [expr {$y + $s * $c1}] [expr {$y + $s * $c2}]]]
    set pin($name,B) [lsort -real [list [expr {$y - $s * 1.26}] [expr {$y - $s * 1.02}]]]
    set pin($name,E) [lsort -real [list [expr {$y - $s * 0.785}] [expr {$y + $s * 0.77}]]]
}

# metal3 over the emitter bar, fed by via2 along it (three rows, kept under the wide-array
# size). With wide, metal2 of the emitter also covers the base bar, for five rows of via2.
proc emitter_bar {name conn {x1 ""} {x2 ""} {wide 0}} {
    global pin
    lassign $pin($name,E) ea eb
    if {$x1 eq ""} { set x1 $pin($name,x1) }
    if {$x2 eq ""} { set x2 $pin($name,x2) }
    if {$wide} {
        set s $pin($name,s)
        set yw [expr {$pin($name,y) - $s * 1.5}]
        rect m2 $x1 [expr {min($yw, $ea)}] $x2 [expr {max($yw, $eb)}]
        set ea [expr {min($yw, $ea)}]
        set eb [expr {max($yw, $eb)}]
        rect m3 $x1 $ea $x2 $eb
        via $conn via2 [expr {$x1 + 0.05}] [expr {$ea + 0.05}] [expr {$x2 - 0.05}] [expr {$eb - 0.05}]
        return
    }
    set ym [expr {($ea + $eb) / 2.0}]
    rect m3 $x1 $ea $x2 $eb
    via $conn via2 [expr {$x1 + 0.05}] [expr {$ym - 0.7075}] [expr {$x2 - 0.05}] [expr {$ym + 0.7075}]
}

# collector pad over the end of the bar (side l or r), metal1 to metal3, sized for the
# connection's current and reaching out from the bar, away from the emitter; its metal2
# and metal3 start 0.55 um from the emitter bar to keep the collector-emitter coupling down
proc cpad {name conn side} {
    global pin
    set n [expr {max([need_cuts $conn via1], [need_cuts $conn via2])}]
    set rows [expr {max(2, int(ceil($n / 2.0)))}]
    set plen [expr {max([via_len via1 $rows] + 0.1, ceil(10.0 * [need_width $conn m3] - 1e-6) / 10.0)}]
    set s $pin($name,s)
    lassign $pin($name,C) ca cb
    set y0 [expr {$s > 0 ? $ca : $cb}]
    set yi [expr {$y0 + $s * 0.3}]
    set yf [expr {$yi + $s * $plen}]
    if {$side eq "r"} {
        set xa [expr {$pin($name,x2) - 0.6}]
        set xb [expr {$pin($name,x2) + 0.5}]
    } else {
        set xa [expr {$pin($name,x1) - 0.5}]
        set xb [expr {$pin($name,x1) + 0.6}]
    }
    rect m1 $xa $y0 $xb $yf
    foreach layer {m2 m3} { rect $layer $xa $yi $xb $yf }
    foreach layer {via1 via2} {
        via $conn $layer [expr {$xa + 0.05}] [expr {$yi + $s * 0.05}] [expr {$xb - 0.05}] [expr {$yf - $s * 0.05}]
    }
    set pin($name,Cpad) [list $xa [expr {min($yi,$yf)}] $xb [expr {max($yi,$yf)}]]
}

# collector bar strapped along its length: a row of via1 cuts on the bar (its metal1
# widened for their enclosure) under a metal2 strap sized for the device's current, which
# ends in the collector pad. Tapped at one end alone, the 0.44 um bar would carry 1.5 to
# 5 mA/um against the kit's 1 mA/um.
proc cbar {name conn side {layer m2}} {
    global pin
    set s $pin($name,s)
    lassign $pin($name,C) ca cb
    lassign $pin($name,Cpad) xa ya xb yb
    set y0 [expr {$s > 0 ? $ca : $cb}]
    if {$layer eq "m1"} {
        set w [expr {ceil(10.0 * [need_width $conn m1] - 1e-6) / 10.0}]
        set yf [expr {$y0 + $s * $w}]
        set xfar [expr {$side eq "r" ? $pin($name,x1) : $pin($name,x2)}]
        set xend [expr {$side eq "r" ? $xa : $xb}]
        rect m1 $pin($name,x1) $y0 $pin($name,x2) $yf
        piece $conn m1 [expr {min($xfar, $xend)}] [expr {min($y0, $yf)}] [expr {max($xfar, $xend)}] [expr {max($y0, $yf)}] x
        return
    }
    set yi [expr {$y0 + $s * 0.3}]
    set w [expr {max(0.6, ceil(10.0 * [need_width $conn m2] - 1e-6) / 10.0)}]
    set yf [expr {$yi + $s * $w}]
    if {$side eq "r"} {
        set xfar $pin($name,x1)
        set xv1 [expr {$xfar + 0.15}]
        set xv2 [expr {$xa - 0.3}]
        set xend $xa
    } else {
        set xfar $pin($name,x2)
        set xv1 [expr {$xb + 0.3}]
        set xv2 [expr {$xfar - 0.15}]
        set xend $xb
    }
    rect m1 $pin($name,x1) $y0 $pin($name,x2) [expr {$yi + $s * 0.32}]
    rect m2 $pin($name,x1) $yi $pin($name,x2) $yf
    via $conn via1 $xv1 [expr {$yi + $s * 0.05}] $xv2 [expr {$yi + $s * 0.27}]
    piece $conn m2 [expr {min($xfar, $xend)}] [expr {min($yi, $yf)}] [expr {max($xfar, $xend)}] [expr {max($yi, $yf)}] x
}

# base pad beyond the end of the bar (side l or r), metal1 to metal3; metal2 or metal3
# along the base bar would sit 0.235 um from the emitter bar (M2.e)
proc bpad {name conn side} {
    global pin
    set s $pin($name,s)
    lassign $pin($name,B) ya yb
    set yi [expr {$s > 0 ? $yb : $ya}]
    set yf [expr {$yi - $s * 0.8}]
    if {$side eq "r"} {
        set xa [expr {$pin($name,x2) + 0.25}]
        set xb [expr {$xa + 0.8}]
        set xl [expr {$pin($name,x2) - 0.1}]
        rect m1 $xl $ya $xb $yb
        piece $conn m1 [expr {$pin($name,x2) + 0.05}] $ya $xa $yb x
    } else {
        set xb [expr {$pin($name,x1) - 0.25}]
        set xa [expr {$xb - 0.8}]
        set xl [expr {$pin($name,x1) + 0.1}]
        rect m1 $xa $ya $xl $yb
        piece $conn m1 $xb $ya [expr {$pin($name,x1) - 0.05}] $yb x
    }
    foreach layer {m1 m2 m3} { rect $layer $xa $yi $xb $yf }
    foreach layer {via1 via2} {
        via $conn $layer [expr {$xa + 0.05}] [expr {$yi - $s * 0.05}] [expr {$xb - 0.05}] [expr {$yf + $s * 0.05}]
    }
    set pin($name,Bpad) [list $xa [expr {min($yi,$yf)}] $xb [expr {max($yi,$yf)}]]
}

# TopVia1 area with its TopMetal1 cover
proc topvia1 {name x1 y1 x2 y2} {
    rect m5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
    if {$name eq ""} { rect via5 $x1 $y1 $x2 $y2 } else { via $name via5 $x1 $y1 $x2 $y2 }
}

# resistor segment
proc res {name cell w l x y} {
    global pin
    place $cell $x $y
    set pin($name,x1) [expr {$x + 0.02}]
    set pin($name,x2) [expr {$x + $w - 0.02}]
    set pin($name,bot) $y
    set pin($name,top) [expr {$y + $l}]
    set pin($name,head) [expr {$cell eq "rh" ? 0.15 : 0.13}]
}

proc portlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# ptap strips across the core, joined by the ring
set strips {}
proc strip {y} {
    global strips
    lappend strips $y
}

# small lanes on metal5 for the signal-free nets: a stub is a metal4 drop from a metal3 pin
set lanes {}
proc lane {net y} {
    global lane lanes
    set lane($net,$y) [list]
    lappend lanes [list $net $y]
    return $y
}
proc stub {name net ylane x ya yb {w 0.5}} {
    global lane lane_w
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    set yl1 [expr {$ylane - $lane_w / 2.0}]
    set yl2 [expr {$ylane + $lane_w / 2.0}]
    rect m4 $x1 [expr {min($ya, $yl1) - 0.1}] $x2 [expr {max($yb, $yl2) + 0.1}]
    via $name via3 [expr {$x1 + 0.05}] [expr {$ya + 0.05}] [expr {$x2 - 0.05}] [expr {$yb - 0.05}]
    via $name via4 [expr {$x1 + 0.05}] [expr {$yl1 + 0.05}] [expr {$x2 - 0.05}] [expr {$yl2 - 0.05}]
    piece $name m4 $x1 [expr {min($yb, $yl2)}] $x2 [expr {max($ya, $yl1)}] y
    lappend lane($net,$ylane) $x1 $x2
}
proc draw_lanes {} {
    global lanes lane lane_w
    foreach item $lanes {
        lassign $item net y
        set xs $lane($net,$y)
        if {[llength $xs] == 0} { error "lane $net at $y reaches nothing" }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect m5 [expr {$x1 - 0.2}] [expr {$y - $lane_w / 2.0}] [expr {$x2 + 0.2}] [expr {$y + $lane_w / 2.0}]
    }
}
proc side {x} { return [expr {$x < 0 ? "l" : "r"}] }

# columns of the 2-wide arrays, with a channel of width w on the axis
proc col {n w} { return [expr {$w / 2.0 + (1.85 * ($n - 1) + 6.7) / 2.0}] }
set c5 [col $nx(d) $chan]
set c4 [col $nx(q) $chan]
set c5s [col $nx(s) $chan_s]
set edge5 [expr {$c5 + (1.85 * ($nx(d) - 1) + 6.7) / 2.0}]
set edge5s [expr {$c5s + (1.85 * ($nx(s) - 1) + 6.7) / 2.0}]

# side straps, metal5: dp outside and dn inside on the left, mirrored on the right
set strap(dp,l) [expr {-$x_far}]
set strap(dn,l) [expr {-$x_in}]
set strap(dp,r) $x_in
set strap(dn,r) $x_far
foreach key [array names strap] { set reach($key) {} }
proc to_strap {net side y} {
    global reach
    lappend reach($net,$side) $y
}
# a strap section between two heights, as a piece of one connection
proc strap_piece {name net sd y1 y2} {
    global strap strap_w
    piece $name m5 [expr {$strap($net,$sd) - $strap_w / 2.0}] [expr {min($y1,$y2)}] \
        [expr {$strap($net,$sd) + $strap_w / 2.0}] [expr {max($y1,$y2)}] y
}

# CE at the top: top plate ibp, bottom plate ibn
set yce [expr {-2.0 - $ce_side}]
set xce [expr {-$ce_side / 2.0}]
place ce $xce $yce
set y_re_ibn [expr {$yce - 1.6}]
rect m5 -1.0 [expr {$yce + 0.5}] 1.0 [expr {$y_re_ibn - 0.4}]

# degeneration: RDX1 RD1a RD1b RD2a..RD2d RD3a RD3b RDX2 in one row, w = 5u
set yre [expr {$y_re_ibn - 1.0 - 3.5 - 0.43 - $rp_l}]
set re_names {RDX1 RD1a RD1b RD2a RD2b RD2c RD2d RD3a RD3b RDX2}
set re_pitch [expr {$rp_w + 1.0}]
set i 0
foreach name $re_names {
    set x [expr {($i - 4.5) * $re_pitch - $rp_w / 2.0}]
    if {[string match RD2* $name]} {
        res $name rh $rh_w $rh_l $x [expr {$yre + $rp_l - $rh_l}]
    } else {
        res $name rp $rp_w $rp_l $x $yre
    }
    incr i
}
# md1 along the tops of RD1 and RD2, ibn on the tops of RD3, md2 along the bottoms of RD2
# and RD3, ibp on the bottoms of RD1: metal1 bars 3.5 um deep on the heads, so no via sits
# in series with a segment. Each head's run is counted to the point where its group's
# current meets the other group's.
set re_top1 [expr {$yre + $rp_l + 0.13}]
set re_top2 [expr {$re_top1 + 3.5}]
set re_bot2 [expr {$yre - 0.13}]
set re_bot1 [expr {$re_bot2 - 3.5}]
rect m1 $pin(RD1a,x1) $re_top1 $pin(RD2d,x2) $re_top2
rect m1 $pin(RD3a,x1) $re_top1 $pin(RD3b,x2) $re_top2
rect m1 $pin(RD2a,x1) $re_bot1 $pin(RD3b,x2) $re_bot2
rect m1 $pin(RD1a,x1) $re_bot1 $pin(RD1b,x2) $re_bot2
foreach name {RD2a RD2b RD2c RD2d} {
    rect m1 $pin($name,x1) [expr {$re_bot2 - 0.01}] $pin($name,x2) [expr {$pin($name,bot) - 0.15}]
}
set x_md1 [expr {($pin(RD1b,x2) + $pin(RD2a,x1)) / 2.0}]
set x_md2 [expr {($pin(RD2d,x2) + $pin(RD3a,x1)) / 2.0}]
proc re_head {name conn edge ya yb xj} {
    global pin
    set xm [expr {($pin($name,x1) + $pin($name,x2)) / 2.0}]
    set yh [expr {$edge eq "top" ? $pin($name,top) + $pin($name,head) : $pin($name,bot) - $pin($name,head)}]
    piece $conn m1 $pin($name,x1) [expr {min($yh, ($ya + $yb) / 2.0)}] $pin($name,x2) [expr {max($yh, ($ya + $yb) / 2.0)}] y
    if {$xj ne ""} {
        piece $conn m1 [expr {min($xm, $xj)}] $ya [expr {max($xm, $xj)}] $yb x
    }
}
foreach name {RD1a RD1b} n {rd1a rd1b} {
    re_head $name ${n}_md1 top $re_top1 $re_top2 $x_md1
    re_head $name ${n}_ibp bot $re_bot1 $re_bot2 ""
}
foreach name {RD2a RD2b RD2c RD2d} n {rd2a rd2b rd2c rd2d} {
    re_head $name ${n}_md1 top $re_top1 $re_top2 $x_md1
    re_head $name ${n}_md2 bot $re_bot1 $re_bot2 $x_md2
}
foreach name {RD3a RD3b} n {rd3a rd3b} {
    re_head $name ${n}_md2 bot $re_bot1 $re_bot2 $x_md2
    re_head $name ${n}_ibn top $re_top1 $re_top2 ""
}
# ibn and ibp bars stacked to metal5 over their whole length
stack re_ibn [expr {$pin(RD3a,x1) + 0.1}] [expr {$re_top1 + 0.1}] [expr {$pin(RD3b,x2) - 0.1}] [expr {$re_top2 - 0.1}] 1 5
rect m5 $pin(RD3a,x1) $re_top1 [expr {$pin(RD3a,x1) + 2.0}] [expr {$y_re_ibn + 0.4}]
stack re_ibp [expr {$pin(RD1a,x1) + 0.1}] [expr {$re_bot1 + 0.1}] [expr {$pin(RD1b,x2) - 0.1}] [expr {$re_bot2 - 0.1}] 1 5

# ibp and ibn lanes under RE; the tail ports on the axis
set y_ibp [expr {$re_bot1 - 1.2}]
set y_ibn [expr {$y_ibp - 2.2}]
set w_tail 1.4
rect m5 $pin(RD1a,x1) [expr {$re_bot1 + 0.3}] $pin(RD1b,x2) [expr {$y_ibp - $w_tail / 2.0}]
foreach name {RDX1 RDX2} {
    rect m1 $pin($name,x1) [expr {$y_ibn - 2.0}] $pin($name,x2) [expr {$pin($name,top) + 0.43}]
}
strip [expr {$y_ibn - 2.0}]

# CE top plate down to the ibp lane beside the degeneration
set xcet [expr {$ce_side / 2.0 + 3.0}]
rect m6 [expr {$ce_side / 2.0 - 1.0}] [expr {$yce + 2.0}] [expr {$xcet + 1.0}] [expr {$yce + 4.0}]
rect m6 [expr {$xcet - 1.0}] [expr {$yce + 4.0}] [expr {$xcet + 1.0}] [expr {$y_ibp - 0.9}]
topvia1 "" [expr {$xcet - 0.4}] [expr {$y_ibp - 0.4}] [expr {$xcet + 0.4}] [expr {$y_ibp + 0.4}]

# input quad: Q1a Q2a over Q2b Q1b, bases facing across the inp/inn lanes
set yqa [expr {$y_ibn - 2.0 - 1.1 - 3.78}]
set yqb [expr {$yqa - 7.4}]
hbt Q1a $nx(q) [expr {-$c4}] $yqa 0
hbt Q2a $nx(q) $c4 $yqa 0
hbt Q2b $nx(q) [expr {-$c4}] $yqb 1
hbt Q1b $nx(q) $c4 $yqb 1
set ylane(q_inp) [lane inp [expr {$yqa - 2.6}]]
set ylane(q_inn) [lane inn [expr {$yqb + 2.6}]]
set tail_x(ibp) {}
set tail_x(ibn) {}
foreach {name bside nb enet dx} {Q1a r inp ibp -1.0 Q2a l inn ibn -1.0 Q2b l inn ibn 1.0 Q1b r inp ibp 1.0} {
    set q [string tolower $name]
    bpad $name ${q}_base $bside
    lassign $pin($name,Bpad) bx1 by1 bx2 by2
    stub ${q}_base $nb $ylane(q_$nb) [expr {($bx1 + $bx2) / 2.0}] $by1 $by2
    # emitter: metal3 along the bar, a 1.6 um metal4 stub up to its tail lane
    emitter_bar $name ${q}_emitter
    lassign $pin($name,E) ea eb
    set xs [expr {$pin($name,cx) + $dx}]
    set ylt [set y_$enet]
    rect m4 [expr {$xs - 0.8}] $ea [expr {$xs + 0.8}] [expr {$ylt + $w_tail / 2.0}]
    via ${q}_emitter via3 [expr {$xs - 0.75}] [expr {$ea + 0.05}] [expr {$xs + 0.75}] [expr {$eb - 0.05}]
    if {$dx < 0} {
        piece ${q}_emitter m3 [expr {$xs + 0.8}] $ea $pin($name,x2) $eb x
    } else {
        piece ${q}_emitter m3 $pin($name,x1) $ea [expr {$xs - 0.8}] $eb x
    }
    piece ${q}_emitter m4 [expr {$xs - 0.8}] $eb [expr {$xs + 0.8}] [expr {$ylt - $w_tail / 2.0}] y
    via ${q}_emitter via4 [expr {$xs - 0.75}] [expr {$ylt - $w_tail / 2.0 + 0.05}] [expr {$xs + 0.75}] [expr {$ylt + $w_tail / 2.0 - 0.05}]
    piece ${q}_emitter m5 [expr {min($xs, 0.0)}] [expr {$ylt - $w_tail / 2.0}] [expr {max($xs, 0.0)}] [expr {$ylt + $w_tail / 2.0}] x
    lappend tail_x($enet) $xs
    # collector: pad at the outer end, metal3 out to its side strap
    set net [expr {[string index $name 1] eq "1" ? "dp" : "dn"}]
    set out [side $pin($name,cx)]
    cpad $name ${q}_collector $out
    cbar $name ${q}_collector $out
    lassign $pin($name,Cpad) px1 py1 px2 py2
    set xst $strap($net,$out)
    set yc [expr {($py1 + $py2) / 2.0}]
    rect m3 [expr {min($px1, $xst - 0.7)}] $py1 [expr {max($px2, $xst + 0.7)}] $py2
    wire ${q}_collector m3 [expr {min($px2, $xst + 0.6)}] $py1 [expr {max($px1, $xst - 0.6)}] $py2 x
    drop ${q}_collector $xst $yc 3 5
    to_strap $net $out $yc
    set qtap($name) $yc
}
foreach net {ibp ibn} {
    set xs $tail_x($net)
    rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {[set y_$net] - $w_tail / 2.0}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {[set y_$net] + $w_tail / 2.0}]
}
rect m5 $pin(RD1a,x1) [expr {$y_ibp - $w_tail / 2.0}] 0 [expr {$y_ibp + $w_tail / 2.0}]
rect m5 [expr {$xcet - 0.8}] [expr {$y_ibp - 0.8}] [expr {$xcet + 0.8}] [expr {$y_ibp + 0.8}]
# RD3's ibn bar reaches the ibn lane through metal4 over RD3 itself, since RE's signal
# current flows in it: a trunk beside the row through two cuts put 19 ohm in series with RE
set x_trunk [expr {$pin(RD3a,x1) + 0.06}]
set x_trunk2 [expr {$pin(RD3b,x2) - 0.06}]
rect m5 -1.0 [expr {$y_re_ibn - $lane_w / 2.0}] [expr {$pin(RD3a,x1) + 2.0}] [expr {$y_re_ibn + $lane_w / 2.0}]
rect m4 $x_trunk [expr {$y_ibn - $w_tail / 2.0}] $x_trunk2 [expr {$re_top2 - 0.04}]
piece re_ibn m4 $x_trunk [expr {$y_ibn + $w_tail / 2.0}] $x_trunk2 [expr {$re_top1}] y
via re_ibn via4 [expr {$x_trunk + 0.05}] [expr {$y_ibn - $w_tail / 2.0 + 0.05}] [expr {$x_trunk2 - 0.05}] [expr {$y_ibn + $w_tail / 2.0 - 0.05}]
rect m5 0 [expr {$y_ibn - $w_tail / 2.0}] $x_trunk2 [expr {$y_ibn + $w_tail / 2.0}]
piece re_ibp m5 $pin(RD1a,x1) [expr {$y_ibp + $w_tail / 2.0}] $pin(RD1b,x2) $re_bot1 y
piece re_ibp m5 $pin(RD1b,x2) [expr {$y_ibp - $w_tail / 2.0}] [expr {[tcl::mathfunc::min {*}$tail_x(ibp)] - 0.8}] [expr {$y_ibp + $w_tail / 2.0}] x
piece re_ibn m5 [expr {[tcl::mathfunc::max {*}$tail_x(ibn)] + 0.8}] [expr {$y_ibn - $w_tail / 2.0}] $x_trunk [expr {$y_ibn + $w_tail / 2.0}] x

# dp and dn bridges, metal4 under the side straps, with a ptap strip between them
set ybr(dp) [expr {$yqb - 3.78 - 1.0}]
set ybr(dn) [expr {$ybr(dp) - 3.6}]
foreach net {dp dn} {
    rect m4 $strap($net,l) [expr {$ybr($net) - 0.3}] $strap($net,r) [expr {$ybr($net) + 0.3}]
    piece ${net}_bridge m4 [expr {$strap($net,l) + 0.5}] [expr {$ybr($net) - 0.3}] [expr {$strap($net,r) - 0.5}] [expr {$ybr($net) + 0.3}] x
    foreach sd {l r} {
        drop ${net}_bridge $strap($net,$sd) $ybr($net) 4 5
        to_strap $net $sd $ybr($net)
    }
}
strip [expr {$ybr(dp) - 1.8}]

# diode pair: four rows, collector and base at the inner ends, emitters to the side straps.
# Each diode's emitter bar also takes the Kelvin tap of the signal device of its own row and
# side, on a line of its own outside the straps.
set pattern_d {{D1a D2a} {D1b D2b} {D2c D1c} {D2d D1d}}
set pattern_s {{S1a S2a} {S1b S2b} {S2c S1c} {S2d S1d}}
set yd(1) [expr {$ybr(dn) - 2.4 - 3.84}]
set yd(2) [expr {$yd(1) - 7.26}]
set yd(3) [expr {$yd(2) - 8.16}]
set yd(4) [expr {$yd(3) - 7.26}]
# tap lines, metal4: rows 1 and 2 inside, rows 3 and 4 4 um further out, so each pair holds
# one net (dp and dn lines side by side made 19 fF between them)
proc tap_x {sd row} {
    set x [lindex {22.0 22.8 27.0 27.8} [expr {$row - 1}]]
    return [expr {($sd eq "l" ? -1 : 1) * $x}]
}
foreach row {1 2 3 4} pair $pattern_d spair $pattern_s {
    set flip [expr {$row % 2 == 0}]
    set y $yd($row)
    foreach name $pair sname $spair x [list [expr {-$c5}] $c5] {
        set d [string tolower $name]
        set s [string tolower $sname]
        hbt $name $nx(d) $x $y $flip
        set in [expr {$x < 0 ? "r" : "l"}]
        set sd [side $x]
        cpad $name ${d}_collector $in
        cbar $name ${d}_collector $in
        bpad $name ${d}_base $in
        set partner($name) $sname
        # emitter: metal2 from the outer end to its strap
        set net [expr {[string index $name 1] eq "1" ? "dp" : "dn"}]
        lassign $pin($name,E) ea eb
        set ye [expr {($ea + $eb) / 2.0}]
        set xo [expr {$x < 0 ? $pin($name,x1) : $pin($name,x2)}]
        set xst $strap($net,$sd)
        rect m2 [expr {$x < 0 ? $xo + 0.1 : $xo - 0.1}] [expr {$ye - 0.4}] $xst [expr {$ye + 0.4}]
        lassign [drop ${d}_emitter $xst $ye 2 5] dw
        set xe [expr {$x < 0 ? $xst + $dw / 2.0 + 0.06 : $xst - $dw / 2.0 - 0.06}]
        piece ${d}_emitter m2 [expr {min($xo, $xe)}] [expr {$ye - 0.4}] [expr {max($xo, $xe)}] [expr {$ye + 0.4}] x
        piece ${d}_emitter m2 [expr {$x < 0 ? $xo : $pin($name,x1)}] $ea [expr {$x < 0 ? $pin($name,x2) : $xo}] $eb x
        to_strap $net $sd $ye
        set dtap($name) $ye
        # Kelvin tap landing: two via2 cuts on the bar, clear of the strap's run
        set g [expr {$x < 0 ? 1 : -1}]
        set xa [expr {$xo + $g * 0.7}]
        set xb [expr {$xo + $g * 1.33}]
        via ${s}_base via2 $xa [expr {$ye - 0.21}] $xb [expr {$ye + 0.42}]
        rect m3 [expr {$xa - $g * 0.06}] [expr {$ye - 0.27}] [expr {$xb + $g * 0.06}] [expr {$ye + 1.2}]
        set xt [tap_x $sd $row]
        rect m3 [expr {$xb + $g * 0.06}] [expr {$ye + 0.8}] $xt [expr {$ye + 1.2}]
        piece ${s}_base m3 $xb [expr {$ye + 0.8}] [expr {$xt + $g * 0.375}] [expr {$ye + 1.2}] x
        rect m3 [expr {$xt - 0.375}] [expr {$ye + 0.625}] [expr {$xt + 0.375}] [expr {$ye + 1.375}]
        rect m4 [expr {$xt - 0.375}] [expr {$ye + 0.625}] [expr {$xt + 0.375}] [expr {$ye + 1.375}]
        via ${s}_base via3 [expr {$xt - 0.315}] [expr {$ye + 0.685}] [expr {$xt + 0.315}] [expr {$ye + 1.315}]
        set tap_top($sname) [expr {$ye + 1.0}]
    }
    lassign $pair left right
    # collectors: one metal3 plate across the channel, stacked to TopMetal2 in its middle
    lassign $pin($left,Cpad) lx1 py1 lx2 py2
    lassign $pin($right,Cpad) rx1 py1 rx2 py2
    set yc [expr {($py1 + $py2) / 2.0}]
    rect m3 $lx1 $py1 $rx2 $py2
    piece [string tolower $left]_collector m3 -2.3 $py1 $lx2 $py2 x
    piece [string tolower $right]_collector m3 $rx1 $py1 2.3 $py2 x
    stack d_row${row}_vcc -2.3 [expr {$py1 + 0.05}] 2.3 [expr {$py2 - 0.05}] 3 5
    topvia1 d_row${row}_vcc -2.3 [expr {$yc - 0.31}] 2.3 [expr {$yc + 0.31}]
    rect m6 -2.7 [expr {$yc - 1.2}] 2.7 [expr {$yc + 1.2}]
    via d_row${row}_vcc via6 -1.95 [expr {$yc - 0.975}] 1.95 [expr {$yc + 0.975}]
    set ycol($row) $yc
}
# bases: the pads of rows 1 and 2, and of rows 3 and 4, share a metal3 plate across the
# channel; a metal2 line on the axis joins the two plates at the star, between rows 2 and 3,
# which is tied to the row 2 and row 3 collector plates. No collector current flows in it.
set ystar [expr {($yd(2) + $yd(3)) / 2.0}]
foreach {ra rb} {1 2 3 4} {
    set names [concat [lindex $pattern_d [expr {$ra - 1}]] [lindex $pattern_d [expr {$rb - 1}]]]
    set ys {}
    foreach name $names { lappend ys {*}[lrange $pin($name,Bpad) 1 1] {*}[lrange $pin($name,Bpad) 3 3] }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set xr [lindex $pin([lindex $names 1],Bpad) 2]
    rect m3 [expr {-$xr}] $y1 $xr $y2
    set ym [expr {($y1 + $y2) / 2.0}]
    set yplate($ra) $ym
    rect m2 -0.4 [expr {$ym - 0.4}] 0.4 [expr {$ym + 0.4}]
    foreach name $names {
        set d [string tolower $name]
        lassign $pin($name,Bpad) bx1 by1 bx2 by2
        piece ${d}_base m3 [expr {$bx1 < 0 ? $bx2 : 0.0}] $by1 [expr {$bx1 < 0 ? 0.0 : $bx1}] $by2 x
        via ${d}_base via2 -0.315 [expr {$ym - 0.315}] 0.315 [expr {$ym + 0.315}]
        piece ${d}_base m2 -0.3 [expr {min($ym, $ystar)}] 0.3 [expr {max($ym, $ystar)}] y
    }
}
rect m2 -0.3 [expr {$yplate(3) - 0.4}] 0.3 [expr {$yplate(1) + 0.4}]
rect m3 -0.3 [expr {$ycol(3)}] 0.3 [expr {$ycol(2)}]
via d_base_star via2 -0.21 [expr {$ystar - 0.315}] 0.21 [expr {$ystar + 0.315}]
piece d_base_star m3 -0.3 [expr {$ystar + 0.4}] 0.3 [expr {$ycol(2) - 0.3}] y

# side-strap sections
foreach {net sd qname d1 d2 conn2} {
    dp l Q1a D1a D1b dp_left  dn l Q2b D2c D2d dn_left
    dp r Q1b D1c D1d dp_right dn r Q2a D2a D2b dn_right} {
    strap_piece [string tolower $qname]_collector $net $sd $qtap($qname) [expr {$ybr($net) + 0.45}]
    strap_piece $conn2 $net $sd [expr {$ybr($net) - 0.45}] [expr {$dtap($d1) + 0.45}]
    strap_piece [string tolower $d2]_emitter $net $sd [expr {$dtap($d1) - 0.45}] [expr {$dtap($d2) + 0.45}]
}

# vcc: a TopMetal2 plate over the diodes and the load feed; under 30 um across, so it
# needs no slits (Slt.c.TM2)
set ystrip_d [expr {$yd(4) - 3.78 - 0.9}]
strip $ystrip_d
set yf_top [expr {$ystrip_d - 0.5 - 0.6}]
set yf_bot [expr {$yf_top - 7.0}]
set d_half [expr {$edge5 - 0.8}]
rect m7 [expr {-$d_half}] $yf_bot $d_half [expr {$yd(1) + 2.0}]

# load feed: RL's tops on one metal1 plate, stacked to the vcc plate over its whole area
set rl_top [expr {$yf_bot - 0.13}]
set yrl [expr {$rl_top - $rl_l}]
set rl_names {RLX1 RL1a RL1b RL2b RL2a RLX2}
# the segments sit 5 um apart so that each head opens into 4.3 um or more of metal1
# (2 mA a segment at 1 mA/um, with half in hand)
foreach name $rl_names x {-14.5 -10.5 -5.5 3.5 8.5 12.5} {
    res $name rl $rl_w $rl_l $x $yrl
}
set rl_half(RL1a) {-12.0 -7.25}
set rl_half(RL1b) {-7.25 -2.9}
set rl_half(RL2b) {2.9 7.25}
set rl_half(RL2a) {7.25 12.0}
rect m1 -12.0 $yf_bot 12.0 $yf_top
stack rl_feed -11.9 [expr {$yf_bot + 0.1}] 11.9 [expr {$yf_top - 0.1}] 1 5
topvia1 rl_feed -11.5 [expr {$yf_bot + 0.45}] 11.5 [expr {$yf_top - 0.45}]
via rl_feed via6 -11.5 [expr {$yf_bot + 0.45}] 11.5 [expr {$yf_top - 0.45}]
piece rl_feed m1 -12.0 [expr {$rl_top + 0.43}] 12.0 [expr {$rl_top + 0.73}] y
foreach name {RL1a RL1b RL2b RL2a} {
    set r [string tolower $name]
    lassign $rl_half($name) h1 h2
    piece ${r}_vcc m1 $h1 [expr {$rl_top + 0.43}] $h2 [expr {$rl_top + 0.73}] y
}
# clamp collectors to vcc: metal3 out of the feed plate, metal4 down the sides
set x_vcc 30.2
set y_kv [expr {$yf_bot + 1.0}]
rect m3 [expr {-$x_vcc - 0.4}] [expr {$y_kv - 0.3}] [expr {$x_vcc + 0.4}] [expr {$y_kv + 0.3}]

# RL bottoms: a metal1 to metal5 plate a side under the two segments, each segment on its
# own half of the via arrays, joined to the output strap
set tap_bot [expr {$yrl - 0.43 - 2.5}]
foreach {sgn names} {-1 {RL1a RL1b} 1 {RL2b RL2a}} {
    set xa [expr {$sgn * 12.0}]
    set xb [expr {$sgn * 2.9}]
    foreach k {1 2 3 4 5} { rect m$k $xa $tap_bot $xb [expr {$yrl - 0.13}] }
    foreach name $names {
        set r [string tolower $name]
        set tconn [expr {$sgn < 0 ? "${r}_op" : "${r}_on"}]
        lassign $rl_half($name) h1 h2
        piece $tconn m1 $h1 [expr {$yrl - 0.73}] $h2 [expr {$yrl - 0.43}] y
        set h1 [expr {$h1 + ($h1 == min($xa,$xb) ? 0.1 : 0.2)}]
        set h2 [expr {$h2 - ($h2 == max($xa,$xb) ? 0.1 : 0.2)}]
        foreach k {1 2 3 4} {
            via $tconn via$k $h1 [expr {$tap_bot + 0.1}] $h2 [expr {$yrl - 0.53}]
        }
    }
}

set ystrip_rl [expr {$tap_bot - 1.3}]
strip $ystrip_rl
foreach name {RLX1 RLX2} {
    rect m1 $pin($name,x1) $ystrip_rl $pin($name,x2) [expr {$rl_top + 0.43}]
}

# signal pair: four rows, collectors at the inner ends, bases at the outer ends, in a channel
# wide enough that the output straps stay off the emitters' metal3
# neutralising dummies: three rows under the load, each row a dummy a side. The collector
# (with its collector-substrate capacitance) goes to the output strap near the axis, the base
# and emitter to the opposite diode node's inner strap. No DC flows, so none is in the table.
proc plain_stack {x y lo hi} {
    set h 0.315
    for {set k $lo} {$k <= $hi} {incr k} {
        rect m$k [expr {$x - $h - 0.06}] [expr {$y - $h - 0.06}] [expr {$x + $h + 0.06}] [expr {$y + $h + 0.06}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
set ycn(1) [expr {$ystrip_rl - 0.5 - 0.6 - 3.78}]
set ycn(2) [expr {$ycn(1) - 7.71}]
set ycn(3) [expr {$ycn(2) - 7.71}]
set cn_len [expr {1.85 * ($nx(cn) - 1) + 6.7}]
set cn_x [expr {8.3 + $cn_len / 2.0}]
foreach row {1 2 3} suffix {a b c} {
    foreach {sgn name own base} {-1 CN1 op dn 1 CN2 on dp} {
        set name $name$suffix
        hbt $name $nx(cn) [expr {$sgn * $cn_x}] $ycn($row) 0
        set y $ycn($row)
        # collector pad at the inner end, run to the output strap
        lassign $pin($name,C) ca cb
        set xi [expr {$sgn < 0 ? $pin($name,x2) : $pin($name,x1)}]
        set xa [expr {$xi - 0.6 * -$sgn}]
        set xb [expr {$xi + 0.5 * -$sgn}]
        set yi [expr {$ca + 0.3}]
        set yf [expr {$yi + 0.73}]
        rect m1 $xa $ca $xb $yf
        foreach layer {m2 m3} { rect $layer $xa $yi $xb $yf }
        foreach layer {via1 via2} {
            rect $layer [expr {min($xa,$xb) + 0.05}] [expr {$yi + 0.05}] [expr {max($xa,$xb) - 0.05}] [expr {$yf - 0.05}]
        }
        set xo [expr {$sgn * ($op_in + 0.5)}]
        set yc [expr {($yi + $yf) / 2.0}]
        rect m3 $xb $yi $xo $yf
        plain_stack $xo $yc 3 5
        # base pad at the outer end, run to the strap in metal3 under the base bar, away from
        # the collector. The emitter is left open: tied to the base, the operating point at
        # fast_hot fell back to ngspice's transient start, and metal over the emitter bar had
        # added 4.8 fF of fixed coupling between the output and the diode node.
        lassign $pin($name,B) ba bb
        set xe [expr {$sgn < 0 ? $pin($name,x1) : $pin($name,x2)}]
        if {$sgn < 0} {
            set pa [expr {$xe - 1.05}]
            set pb [expr {$xe - 0.25}]
            rect m1 $pa $ba [expr {$xe + 0.1}] $bb
        } else {
            set pa [expr {$xe + 0.25}]
            set pb [expr {$xe + 1.05}]
            rect m1 [expr {$xe - 0.1}] $ba $pb $bb
        }
        set yp [expr {$ba - 0.8}]
        foreach layer {m1 m2 m3} { rect $layer $pa $yp $pb $ba }
        foreach layer {via1 via2} { rect $layer [expr {$pa + 0.05}] [expr {$yp + 0.05}] [expr {$pb - 0.05}] [expr {$ba - 0.05}] }
        set xs $strap($base,[side $sgn])
        set ys [expr {$yp + 0.4}]
        rect m3 [expr {$sgn < 0 ? $pb : $xs}] $yp [expr {$sgn < 0 ? $xs : $pa}] $ba
        plain_stack $xs $ys 3 5
        to_strap $base [side $sgn] $ys
    }
}
set ystrip_cn [expr {$ycn(3) - 3.33 - 1.1}]
strip $ystrip_cn

set yrow(1) [expr {$ystrip_cn - 0.5 - 0.6 - 3.33}]
set yrow(2) [expr {$yrow(1) - 11.5}]
set yrow(3) [expr {$yrow(2) - 7.6}]
set yrow(4) [expr {$yrow(3) - 11.5}]
set xdum [expr {$edge5s + $gap_x + 3.35}]
foreach row {1 2 3 4} pair $pattern_s {
    set flip [expr {$row % 2 == 1}]
    foreach name $pair x [list [expr {-$c5s}] $c5s] {
        set s [string tolower $name]
        hbt $name $nx(s) $x $yrow($row) $flip
        set sd [side $x]
        set in [expr {$x < 0 ? "r" : "l"}]
        if {$x < 0} {
            emitter_bar $name ${s}_emitter $pin($name,x1) [expr {$pin($name,x2) - 0.35}] 1
        } else {
            emitter_bar $name ${s}_emitter [expr {$pin($name,x1) + 0.35}] $pin($name,x2) 1
        }
        cpad $name ${s}_collector $in
        cbar $name ${s}_collector $in m1
        bpad $name ${s}_base $sd
        # Kelvin tap: metal5 out to the tap line, metal4 up to the diode of this row and side
        lassign $pin($name,Bpad) bx1 by1 bx2 by2
        set xp [expr {($bx1 + $bx2) / 2.0}]
        set yp [expr {($by1 + $by2) / 2.0}]
        rect m4 $bx1 $by1 $bx2 $by2
        rect m5 $bx1 $by1 $bx2 $by2
        via ${s}_base via3 [expr {$xp - 0.315}] [expr {$yp - 0.315}] [expr {$xp + 0.315}] [expr {$yp + 0.315}]
        via ${s}_base via4 [expr {$xp - 0.315}] [expr {$yp - 0.315}] [expr {$xp + 0.315}] [expr {$yp + 0.315}]
        set xt [tap_x $sd $row]
        set g [expr {$x < 0 ? -1 : 1}]
        rect m5 $xp [expr {$yp - 0.2}] $xt [expr {$yp + 0.2}]
        piece ${s}_base m5 [expr {$xp + $g * 0.4}] [expr {$yp - 0.2}] [expr {$xt - $g * 0.375}] [expr {$yp + 0.2}] x
        rect m5 [expr {$xt - 0.375}] [expr {$yp - 0.375}] [expr {$xt + 0.375}] [expr {$yp + 0.375}]
        rect m4 [expr {$xt - 0.375}] [expr {$yp - 0.375}] [expr {$xt + 0.375}] [expr {$yp + 0.375}]
        via ${s}_base via4 [expr {$xt - 0.315}] [expr {$yp - 0.315}] [expr {$xt + 0.315}] [expr {$yp + 0.315}]
        rect m4 [expr {$xt - 0.2}] $yp [expr {$xt + 0.2}] $tap_top($name)
        piece ${s}_base m4 [expr {$xt - 0.2}] [expr {$yp + 0.375}] [expr {$xt + 0.2}] [expr {$tap_top($name) - 0.375}] y
    }
    hbt SX[expr {2 * $row - 1}] $nx(dummy) [expr {-$xdum}] $yrow($row) $flip
    hbt SX[expr {2 * $row}] $nx(dummy) $xdum $yrow($row) $flip
}
foreach name {SX1 SX2 SX3 SX4 SX5 SX6 SX7 SX8} {
    set ringx [expr {$pin($name,x1) < 0 ? -1 : 1}]
    set out [expr {$ringx * ($ring_x + 0.9)}]
    foreach p {C B} {
        lassign $pin($name,$p) ya yb
        rect m1 $pin($name,x1) $ya $out $yb
    }
    lassign $pin($name,E) ya yb
    rect m2 $pin($name,x1) $ya $out $yb
    set xv [expr {$out < 0 ? $out + 0.15 : $out - 0.75}]
    rect via1 $xv $ya [expr {$xv + 0.6}] $yb
}

# ie star: a metal3 plate over each column's emitters, the two joined across the channel
# between rows 2 and 3, where the ie port sits. Each column holds one output in rows 1 and 2
# and the other in rows 3 and 4, so a device's own path is counted from its row to the join.
set xpl_in [expr {$pin(S2a,x1) + 1.5}]
set xpl_out [expr {$pin(S2a,x2) - 0.1}]
set ypl_top [lindex $pin(S1a,E) 1]
set ypl_bot [lindex $pin(S1d,E) 0]
# between the facing rows, clear of the base pads, the plate reaches 1.4 um further out to
# shorten the outer rows' legs
set xpl_wide [expr {$xpl_out + 1.4}]
foreach sgn {-1 1} {
    rect m3 [expr {$sgn * $xpl_in}] $ypl_bot [expr {$sgn * $xpl_out}] $ypl_top
    foreach {upper lower} {S1a S1b S2c S2d} {
        rect m3 [expr {$sgn * $xpl_out}] [lindex $pin($lower,E) 1] [expr {$sgn * $xpl_wide}] [lindex $pin($upper,E) 0]
    }
}
set y23 [expr {($yrow(2) + $yrow(3)) / 2.0}]
foreach name {S1a S1b S2c S2d S2a S2b S1c S1d} {
    set ya [expr {([lindex $pin($name,E) 0] + [lindex $pin($name,E) 1]) / 2.0}]
    set sgn [expr {$pin($name,cx) < 0 ? -1 : 1}]
    piece [string tolower $name]_emitter m3 [expr {$sgn * $xpl_in}] [expr {min($ya,$y23)}] [expr {$sgn * $xpl_wide}] [expr {max($ya,$y23)}] y
}
set ie_half 1.8
rect m3 [expr {-$xpl_in - 0.2}] [expr {$y23 - $ie_half}] [expr {$xpl_in + 0.2}] [expr {$y23 + $ie_half}]
piece ie_left m3 [expr {-$xpl_in}] [expr {$y23 - $ie_half}] 0 [expr {$y23 + $ie_half}] x
piece ie_right m3 0 [expr {$y23 - $ie_half}] $xpl_in [expr {$y23 + $ie_half}] x

# collectors to the output straps. Facing rows 1 and 2 hold one output a column, beside its
# own strap. Rows 3 and 4 hold the other: each column's two pads share a metal3 riser, and
# one run a side crosses the channel to the inner edge of its strap, the two runs 2.2 um apart.
set x_near [expr {$op_in + 2.5}]
set x_far_tap [expr {$op_in + 0.6}]
proc ctap {conn x y} {
    lassign [array_box [need_cuts $conn via3]] w h
    drop $conn $x $y 3 5
    return [expr {$x < 0 ? $x - $w / 2.0 - 0.06 : $x + $w / 2.0 + 0.06}]
}
foreach name {S1a S1b S2a S2b} {
    set s [string tolower $name]
    set dir [expr {[string index $name 1] eq "1" ? -1 : 1}]
    lassign $pin($name,Cpad) px1 py1 px2 py2
    set yc [expr {($py1 + $py2) / 2.0}]
    set xs [ctap ${s}_collector [expr {$dir * $x_near}] $yc]
    set xp [expr {$px1 < 0 ? $px2 : $px1}]
    rect m3 $xp $py1 $xs $py2
    piece ${s}_collector m3 [expr {min($xp,$xs)}] $py1 [expr {max($xp,$xs)}] $py2 x
    set tapy($name) $yc
}
set run_w 1.8
foreach {upper lower net dir top} {S1c S1d op -1 1 S2c S2d on 1 0} {
    lassign $pin($upper,Cpad) px1 ua px2 ub
    lassign $pin($lower,Cpad) px1 la px2 lb
    set y1 [expr {$top ? $ua - 0.4 - $run_w : $lb + 0.4}]
    set y2 [expr {$y1 + $run_w}]
    set yc [expr {($y1 + $y2) / 2.0}]
    rect m3 $px1 $lb $px2 $ua
    piece [string tolower $upper]_collector m3 $px1 [expr {$y2}] $px2 $ua y
    piece [string tolower $lower]_collector m3 $px1 $lb $px2 [expr {$y1}] y
    set xs [ctap ${net}_gap_b [expr {$dir * $x_far_tap}] $yc]
    set xp [expr {$px1 < 0 ? $px1 : $px2}]
    rect m3 $xp $y1 $xs $y2
    piece ${net}_gap_b m3 [expr {min($xs, $dir < 0 ? $px1 : $px2)}] $y1 [expr {max($xs, $dir < 0 ? $px1 : $px2)}] $y2 x
    set tapy($upper) $yc
    set tapy($lower) $yc
}
set ystrip_s [expr {$yrow(4) - 3.33 - 1.1}]
strip $ystrip_s

# balance pair and clamps: B1 K1 B2 over K3 K2 K4. K1 and K2 sit on the axis, one above
# the other, so each reaches both outputs without a wire running beside the other's
set wk [expr {1.85 * ($nx(k) - 1) + 6.7}]
set wb [expr {1.85 * ($nx(b) - 1) + 6.7}]
set yka [expr {$ystrip_s - 0.5 - 2.4 - 3.78}]
set ykb [expr {$yka - 3.33 - $gap_x - 3.78}]
set xk3 [expr {$wk + $gap_x}]
set xb1 [expr {$wk / 2.0 + $gap_x + $wb / 2.0}]
hbt K1 $nx(k) 0 $yka 0
hbt K2 $nx(k) 0 $ykb 0
hbt B1 $nx(b) [expr {-$xb1}] $yka 0
hbt B2 $nx(b) $xb1 $yka 0
hbt K3 $nx(k) [expr {-$xk3}] $ykb 0
hbt K4 $nx(k) $xk3 $ykb 0
set x_clamp [expr {$op_in + 0.6}]
# K1: collector and base to op at the left end, emitter to on from the right end; K2 mirrored
foreach {name own sgn} {K1 op -1 K2 on 1} {
    set k [string tolower $name]
    set sd [side $sgn]
    set y $pin($name,y)
    cpad $name ${k}_collector $sd
    bpad $name ${k}_base $sd
    lassign $pin($name,Cpad) px1 py1 px2 py2
    set xp [expr {$sgn < 0 ? $px1 : $px2}]
    rect m3 $xp $py1 [expr {$sgn * ($x_clamp + 0.3)}] $py2
    piece ${k}_collector m3 [expr {min($xp, $sgn * $x_clamp)}] $py1 [expr {max($xp, $sgn * $x_clamp)}] $py2 x
    if {$name eq "K2"} {
        drop ${k}_collector [expr {$sgn * $x_clamp}] [expr {($py1 + $py2) / 2.0}] 3 5
    } else {
        # K1's collector joins B1's collector run, which sits beside it
        rect m3 [expr {$sgn * ($op_in + 0.3)}] $py1 [expr {$sgn * ($op_in + 2.3)}] [expr {$py2 + 0.5}]
    }
    lassign $pin($name,Bpad) bx1 by1 bx2 by2
    set xq [expr {$sgn < 0 ? $bx1 : $bx2}]
    rect m3 $xq $by1 [expr {$sgn * $x_clamp}] $by2
    piece ${k}_base m3 [expr {min($xq, $sgn * $x_clamp)}] $by1 [expr {max($xq, $sgn * $x_clamp)}] $by2 x
    drop ${k}_base [expr {$sgn * $x_clamp}] [expr {($by1 + $by2) / 2.0}] 3 5
    lassign $pin($name,E) ea eb
    set ye [expr {($ea + $eb) / 2.0}]
    set xe [expr {$sgn < 0 ? $pin($name,x2) - 0.1 : $pin($name,x1) + 0.1}]
    rect m2 $xe [expr {$ye - 0.3}] [expr {-$sgn * $x_clamp}] [expr {$ye + 0.3}]
    piece ${k}_emitter m2 [expr {min($xe, -$sgn * $x_clamp)}] [expr {$ye - 0.3}] [expr {max($xe, -$sgn * $x_clamp)}] [expr {$ye + 0.3}] x
    drop ${k}_emitter [expr {-$sgn * $x_clamp}] $ye 2 5
    set ktap($name) $ye
}
# B1/B2 collectors to the outputs, K3/K4 emitters to the outputs, K3/K4 collectors to vcc
set x_bc [expr {$op_in + 1.3}]
foreach {kname bname sgn} {K3 B1 -1 K4 B2 1} {
    set k [string tolower $kname]
    set b [string tolower $bname]
    set in [expr {$sgn < 0 ? "r" : "l"}]
    set out [expr {$sgn < 0 ? "l" : "r"}]
    cpad $bname ${b}_collector $in
    cbar $bname ${b}_collector $in
    lassign $pin($bname,Cpad) px1 py1 px2 py2
    set xp [expr {$sgn < 0 ? $px1 : $px2}]
    lassign [array_box [need_cuts ${b}_collector via3]] w h
    set xs [expr {$sgn * ($x_bc + $w / 2.0 + 0.06)}]
    rect m3 $xp $py1 $xs $py2
    piece ${b}_collector m3 [expr {min($xp,$xs)}] $py1 [expr {max($xp,$xs)}] $py2 x
    drop ${b}_collector [expr {$sgn * $x_bc}] [expr {($py1 + $py2) / 2.0}] 3 5
    set btap($bname) [expr {($py1 + $py2) / 2.0}]
    # emitter from the inner end to the output
    lassign $pin($kname,E) ea eb
    set ye [expr {($ea + $eb) / 2.0}]
    set xe [expr {$sgn < 0 ? $pin($kname,x2) - 0.1 : $pin($kname,x1) + 0.1}]
    rect m2 $xe [expr {$ye - 0.3}] [expr {$sgn * $x_clamp}] [expr {$ye + 0.3}]
    piece ${k}_emitter m2 [expr {min($xe, $sgn * $x_clamp)}] [expr {$ye - 0.3}] [expr {max($xe, $sgn * $x_clamp)}] [expr {$ye + 0.3}] x
    drop ${k}_emitter [expr {$sgn * $x_clamp}] $ye 2 5
    set ktap($kname) $ye
    # collector to vcc: metal3 out to the side, metal4 up to the feed's metal3
    cpad $kname ${k}_collector $out
    lassign $pin($kname,Cpad) px1 py1 px2 py2
    set yc [expr {($py1 + $py2) / 2.0}]
    set xv [expr {$sgn * $x_vcc}]
    rect m3 [expr {$sgn < 0 ? $xv - 0.4 : $px1}] $py1 [expr {$sgn < 0 ? $px2 : $xv + 0.4}] $py2
    piece ${k}_collector m3 [expr {min($px1, $xv)}] $py1 [expr {max($px2, $xv)}] $py2 x
    foreach yv [list $yc $y_kv] {
        rect m4 [expr {$xv - 0.4}] [expr {$yv - 0.37}] [expr {$xv + 0.4}] [expr {$yv + 0.37}]
        via ${k}_collector via3 [expr {$xv - 0.315}] [expr {$yv - 0.21}] [expr {$xv + 0.315}] [expr {$yv + 0.21}]
    }
    rect m4 [expr {$xv - 0.3}] $yc [expr {$xv + 0.3}] $y_kv
    piece ${k}_collector m4 [expr {$xv - 0.3}] [expr {$yc + 0.4}] [expr {$xv + 0.3}] [expr {$y_kv - 0.4}] y
    piece ${k}_collector m3 [expr {min($xv, -$sgn * 8.0)}] [expr {$y_kv - 0.3}] [expr {max($xv, -$sgn * 8.0)}] [expr {$y_kv + 0.3}] x
    bpad $kname ${k}_base $out
    bpad $bname ${b}_base $out
    # emitter metal2 and metal3 over the base bar too, so the bar's run to the stub holds
    # the pair's 2.2 mA at code 0 with twice in hand
    set yw [expr {$pin($bname,y) - $pin($bname,s) * 1.5}]
    lassign $pin($bname,E) ea eb
    set ea [expr {min($ea, $yw)}]
    set eb [expr {max($eb, $yw)}]
    set xs [expr {$sgn < 0 ? $pin($bname,x1) + 1.6 : $pin($bname,x2) - 1.6}]
    if {$sgn < 0} {
        emitter_bar $bname ${b}_emitter $pin($bname,x1) [expr {$pin($bname,x2) - 0.85}] 1
        piece ${b}_emitter m3 [expr {$xs + 1.3}] $ea [expr {$pin($bname,x2) - 0.85}] $eb x
    } else {
        emitter_bar $bname ${b}_emitter [expr {$pin($bname,x1) + 0.85}] $pin($bname,x2) 1
        piece ${b}_emitter m3 [expr {$pin($bname,x1) + 0.85}] $ea [expr {$xs - 1.3}] $eb x
    }
}
set ylane(k_vbb) [lane vbb [expr {$ykb - 3.33 - 1.0}]]
set y_ix [expr {$ylane(k_vbb) - 0.4 - 0.4 - 1.4}]
set ylane(k_vk) [lane vk [expr {$y_ix - 1.4 - 0.4 - 0.4}]]
# balance emitters: 2.6 um metal4 stubs outside K3 and K4 down to the ix lane
set xix {}
foreach {name sgn} {B1 -1 B2 1} {
    set b [string tolower $name]
    lassign $pin($name,Bpad) bx1 by1 bx2 by2
    stub ${b}_base vbb $ylane(k_vbb) [expr {($bx1 + $bx2) / 2.0}] $by1 $by2
    lassign $pin($name,E) ea eb
    set xs [expr {$sgn < 0 ? $pin($name,x1) + 1.6 : $pin($name,x2) - 1.6}]
    rect m4 [expr {$xs - 1.3}] [expr {$y_ix - 1.4}] [expr {$xs + 1.3}] $eb
    via ${b}_emitter via3 [expr {$xs - 1.25}] [expr {$ea + 0.05}] [expr {$xs + 1.25}] [expr {$eb - 0.05}]
    piece ${b}_emitter m4 [expr {$xs - 1.3}] [expr {$y_ix + 1.4}] [expr {$xs + 1.3}] $ea y
    via ${b}_emitter via4 [expr {$xs - 1.25}] [expr {$y_ix - 1.35}] [expr {$xs + 1.25}] [expr {$y_ix + 1.35}]
    piece ${b}_emitter m5 [expr {min($xs + $sgn * 1.3, 0)}] [expr {$y_ix - 1.4}] [expr {max($xs + $sgn * 1.3, 0)}] [expr {$y_ix + 1.4}] x
    lappend xix [expr {$xs - 1.3}] [expr {$xs + 1.3}]
}
rect m5 [tcl::mathfunc::min {*}$xix] [expr {$y_ix - 1.4}] [tcl::mathfunc::max {*}$xix] [expr {$y_ix + 1.4}]
foreach name {K3 K4} {
    set k [string tolower $name]
    lassign $pin($name,Bpad) bx1 by1 bx2 by2
    stub ${k}_base vk $ylane(k_vk) [expr {($bx1 + $bx2) / 2.0}] $by1 $by2
}
set core_bot [expr {$ylane(k_vk) - 2.6}]
strip [expr {$core_bot + 1.1}]

# output straps, metal5, each section as wide as its current asks; op on the left of the
# channel and on on the right, 7 um apart
set strap_bot [expr {[lindex $pin(K2,Bpad) 1] - 0.5}]
foreach {net sgn taps} {op -1 {S1a S1b S1c S1d B1} on 1 {S2a S2b S2c S2d B2}} {
    lassign $taps ta tb tc td tbal
    set sections [list \
        1 [expr {$yrl - 0.13}] [expr {$tapy($tb) - 0.6}] \
        2 [expr {$tapy($tb) + 0.6}] [expr {$tapy($tc) - 0.6}] \
        3 [expr {$tapy($tc) + 0.6}] [expr {$btap($tbal) - 0.6}] \
        4 [expr {$btap($tbal) + 0.6}] $strap_bot]
    foreach {k ya yb} $sections {
        # 1 um at least, so the clamps' drops at x_clamp land inside
        set w [expr {max(1.0, ceil(10.0 * [need_width ${net}_strap_$k m5] - 1e-6) / 10.0)}]
        set xa [expr {$sgn * $op_in}]
        set xb [expr {$sgn * ($op_in + $w)}]
        rect m5 $xa $ya $xb $yb
        piece ${net}_strap_$k m5 [expr {min($xa,$xb)}] [expr {min($ya,$yb) + 0.7}] [expr {max($xa,$xb)}] [expr {max($ya,$yb) - 0.7}] y
    }
}
foreach key [array names strap] {
    set ys_all $reach($key)
    rect m5 [expr {$strap($key) - $strap_w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys_all] - 0.45}] \
        [expr {$strap($key) + $strap_w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys_all] + 0.45}]
}
draw_lanes

# substrate ring and strips, ptap
set core_top 0.0
set xr $ring_x
set ring_outer [expr {$xr + $ring_w}]
rect ptap [expr {-$ring_outer}] [expr {$core_bot - $ring_w}] $ring_outer $core_bot
rect ptap [expr {-$ring_outer}] $core_top $ring_outer [expr {$core_top + $ring_w}]
rect ptap [expr {-$ring_outer}] $core_bot [expr {-$xr}] $core_top
rect ptap $xr $core_bot $ring_outer $core_top
foreach ys $strips {
    rect ptap [expr {-$xr}] [expr {$ys - $tap_h / 2.0}] $xr [expr {$ys + $tap_h / 2.0}]
}
set ring_in 0.3
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_outer}] [expr {$core_bot - $ring_w}] $ring_outer $core_bot \
        [expr {-$ring_outer}] $core_top $ring_outer [expr {$core_top + $ring_w}] \
        [expr {-$ring_outer}] $core_bot [expr {-$xr}] $core_top \
        $xr $core_bot $ring_outer $core_top] {
    rect ptapc [expr {$x1 + $ring_in}] [expr {$y1 + $ring_in}] [expr {$x2 - $ring_in}] [expr {$y2 - $ring_in}]
}
foreach ys $strips {
    rect ptapc [expr {-$xr + 0.3}] [expr {$ys - $tap_h / 2.0 + 0.3}] [expr {$xr - 0.3}] [expr {$ys + $tap_h / 2.0 - 0.3}]
    rect m1 [expr {-$xr}] [expr {$ys - $tap_h / 2.0}] $xr [expr {$ys + $tap_h / 2.0}]
}
rect m1 [expr {-$ring_outer}] [expr {$core_bot - $ring_w}] [expr {-$xr}] [expr {$core_top + $ring_w}]
rect m1 $xr [expr {$core_bot - $ring_w}] $ring_outer [expr {$core_top + $ring_w}]

# ports
proc lane_port {name key} {
    global ylane lane lane_w
    set y $ylane($key)
    set xs $lane($name,$y)
    set x [tcl::mathfunc::min {*}$xs]
    portlabel $name m5 $x [expr {$y - $lane_w / 2.0}] [expr {$x + 0.5}] [expr {$y + $lane_w / 2.0}]
}
lane_port inp q_inp
lane_port inn q_inn
lane_port vbb k_vbb
lane_port vk k_vk
portlabel ibp m5 -0.5 [expr {$y_ibp - 0.5}] 0.5 [expr {$y_ibp + 0.5}]
portlabel ibn m5 -0.5 [expr {$y_ibn - 0.5}] 0.5 [expr {$y_ibn + 0.5}]
portlabel ix m5 -0.5 [expr {$y_ix - 0.5}] 0.5 [expr {$y_ix + 0.5}]
portlabel ie m3 -0.5 [expr {$y23 - 0.5}] 0.5 [expr {$y23 + 0.5}]
portlabel op m5 -6.0 [expr {$tap_bot + 0.5}] -5.0 [expr {$tap_bot + 1.5}]
portlabel on m5 5.0 [expr {$tap_bot + 0.5}] 6.0 [expr {$tap_bot + 1.5}]
portlabel vcc m7 -1.0 [expr {($yf_bot + $yf_top) / 2.0 - 1.0}] 1.0 [expr {($yf_bot + $yf_top) / 2.0 + 1.0}]
portlabel gnd m1 [expr {-$ring_outer}] [expr {$core_top}] [expr {-$xr}] [expr {$core_top + $ring_w}]

# the connections and their pieces, for the GDS reader
set out [open $build/wiring.txt w]
puts $out "# generated by layout/vga_core.tcl (make layout): the core's DC connections and the drawn pieces that carry them"
set npieces 0
foreach name $conn_names {
    if {[llength $conn($name,pieces)] == 0} { error "connection $name has no drawn piece" }
    puts $out "conn $name $conn($name,class) $conn($name,terms)"
    foreach p $conn($name,pieces) {
        lassign $p layer x1 y1 x2 y2 dir
        puts $out [format "piece %s %s %.3f %.3f %.3f %.3f %s" $name $layer $x1 $y1 $x2 $y2 $dir]
        incr npieces
    }
}
close $out
puts "wiring: [llength $conn_names] connections, $npieces pieces"

for {set i 1} {$i <= [feedback count]} {incr i} {
    feedback find $i
    puts "feedback: [feedback why] at [box values]"
}
select top cell
lassign [box values] bx1 by1 bx2 by2
puts [format "vga_core: %.1f x %.1f um" [expr {($bx2 - $bx1) / 1.0}] [expr {($by2 - $by1) / 1.0}]]
cd $build
save vga_core
gds write vga_core.gds
quit -noprompt

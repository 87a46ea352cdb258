# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vga_core.tcl

set build build/layout

# device sizes (as the schematic)
set nx(q) 4
set nx(d) 5
set nx(s) 5
set nx(b) 4
set nx(k) 1
set nx(dummy) 1
set rl_w 2
set rl_l 3.15
set rp_w 5
set rp_l 1.85
set rh_w 5
set rh_l 1.3
set ce_side 10.5
set cn_side 5.1

# floorplan
set gap_x 0.6
set lane_w 0.8
set lane_pitch 1.8
set stub_w 0.5
set tap_h 1.0
set ring_w 1.2

# wcs sheet resistance of the straps, ohm/sq (the kit LEF's maxima)
set rsq(tm2) 0.0145
set rsq(tm1) 0.021

# kit PCells, one GDS each, read as they are
proc pcell {cell device args} {
    global build
    set gds [file normalize $build/$cell.gds]
    puts [exec $::env(PYTHON_EXE) layout/pcells.py $gds $cell $device {*}$args]
    gds readonly true
    gds read $gds
}
foreach n [lsort -unique [list $nx(q) $nx(d) $nx(s) $nx(b) $nx(k) $nx(dummy)]] {
    pcell npn$n npn13G2 Nx=$n
}
pcell rl rppd w=${rl_w}u l=${rl_l}u b=0
pcell rp rppd w=${rp_w}u l=${rp_l}u b=0
pcell rh rhigh w=${rh_w}u l=${rh_l}u b=0
pcell ce cmim w=${ce_side}u l=${ce_side}u
pcell cn cmim w=${cn_side}u l=${cn_side}u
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

# HBT: cell origin at the first emitter; flip puts the collector bar below
proc hbt {name n cx y flip} {
    global pin
    set len [expr {1.85 * ($n - 1)}]
    set x0 [expr {$cx - $len / 2.0}]
    place npn$n $x0 $y [expr {$flip ? "v" : ""}]
    set s [expr {$flip ? -1 : 1}]
    set pin($name,x1) [expr {$x0 - 0.925}]
    set pin($name,x2) [expr {$x0 + $len + 0.925}]
    set pin($name,C) [list [expr {$y + $s * 1.02}] [expr {$y + $s * 1.46}]]
    set pin($name,B) [list [expr {$y - $s * 1.26}] [expr {$y - $s * 1.02}]]
    set pin($name,E) [list [expr {$y - $s * 0.785}] [expr {$y + $s * 0.77}]]
    set pin($name,top) [expr {$y + ($flip ? 3.33 : 3.78)}]
    set pin($name,bot) [expr {$y - ($flip ? 3.78 : 3.33)}]
    set pin($name,flip) $flip
    # collector bar to metal3 along its length; the base bar only at a pad beyond its end,
    # since metal2 or metal3 along it would sit 0.235 um from the emitter bar (M2.e)
    if {[string match SX* $name]} { return }
    lassign $pin($name,C) ya yb
    rect m2 $pin($name,x1) $ya $pin($name,x2) $yb
    rect m3 $pin($name,x1) $ya $pin($name,x2) $yb
    rect via1 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
    rect via2 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
    lassign $pin($name,E) ya yb
    rect m3 $pin($name,x1) $ya $pin($name,x2) $yb
    rect via2 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
}

# base pad beyond one end of the base bar (side r or l), metal1 to metal4
proc base_pad {name side} {
    global pin
    lassign $pin($name,B) ya yb
    set s [expr {$pin($name,flip) ? -1 : 1}]
    set yo [expr {$s > 0 ? min($ya,$yb) : max($ya,$yb)}]
    set yi [expr {$s > 0 ? max($ya,$yb) : min($ya,$yb)}]
    set yf [expr {$yi - $s * 0.8}]
    if {$side eq "r"} {
        set xa [expr {$pin($name,x2) + 0.25}]
        set xb [expr {$xa + 0.8}]
        rect m1 [expr {$pin($name,x2) - 0.1}] $ya $xb $yb
    } else {
        set xb [expr {$pin($name,x1) - 0.25}]
        set xa [expr {$xb - 0.8}]
        rect m1 $xa $ya [expr {$pin($name,x1) + 0.1}] $yb
    }
    rect m1 $xa $yi $xb $yf
    rect m2 $xa $yi $xb $yf
    rect m3 $xa $yi $xb $yf
    rect via1 [expr {$xa + 0.1}] $yi [expr {$xb - 0.1}] $yf
    rect via2 [expr {$xa + 0.1}] $yi [expr {$xb - 0.1}] $yf
    set pin($name,Bpad) [list [expr {min($yi,$yf)}] [expr {max($yi,$yf)}]]
    set pin($name,Bx) [expr {($xa + $xb) / 2.0}]
}

# TopVia1 with its TopMetal1 cover, and TopVia2 where the area allows
proc top_stack {x1 y1 x2 y2 {top 1}} {
    rect via5 $x1 $y1 $x2 $y2
    rect m6 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    if {$top} { rect via6 $x1 $y1 $x2 $y2 }
}

# resistor segment: heads to metal3
proc res {name cell w l x y} {
    global pin
    place $cell $x $y
    set pin($name,x1) [expr {$x + 0.02}]
    set pin($name,x2) [expr {$x + $w - 0.02}]
    set pin($name,lo) [list [expr {$y - 0.43}] [expr {$y - 0.13}]]
    set pin($name,hi) [list [expr {$y + $l + 0.13}] [expr {$y + $l + 0.43}]]
    set pin($name,top) [expr {$y + $l + 0.61}]
    set pin($name,bot) [expr {$y - 0.61}]
}

proc res_heads {name} {
    global pin
    foreach p {lo hi} {
        lassign $pin($name,$p) ya yb
        rect m2 $pin($name,x1) $ya $pin($name,x2) $yb
        rect m3 $pin($name,x1) $ya $pin($name,x2) $yb
        rect via1 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
        rect via2 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
    }
}

# lanes: horizontal metal5 lines; a stub is a metal4 drop from a metal3 pin to a lane
set lanes {}
proc lane {net y} {
    global lane lanes
    set lane($net,$y) [list]
    lappend lanes [list $net $y]
    return $y
}
proc stub {net ylane x ya yb} {
    global lane stub_w lane_w
    set x1 [expr {$x - $stub_w / 2.0}]
    set x2 [expr {$x + $stub_w / 2.0}]
    set yl1 [expr {$ylane - $lane_w / 2.0}]
    set yl2 [expr {$ylane + $lane_w / 2.0}]
    rect m4 $x1 [expr {min($ya, $yl1) - 0.1}] $x2 [expr {max($yb, $yl2) + 0.1}]
    rect via3 [expr {$x1 + 0.05}] $ya [expr {$x2 - 0.05}] $yb
    rect via4 [expr {$x1 + 0.05}] $yl1 [expr {$x2 - 0.05}] $yl2
    lappend lane($net,$ylane) $x1 $x2
}
proc pinstub {net ylane dev p x} {
    global pin
    if {$p eq "B"} {
        set x $pin($dev,Bx)
        set p Bpad
    }
    lassign $pin($dev,$p) ya yb
    stub $net $ylane $x [expr {min($ya,$yb)}] [expr {max($ya,$yb)}]
}
proc lane_reach {net ylane x1 x2} {
    global lane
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
# vertical metal4 trunk joining lanes of one net
proc trunk {net x ys} {
    global stub_w lane_w
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - $lane_w / 2.0}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + $lane_w / 2.0}]
    set x1 [expr {$x - $stub_w / 2.0}]
    set x2 [expr {$x + $stub_w / 2.0}]
    rect m4 $x1 [expr {$y1 - 0.1}] $x2 [expr {$y2 + 0.1}]
    foreach y $ys {
        rect via4 [expr {$x1 + 0.05}] [expr {$y - $lane_w / 2.0}] [expr {$x2 - 0.05}] [expr {$y + $lane_w / 2.0}]
        lane_reach $net $y $x1 $x2
    }
}

proc portlabel {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# column centres of a 2 x 4 checkerboard, and the rows' x extent
set w5 [expr {1.85 * ($nx(s) - 1) + 6.7}]
set pitch5 [expr {$w5 + $gap_x}]
set cols [list [expr {-1.5 * $pitch5}] [expr {-0.5 * $pitch5}] [expr {0.5 * $pitch5}] [expr {1.5 * $pitch5}]]
set wd [expr {1.85 * ($nx(dummy) - 1) + 6.7}]
set half_s [expr {2 * $pitch5 + $wd + $gap_x}]
set xt(op) [expr {-($half_s + 1.0)}]
set xt(dp) [expr {-($half_s + 2.2)}]
set xt(vcc) [expr {-($half_s + 3.4)}]
set xt(on) [expr {-$xt(op)}]
set xt(dn) [expr {-$xt(dp)}]
set xt(vcc2) [expr {-$xt(vcc)}]
set xt(ibn) [expr {-$xt(vcc) + 1.2}]
set inner [expr {$xt(ibn) + 1.2}]

# ptap strips across the core, joined by the ring
set strips {}
proc strip {y} {
    global strips
    lappend strips $y
}

# rows, top to bottom
set y -5.0
set pattern_top {D1a D2a D1b D2b}
set pattern_bot {D2c D1c D2d D1d}

# diode pair: two mirrored rows; each diode's collector pad and base bar go up to TopMetal2
set yd1 $y
foreach name $pattern_top x $cols { hbt $name $nx(d) $x $yd1 0 }
set yd2 [expr {$yd1 - 3.33 - 6.0 - 3.78}]
foreach name $pattern_bot x $cols { hbt $name $nx(d) $x $yd2 1 }
set ylane(dgap_dp) [lane dp [expr {$yd1 - 4.3}]]
set ylane(dgap_dn) [lane dn [expr {$yd1 - 6.1}]]
strip [expr {$yd1 - 8.0}]
set vcc_pads {}
foreach name [concat $pattern_top $pattern_bot] {
    set s [expr {$pin($name,flip) ? -1 : 1}]
    set xa [expr {$pin($name,x1) + 1.0}]
    set xb [expr {$pin($name,x2) - 1.0}]
    lassign $pin($name,C) ca cb
    set yc [expr {($ca + $cb) / 2.0}]
    set pad_far [expr {$yc + $s * 2.6}]
    # collector pad: metal3 to TopMetal2 beyond the collector bar
    rect m3 $xa $ca $xb $pad_far
    rect via3 [expr {$xa + 0.1}] $ca [expr {$xb - 0.1}] $pad_far
    rect via4 [expr {$xa + 0.1}] $ca [expr {$xb - 0.1}] $pad_far
    rect m5 $xa $ca $xb $pad_far
    top_stack $xa [expr {min($yc + $s * 0.45, $yc + $s * 2.45)}] $xb [expr {max($yc + $s * 0.45, $yc + $s * 2.45)}]
    lappend vcc_pads [list $xa [expr {min($yc, $pad_far)}] $xb [expr {max($yc, $pad_far)}]]
    # base pad to the collector pad, metal4
    base_pad $name r
    lassign $pin($name,Bpad) ba bb
    set xp $pin($name,Bx)
    rect m4 [expr {$xp - 0.4}] [expr {min($ba,$bb,$ca,$pad_far)}] [expr {$xp + 0.4}] [expr {max($ba,$bb,$ca,$pad_far)}]
    rect via3 [expr {$xp - 0.3}] $ba [expr {$xp + 0.3}] $bb
    rect m4 [expr {$xb - 0.5}] [expr {min($yc + $s * 0.4,$pad_far)}] [expr {$xp + 0.4}] [expr {max($yc + $s * 0.4,$pad_far)}]
    # emitter stub at one end of the bar, into the gap between the rows
    set net [expr {[string index $name 1] eq "1" ? "dp" : "dn"}]
    set xe [expr {$pin($name,flip) ? $pin($name,x1) + 0.45 : $pin($name,x2) - 0.45}]
    pinstub $net $ylane(dgap_$net) $name E $xe
}
# vcc star: one TopMetal2 plate over both rows
set d_top [expr {$yd1 + 1.24 + 2.9}]
set d_bot [expr {$yd2 - 1.24 - 2.9}]
set d_left [expr {[lindex $cols 0] - $w5 / 2.0}]
rect m7 $d_left $d_bot [expr {-$d_left}] $d_top
set vcc_star [list 0 [expr {($d_top + $d_bot) / 2.0}]]

# load resistors under the diodes: RLX RL1a RL1b | RL2b RL2a RLX
set y [expr {$yd2 - 3.78 - 2.6}]
set ylane(vcc_top) [lane vcc [expr {$yd2 - 4.0}]]
set rl_pitch [expr {$rl_w + 1.0}]
set rl_names {RLX1 RL1a RL1b RL2b RL2a RLX2}
set yrl [expr {$y - $rl_l - 0.6}]
set i 0
foreach name $rl_names {
    set x [expr {($i - 2.5) * $rl_pitch - $rl_w / 2.0}]
    res $name rl $rl_w $rl_l $x $yrl
    incr i
}
set ylane(s_on_top) [lane on [expr {$yrl - 1.8}]]
set ylane(s_op_top) [lane op [expr {$yrl - 1.8 - 3.0}]]
strip [expr {$yrl - 1.8 - 5.0}]
foreach name {RL1a RL1b RL2a RL2b} {
    res_heads $name
    set net [expr {[string index $name 2] eq "1" ? "op" : "on"}]
    set xm [expr {($pin($name,x1) + $pin($name,x2)) / 2.0}]
    pinstub vcc $ylane(vcc_top) $name hi $xm
    pinstub $net $ylane(s_${net}_top) $name lo $xm
}
# dummies: metal1 over both heads to a ptap strip
foreach name {RLX1 RLX2} {
    lassign $pin($name,hi) ha hb
    rect m1 $pin($name,x1) [expr {$yrl - 1.8 - 5.0}] $pin($name,x2) $hb
}

# signal pair: checkerboard of two mirrored rows, a dummy at each end
set ys1 [expr {$yrl - 1.8 - 7.0 - 3.78}]
set ys2 [expr {$ys1 - 3.33 - 6.0 - 3.33}]
set pattern_s1 {S1a S2a S1b S2b}
set pattern_s2 {S2c S1c S2d S1d}
foreach name $pattern_s1 x $cols { hbt $name $nx(s) $x $ys1 0 }
foreach name $pattern_s2 x $cols { hbt $name $nx(s) $x $ys2 1 }
set xdum [expr {1.5 * $pitch5 + $w5 / 2.0 + $gap_x + $wd / 2.0}]
hbt SX1 $nx(dummy) [expr {-$xdum}] $ys1 0
hbt SX2 $nx(dummy) $xdum $ys1 0
hbt SX3 $nx(dummy) [expr {-$xdum}] $ys2 1
hbt SX4 $nx(dummy) $xdum $ys2 1
set ylane(sgap_dp) [lane dp [expr {$ys1 - 4.3}]]
set ylane(sgap_dn) [lane dn [expr {$ys1 - 6.1}]]
strip [expr {$ys1 - 8.0}]
set ylane(s_op_bot) [lane op [expr {$ys2 - 3.78 - 1.0}]]
set ylane(s_on_bot) [lane on [expr {$ys2 - 3.78 - 4.0}]]
set ylane(k_vcc) [lane vcc [expr {$ys2 - 3.78 - 5.8}]]
strip [expr {$ys2 - 3.78 - 7.8}]
set ie_pads {}
foreach name [concat $pattern_s1 $pattern_s2] {
    set net [expr {[string index $name 1] eq "1" ? "p" : "n"}]
    set lvl [expr {$pin($name,flip) ? "bot" : "top"}]
    # a mirrored row takes its stubs at the other ends, clear of the row facing it
    base_pad $name [expr {$pin($name,flip) ? "l" : "r"}]
    set xl [expr {$pin($name,x1) + 0.45}]
    set xr [expr {$pin($name,x2) - 0.45}]
    if {$pin($name,flip)} { lassign [list $xr $xl] xl xr }
    pinstub o$net $ylane(s_o${net}_$lvl) $name C $xl
    pinstub d$net $ylane(sgap_d$net) $name B $xr
    # emitter: metal3 to TopMetal2 over the middle of the bar
    set xa [expr {$pin($name,x1) + 1.2}]
    set xb [expr {$pin($name,x2) - 1.2}]
    lassign $pin($name,E) ea eb
    set e1 [expr {min($ea,$eb)}]
    set e2 [expr {max($ea,$eb)}]
    rect via3 [expr {$xa + 0.1}] $e1 [expr {$xb - 0.1}] $e2
    rect via4 [expr {$xa + 0.1}] $e1 [expr {$xb - 0.1}] $e2
    rect m5 $xa $e1 $xb $e2
    top_stack [expr {$xa + 0.2}] [expr {$e1 + 0.05}] [expr {$xb - 0.2}] [expr {$e2 - 0.05}] 0
    rect via6 [expr {$xa + 0.2}] [expr {$e1 - 0.2}] [expr {$xb - 0.2}] [expr {$e2 + 0.2}]
    lappend ie_pads [list $name $xa $e1 $xb $e2]
}
# signal-pair dummies: every terminal to the side ring
foreach name {SX1 SX2 SX3 SX4} {
    set out [expr {$pin($name,x1) < 0 ? -($inner + 1.1) : ($inner + 1.1)}]
    foreach p {C B} {
        lassign $pin($name,$p) ya yb
        rect m1 $pin($name,x1) $ya $out $yb
    }
    lassign $pin($name,E) ya yb
    rect m2 $pin($name,x1) $ya $out $yb
    set xv [expr {$out < 0 ? $out + 0.15 : $out - 0.75}]
    rect via1 $xv $ya [expr {$xv + 0.6}] $yb
}
# ie star: one TopMetal2 plate over both rows
set s_top [expr {$ys1 + 1.1}]
set s_bot [expr {$ys2 - 1.1}]
rect m7 $d_left $s_bot [expr {-$d_left}] $s_top
set ie_star [list 0 [expr {($s_top + $s_bot) / 2.0}]]

# balance pair and clamps: K3 K1 B1 | B2 K2 K4
set yb [expr {$ys2 - 3.78 - 8.8 - 3.78}]
set wk [expr {1.85 * ($nx(k) - 1) + 6.7}]
set wb [expr {1.85 * ($nx(b) - 1) + 6.7}]
set xb1 [expr {-($wb / 2.0 + $gap_x / 2.0 + 2.0)}]
set xk1 [expr {$xb1 - $wb / 2.0 - $gap_x - $wk / 2.0}]
set xk3 [expr {$xk1 - $wk - $gap_x}]
hbt B1 $nx(b) $xb1 $yb 0
hbt B2 $nx(b) [expr {-$xb1}] $yb 0
hbt K1 $nx(k) $xk1 $yb 0
hbt K2 $nx(k) [expr {-$xk1}] $yb 0
hbt K3 $nx(k) $xk3 $yb 0
hbt K4 $nx(k) [expr {-$xk3}] $yb 0
foreach name {B1 B2 K1 K2 K3 K4} { base_pad $name r }
set ylane(k_vbb) [lane vbb [expr {$yb - 3.33 - 1.0}]]
set ylane(k_ix) [lane ix [expr {$yb - 3.33 - 2.8}]]
set ylane(k_vk) [lane vk [expr {$yb - 3.33 - 4.6}]]
set ylane(k_op) [lane op [expr {$yb - 3.33 - 6.4}]]
set ylane(k_on) [lane on [expr {$yb - 3.33 - 9.4}]]
strip [expr {$yb - 3.33 - 11.2}]
pinstub op $ylane(s_op_bot) B1 C [expr {$pin(B1,x1) + 0.45}]
pinstub vbb $ylane(k_vbb) B1 B [expr {$pin(B1,x2) - 0.45}]
pinstub ix $ylane(k_ix) B1 E [expr {($pin(B1,x1) + $pin(B1,x2)) / 2.0}]
pinstub on $ylane(s_on_bot) B2 C [expr {$pin(B2,x2) - 0.45}]
pinstub vbb $ylane(k_vbb) B2 B [expr {$pin(B2,x1) + 0.45}]
pinstub ix $ylane(k_ix) B2 E [expr {($pin(B2,x1) + $pin(B2,x2)) / 2.0}]
foreach {name cnet bnet enet} {K1 op op on K2 on on op K3 vcc vk op K4 vcc vk on} {
    set lc [expr {$cnet eq "vcc" ? $ylane(k_vcc) : $ylane(s_${cnet}_bot)}]
    pinstub $cnet $lc $name C [expr {$pin($name,x1) + 0.45}]
    pinstub $bnet $ylane(k_$bnet) $name B [expr {$pin($name,x2) - 0.45}]
    pinstub $enet $ylane(k_$enet) $name E [expr {$pin($name,x2) - 0.45}]
}

# neutralising caps: CN1 (op over dn) left, CN2 (on over dp) right
set ycn [expr {$yb - 3.33 - 13.0 - $cn_side}]
set xcn [expr {$cn_side + 2.0}]
place cn [expr {-$xcn}] $ycn
place cn [expr {$xcn - $cn_side}] $ycn
set ylane(q_dp) [lane dp [expr {$ycn - 2.0}]]
set ylane(q_dn) [lane dn [expr {$ycn - 3.8}]]
foreach {x1 top bot} [list [expr {-$xcn}] op dn [expr {$xcn - $cn_side}] on dp] {
    # top plate (TopMetal1) up to its output lane; bottom plate (metal5) down to the diode lane
    set xm [expr {$x1 + $cn_side / 2.0}]
    rect m6 [expr {$xm - 1.0}] [expr {$ycn + $cn_side - 0.5}] [expr {$xm + 1.0}] [expr {$ylane(k_$top) + 0.9}]
    top_stack [expr {$xm - 0.4}] [expr {$ylane(k_$top) - 0.4}] [expr {$xm + 0.4}] [expr {$ylane(k_$top) + 0.4}] 0
    rect m5 [expr {$xm - 0.8}] [expr {$ylane(k_$top) - 0.8}] [expr {$xm + 0.8}] [expr {$ylane(k_$top) + 0.8}]
    lane_reach $top $ylane(k_$top) [expr {$xm - 0.8}] [expr {$xm + 0.8}]
    rect m5 [expr {$xm - 1.0}] [expr {$ycn - 1.3}] [expr {$xm + 1.0}] [expr {$ycn + 0.1}]
    rect via4 [expr {$xm - 0.5}] [expr {$ycn - 1.3}] [expr {$xm + 0.5}] [expr {$ycn - 0.6}]
    stub $bot $ylane(q_$bot) $xm [expr {$ycn - 1.3}] [expr {$ycn - 0.6}]
}
strip [expr {$ycn - 5.8}]

# input pair: Q1a Q2a Q2b Q1b
set w4 [expr {1.85 * ($nx(q) - 1) + 6.7}]
set pitch4 [expr {$w4 + $gap_x}]
set yq [expr {$ycn - 7.0 - 3.78}]
foreach name {Q1a Q2a Q2b Q1b} k {-1.5 -0.5 0.5 1.5} {
    hbt $name $nx(q) [expr {$k * $pitch4}] $yq 0
    base_pad $name r
}
set ylane(q_inp) [lane inp [expr {$yq - 3.33 - 1.0}]]
set ylane(q_inn) [lane inn [expr {$yq - 3.33 - 2.8}]]
set ylane(q_ibp) [lane ibp [expr {$yq - 3.33 - 4.6}]]
set ylane(q_ibn) [lane ibn [expr {$yq - 3.33 - 6.4}]]
set ylane(q_md2) [lane md2 [expr {$yq - 3.33 - 8.2}]]
strip [expr {$yq - 3.33 - 10.0}]
foreach name {Q1a Q2a Q2b Q1b} {
    set side [expr {[string index $name 1] eq "1" ? "p" : "n"}]
    set nb [expr {$side eq "p" ? "inp" : "inn"}]
    pinstub d$side $ylane(q_d$side) $name C [expr {$pin($name,x1) + 0.45}]
    pinstub $nb $ylane(q_$nb) $name B [expr {$pin($name,x2) - 0.45}]
    pinstub ib$side $ylane(q_ib$side) $name E [expr {($pin($name,x1) + $pin($name,x2)) / 2.0}]
}

# degeneration: RDX1 RD1a RD1b RD2a..RD2d RD3a RD3b RDX2, each segment w = 5u
set yre [expr {$yq - 3.33 - 10.0 - 2.0 - $rp_l - 0.61}]
set re_names {RDX1 RD1a RD1b RD2a RD2b RD2c RD2d RD3a RD3b RDX2}
set re_pitch [expr {$rp_w + 1.0}]
set i 0
foreach name $re_names {
    set x [expr {($i - 4.5) * $re_pitch - $rp_w / 2.0}]
    if {[string match RD2* $name]} {
        res $name rh $rh_w $rh_l $x $yre
    } else {
        res $name rp $rp_w $rp_l $x $yre
    }
    incr i
}
set ylane(re_md1) [lane md1 [expr {$yre - 1.8}]]
set ylane(re_ibn) [lane ibn [expr {$yre - 3.6}]]
strip [expr {$yre - 5.6}]
foreach name [lrange $re_names 1 end-1] {
    res_heads $name
    set xm [expr {($pin($name,x1) + $pin($name,x2)) / 2.0}]
    switch -glob $name {
        RD1* { set hi ibp; set lo md1 }
        RD2* { set hi md2; set lo md1 }
        RD3* { set hi md2; set lo ibn }
    }
    pinstub $hi $ylane(q_$hi) $name hi $xm
    pinstub $lo $ylane(re_$lo) $name lo $xm
}
foreach name {RDX1 RDX2} {
    lassign $pin($name,hi) ha hb
    rect m1 $pin($name,x1) [expr {$yre - 5.6}] $pin($name,x2) $hb
}

# CE under the degeneration: top plate ibp, bottom plate ibn
set yce [expr {$yre - 7.6 - $ce_side}]
set xce [expr {-$ce_side / 2.0}]
place ce $xce $yce
rect m5 [expr {-1.0}] [expr {$yce + 0.5}] 1.0 [expr {$ylane(re_ibn) + 0.4}]
lane_reach ibn $ylane(re_ibn) -1.0 1.0
set xcet [expr {$xce + $ce_side + 3.0}]
rect m6 [expr {$ce_side / 2.0 - 1.0}] [expr {$yce + 2.0}] [expr {$xcet + 1.0}] [expr {$yce + 4.0}]
rect m6 [expr {$xcet - 1.0}] [expr {$yce + 2.0}] [expr {$xcet + 1.0}] [expr {$ylane(q_ibp) + 0.9}]
top_stack [expr {$xcet - 0.4}] [expr {$ylane(q_ibp) - 0.4}] [expr {$xcet + 0.4}] [expr {$ylane(q_ibp) + 0.4}] 0
rect m5 [expr {$xcet - 0.8}] [expr {$ylane(q_ibp) - 0.8}] [expr {$xcet + 0.8}] [expr {$ylane(q_ibp) + 0.8}]
lane_reach ibp $ylane(q_ibp) [expr {$xcet - 0.8}] [expr {$xcet + 0.8}]
set core_bot [expr {$yce - 2.0}]

# trunks at the sides: op and dp left, on and dn right, vcc both, ibn right
trunk op $xt(op) [list $ylane(s_op_top) $ylane(s_op_bot) $ylane(k_op)]
trunk on $xt(on) [list $ylane(s_on_top) $ylane(s_on_bot) $ylane(k_on)]
trunk dp $xt(dp) [list $ylane(dgap_dp) $ylane(sgap_dp) $ylane(q_dp)]
trunk dn $xt(dn) [list $ylane(dgap_dn) $ylane(sgap_dn) $ylane(q_dn)]
trunk vcc $xt(vcc) [list $ylane(vcc_top) $ylane(k_vcc)]
trunk vcc $xt(vcc2) [list $ylane(vcc_top) $ylane(k_vcc)]
trunk ibn $xt(ibn) [list $ylane(q_ibn) $ylane(re_ibn)]
lane_reach vcc $ylane(vcc_top) $d_left [expr {-$d_left}]
draw_lanes

# substrate ring and strips, ptap
set core_top 0.0
set xr [expr {$inner + 0.6}]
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
lane_port op s_op_bot
lane_port on s_on_bot
lane_port ibp q_ibp
lane_port ibn q_ibn
lane_port ix k_ix
lane_port vbb k_vbb
lane_port vk k_vk
lassign $ie_star xs ys
portlabel ie m7 [expr {$xs - 1.0}] [expr {$ys - 1.0}] [expr {$xs + 1.0}] [expr {$ys + 1.0}]
lassign $vcc_star xs ys
portlabel vcc m7 [expr {$xs - 1.0}] [expr {$ys - 1.0}] [expr {$xs + 1.0}] [expr {$ys + 1.0}]
portlabel gnd m1 [expr {-$ring_outer}] [expr {$core_top}] [expr {-$xr}] [expr {$core_top + $ring_w}]

# loop legs: each device's TopMetal2 path from its pad to its star, at the wcs sheet resistance
set legs [open $build/legs.txt w]
puts $legs "# generated by layout/vga_core.tcl: loop legs, name squares ohms (TopMetal2, wcs [set rsq(tm2)] ohm/sq)"
proc leg {out name xc yc star width} {
    global rsq
    lassign $star xs ys
    set squares [expr {abs($xc - $xs) / $width + abs($yc - $ys) / $width}]
    set ohms [expr {$squares * $rsq(tm2)}]
    puts $out [format "%s %.3f %.4f" $name $squares $ohms]
    puts [format "leg %-4s %6.3f sq %.4f ohm" $name $squares $ohms]
}
set plate_s [expr {$s_top - $s_bot}]
foreach item $ie_pads {
    lassign $item name xa e1 xb e2
    leg $legs $name [expr {($xa + $xb) / 2.0}] [expr {($e1 + $e2) / 2.0}] $ie_star $plate_s
}
set plate_d [expr {$d_top - $d_bot}]
foreach name [concat $pattern_top $pattern_bot] item $vcc_pads {
    lassign $item xa y1 xb y2
    leg $legs $name [expr {($xa + $xb) / 2.0}] [expr {($y1 + $y2) / 2.0}] $vcc_star $plate_d
}
close $legs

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

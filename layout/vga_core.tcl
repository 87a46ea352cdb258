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
set cn_side 5.4

# floorplan
set gap_x 0.6
set lane_w 0.8
set stub_w 0.5
set tap_h 1.0
set ring_w 1.2
set ring_x 31.1
set chan 3.0
set x_out 3.3
set x_in 16.5
set x_far 20.5
set strap_w 0.6

# wcs sheet resistance of the straps, ohm/sq (the kit LEF's maxima)
set rsq(tm2) 0.0145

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

# HBT: cell origin at the first emitter; flip puts the collector bar below.
# wire lists the bars that get metal3 along their length (C, E)
proc hbt {name n cx y flip {wire {}}} {
    global pin
    set len [expr {1.85 * ($n - 1)}]
    set x0 [expr {$cx - $len / 2.0}]
    place npn$n $x0 $y [expr {$flip ? "v" : ""}]
    set s [expr {$flip ? -1 : 1}]
    set c2 [expr {$n == 1 ? 1.25 : 1.46}]
    set c1 [expr {$n == 1 ? 1.01 : 1.02}]
    set pin($name,x1) [expr {$x0 - 0.925}]
    set pin($name,x2) [expr {$x0 + $len + 0.925}]
    set pin($name,cx) $cx
    set pin($name,y) $y
    set pin($name,C) [list [expr {$y + $s * $c1}] [expr {$y + $s * $c2}]]
    set pin($name,B) [list [expr {$y - $s * 1.26}] [expr {$y - $s * 1.02}]]
    set pin($name,E) [list [expr {$y - 0.4}] [expr {$y + 0.4}]]
    set pin($name,flip) $flip
    # the base bar is reached only at a pad beyond its end, since metal2 or metal3 along it
    # would sit 0.235 um from the emitter bar (M2.e)
    if {"C" in $wire} {
        lassign $pin($name,C) ya yb
        rect m2 $pin($name,x1) $ya $pin($name,x2) $yb
        rect m3 $pin($name,x1) $ya $pin($name,x2) $yb
        rect via1 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
        rect via2 [expr {$pin($name,x1) + 0.15}] $ya [expr {$pin($name,x2) - 0.15}] $yb
    }
    if {"E" in $wire} {
        lassign $pin($name,E) ya yb
        rect m3 [expr {$pin($name,x1) + 0.6}] $ya [expr {$pin($name,x2) - 0.6}] $yb
        rect via2 [expr {$pin($name,x1) + 0.75}] $ya [expr {$pin($name,x2) - 0.75}] $yb
    }
}

# pad beyond one end (r or l) of the base or collector bar, metal1 to metal3,
# reaching 0.8 um out from the bar's inner edge
proc end_pad {name p side} {
    global pin
    lassign $pin($name,$p) ya yb
    set s [expr {$pin($name,flip) ? -1 : 1}]
    if {$p eq "C"} { set s [expr {-$s}] }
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
    set pin($name,${p}pad) [list [expr {min($yi,$yf)}] [expr {max($yi,$yf)}]]
    set pin($name,${p}x) [expr {($xa + $xb) / 2.0}]
    set pin($name,${p}y) [expr {($yi + $yf) / 2.0}]
}

# via stack at a point, from metal lo up to metal hi
proc drop {x y lo hi} {
    for {set k $lo} {$k <= $hi} {incr k} {
        rect m$k [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}
proc hline {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
proc vline {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# a pad's metal3 carried sideways to x, then up to metal5
proc pad_to {name p x} {
    global pin
    lassign $pin($name,${p}pad) ya yb
    set xp $pin($name,${p}x)
    rect m3 [expr {min($xp - 0.4, $x - 0.3)}] $ya [expr {max($xp + 0.4, $x + 0.3)}] $yb
    drop $x $pin($name,${p}y) 3 5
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


# ptap strips across the core, joined by the ring
set strips {}
proc strip {y} {
    global strips
    lappend strips $y
}

# columns of the 2-wide arrays: a 3 um channel on the axis carries op and on
proc col {n} {
    global chan
    return [expr {$chan / 2.0 + (1.85 * ($n - 1) + 6.7) / 2.0}]
}
set c5 [col $nx(s)]
set c4 [col $nx(q)]
set edge5 [expr {$c5 + (1.85 * ($nx(s) - 1) + 6.7) / 2.0}]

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
proc side {x} { return [expr {$x < 0 ? "l" : "r"}] }

# CE at the top: top plate ibp, bottom plate ibn
set yce [expr {-2.0 - $ce_side}]
set xce [expr {-$ce_side / 2.0}]
place ce $xce $yce
set ylane(re_ibn) [lane ibn [expr {$yce - 1.6}]]
set ylane(re_md1) [lane md1 [expr {$yce - 3.4}]]
rect m5 -1.0 [expr {$yce + 0.5}] 1.0 [expr {$ylane(re_ibn) - 0.4}]
lane_reach ibn $ylane(re_ibn) -1.0 1.0

# degeneration: RDX1 RD1a RD1b RD2a..RD2d RD3a RD3b RDX2, each segment w = 5u
set yre [expr {$ylane(re_md1) - 1.8 - 0.43 - $rp_l}]
set re_names {RDX1 RD1a RD1b RD2a RD2b RD2c RD2d RD3a RD3b RDX2}
set re_pitch [expr {$rp_w + 1.0}]
set i 0
foreach name $re_names {
    set x [expr {($i - 4.5) * $re_pitch - $rp_w / 2.0}]
    if {[string match RD2* $name]} {
        res $name rh $rh_w $rh_l [expr {$x}] [expr {$yre + $rp_l - $rh_l}]
    } else {
        res $name rp $rp_w $rp_l $x $yre
    }
    incr i
}
set ylane(q_md2) [lane md2 [expr {$yre - 1.8}]]
set ylane(q_ibp) [lane ibp [expr {$yre - 3.6}]]
set ylane(q_ibn) [lane ibn [expr {$yre - 5.4}]]
strip [expr {$yre - 7.2}]
foreach name [lrange $re_names 1 end-1] {
    res_heads $name
    set xm [expr {($pin($name,x1) + $pin($name,x2)) / 2.0}]
    switch -glob $name {
        RD1* { set hi md1; set lo ibp }
        RD2* { set hi md1; set lo md2 }
        RD3* { set hi ibn; set lo md2 }
    }
    pinstub $hi $ylane(re_$hi) $name hi $xm
    pinstub $lo $ylane(q_$lo) $name lo $xm
}
foreach name {RDX1 RDX2} {
    lassign $pin($name,hi) ha hb
    rect m1 $pin($name,x1) [expr {$yre - 7.2}] $pin($name,x2) $hb
}
# CE top plate down to the ibp lane beside the degeneration
set xcet [expr {$ce_side / 2.0 + 3.0}]
rect m6 [expr {$ce_side / 2.0 - 1.0}] [expr {$yce + 2.0}] [expr {$xcet + 1.0}] [expr {$yce + 4.0}]
rect m6 [expr {$xcet - 1.0}] [expr {$yce + 4.0}] [expr {$xcet + 1.0}] [expr {$ylane(q_ibp) - 0.9}]
top_stack [expr {$xcet - 0.4}] [expr {$ylane(q_ibp) - 0.4}] [expr {$xcet + 0.4}] [expr {$ylane(q_ibp) + 0.4}] 0
rect m5 [expr {$xcet - 0.8}] [expr {$ylane(q_ibp) - 0.8}] [expr {$xcet + 0.8}] [expr {$ylane(q_ibp) + 0.8}]
lane_reach ibp $ylane(q_ibp) [expr {$xcet - 0.8}] [expr {$xcet + 0.8}]

# input quad: Q1a Q2a over Q2b Q1b, bases facing across the inp/inn lanes
set yqa [expr {$yre - 7.2 - 1.1 - 3.78}]
set yqb [expr {$yqa - 7.4}]
hbt Q1a $nx(q) [expr {-$c4}] $yqa 0 E
hbt Q2a $nx(q) $c4 $yqa 0 E
hbt Q2b $nx(q) [expr {-$c4}] $yqb 1 E
hbt Q1b $nx(q) $c4 $yqb 1 E
set ylane(q_inp) [lane inp [expr {$yqa - 2.6}]]
set ylane(q_inn) [lane inn [expr {$yqb + 2.6}]]
foreach {name bside nb eb dx} {Q1a r inp ibp -1.0 Q2a l inn ibn -1.0 Q2b l inn ibn 1.0 Q1b r inp ibp 1.0} {
    end_pad $name B $bside
    pinstub $nb $ylane(q_$nb) $name B 0
    pinstub $eb $ylane(q_$eb) $name E [expr {$pin($name,cx) + $dx}]
    set net [expr {[string index $name 1] eq "1" ? "dp" : "dn"}]
    set out [expr {$pin($name,cx) < 0 ? "l" : "r"}]
    end_pad $name C $out
    pad_to $name C $strap($net,$out)
    to_strap $net $out $pin($name,Cy)
}

# dp and dn bridges, metal4 under the side straps, with a ptap strip between them
set ybr(dp) [expr {$yqb - 3.78 - 1.0}]
set ybr(dn) [expr {$ybr(dp) - 3.6}]
foreach net {dp dn} {
    hline m4 $strap($net,l) $strap($net,r) $ybr($net) $strap_w
    foreach sd {l r} {
        drop $strap($net,$sd) $ybr($net) 4 5
        to_strap $net $sd $ybr($net)
    }
}
strip [expr {$ybr(dp) - 1.8}]

# diode pair: four rows, collector and base at the inner ends, emitters to the side straps
set pattern_d {{D1a D2c} {D2a D1c} {D2b D1d} {D1b D2d}}
set yd(1) [expr {$ybr(dn) - 2.4 - 3.84}]
set yd(2) [expr {$yd(1) - 7.26}]
set yd(3) [expr {$yd(2) - 8.16}]
set yd(4) [expr {$yd(3) - 7.26}]
set vcc_pads {}
set dnames {}
foreach row {1 2 3 4} pair $pattern_d {
    set flip [expr {$row % 2 == 0}]
    set y $yd($row)
    foreach name $pair x [list [expr {-$c5}] $c5] {
        hbt $name $nx(d) $x $y $flip
        lappend dnames $name
        set in [expr {$x < 0 ? "r" : "l"}]
        end_pad $name C $in
        end_pad $name B $in
        # emitter: metal2 from the outer end to its strap
        set net [expr {[string index $name 1] eq "1" ? "dp" : "dn"}]
        set sd [side $x]
        set xe [expr {$x < 0 ? $pin($name,x1) + 0.1 : $pin($name,x2) - 0.1}]
        rect m2 $xe [expr {$y - 0.35}] $strap($net,$sd) [expr {$y + 0.35}]
        drop $strap($net,$sd) $y 2 5
        to_strap $net $sd $y
    }
    # the row's collector and base pads share one metal3 plate across the channel and one
    # stack to TopMetal2. Nothing above metal1 runs along the collector bars, which keeps
    # vcc off the emitter bars.
    lassign $pair left right
    rect m3 [expr {$pin($left,Cx) - 0.4}] [expr {$y - 1.82}] [expr {$pin($right,Cx) + 0.4}] [expr {$y + 1.82}]
    rect via3 -1.2 [expr {$y - 1.2}] 1.2 [expr {$y + 1.2}]
    rect via4 -1.2 [expr {$y - 1.2}] 1.2 [expr {$y + 1.2}]
    rect m5 -1.4 [expr {$y - 1.4}] 1.4 [expr {$y + 1.4}]
    top_stack -1.05 [expr {$y - 1.05}] 1.05 [expr {$y + 1.05}]
    lappend vcc_pads [list -1.05 [expr {$y - 1.05}] 1.05 [expr {$y + 1.05}]] [list -1.05 [expr {$y - 1.05}] 1.05 [expr {$y + 1.05}]]
}
# vcc star: one TopMetal2 plate over the diodes
set d_top [expr {$yd(1) + 2.0}]
set d_bot [expr {$yd(4) - 2.0}]
# under 30 um across, so the plate needs no slits (Slt.c.TM2)
set d_half [expr {$edge5 - 0.8}]
rect m7 [expr {-$d_half}] $d_bot $d_half $d_top
set vcc_star [list 0 [expr {($d_top + $d_bot) / 2.0}]]

# vcc down the axis from the lowest diode stack, and out to the sides for the clamps, metal4
set yvs [expr {$yd(4) - 3.78 - 0.9}]
set x_vcc [expr {$x_far + 5.0}]
vline m4 0 [expr {$yvs - 0.3}] $yd(4) 0.6
hline m4 [expr {-$x_vcc - 0.3}] [expr {$x_vcc + 0.3}] $yvs 0.6
strip [expr {$yvs - 1.3}]

# band of RL and CN: CN1 RLX1 RL1a RL1b | RL2b RL2a RLX2 CN2
set yrl_top [expr {$yvs - 2.6}]
set yrl [expr {$yrl_top - 0.43 - $rl_l}]
set rl_pitch [expr {$rl_w + 1.0}]
set rl_names {RLX1 RL1a RL1b RL2b RL2a RLX2}
set i 0
foreach name $rl_names {
    set x [expr {($i - 2.5) * $rl_pitch - $rl_w / 2.0}]
    res $name rl $rl_w $rl_l $x $yrl
    incr i
}
foreach name {RL1a RL1b RL2a RL2b} { res_heads $name }
# tops: one metal3 bar, up the axis to vcc
lassign $pin(RL1a,hi) ha hb
rect m3 $pin(RL1a,x1) $ha $pin(RL2a,x2) $hb
drop 0 [expr {($ha + $hb) / 2.0}] 3 4
vline m4 0 [expr {($ha + $hb) / 2.0}] $yvs 0.6
# bottoms: one metal3 bar a side, up to the output strap
lassign $pin(RL1a,lo) la lb
set yrl_lo [expr {($la + $lb) / 2.0}]
rect m3 $pin(RL1a,x1) $la $pin(RL1b,x2) $lb
rect m3 $pin(RL2b,x1) $la $pin(RL2a,x2) $lb
drop [expr {-$x_out}] $yrl_lo 3 5
drop $x_out $yrl_lo 3 5
set top(op) $yrl_lo
set top(on) $yrl_lo
# neutralising caps: bottom plate to the inner strap, top plate in TopMetal1 to the output
set ycn [expr {$yrl_top + 0.2 - $cn_side}]
foreach {sgn topnet botnet} {-1 op dn 1 on dp} {
    set xnear [expr {$sgn * ($x_in - 0.6 - 0.3)}]
    set x1 [expr {$sgn > 0 ? $xnear - $cn_side : $xnear}]
    place cn $x1 $ycn
    set sd [side $sgn]
    set xs $strap($botnet,$sd)
    set ym [expr {$ycn + $cn_side / 2.0}]
    rect m5 $xs [expr {$ym - 1.0}] [expr {$xnear - $sgn * 0.3}] [expr {$ym + 1.0}]
    to_strap $botnet $sd $ym
    set xo [expr {$sgn * $x_out}]
    set xin_cap [expr {$sgn > 0 ? $x1 + 0.5 : $x1 + $cn_side - 0.5}]
    rect m6 $xin_cap [expr {$ym - 0.9}] $xo [expr {$ym + 0.9}]
    top_stack [expr {$xo - 0.4}] [expr {$ym - 0.4}] [expr {$xo + 0.4}] [expr {$ym + 0.4}] 0
    rect m5 [expr {$xo - 0.8}] [expr {$ym - 0.8}] [expr {$xo + 0.8}] [expr {$ym + 0.8}]
    set top($topnet) [expr {max($top($topnet), $ym + 0.8)}]
}
set ystrip_rl [expr {min($ycn - 0.9, $yrl - 0.61) - 1.0}]
strip $ystrip_rl
foreach name {RLX1 RLX2} {
    lassign $pin($name,hi) ha hb
    rect m1 $pin($name,x1) $ystrip_rl $pin($name,x2) $hb
}

# signal pair: four rows, collectors tapped at the channel, bases at the outer ends
set pattern_s {{S1a S2a} {S2b S1b} {S2c S1c} {S1d S2d}}
set yrow(1) [expr {$ystrip_rl - 0.5 - 0.6 - 3.33}]
set yrow(2) [expr {$yrow(1) - 9.16}]
set yrow(3) [expr {$yrow(2) - 7.26}]
set yrow(4) [expr {$yrow(3) - 9.16}]
set xdum [expr {$edge5 + $gap_x + 3.35}]
set ie_pads {}
set snames {}
set out_taps(op) {}
set out_taps(on) {}
foreach row {1 2 3 4} pair $pattern_s {
    set flip [expr {$row % 2 == 1}]
    foreach name $pair x [list [expr {-$c5}] $c5] {
        hbt $name $nx(s) $x $yrow($row) $flip E
        lappend snames $name
        set k [string index $name 1]
        set sd [side $x]
        set in [expr {$x < 0 ? "r" : "l"}]
        end_pad $name C $in
        end_pad $name B $sd
        set bnet [expr {$k eq "1" ? "dp" : "dn"}]
        pad_to $name B $strap($bnet,$sd)
        to_strap $bnet $sd $pin($name,By)
        lappend out_taps([expr {$k eq "1" ? "op" : "on"}]) $name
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
        rect via6 [expr {$xa + 0.2}] [expr {$yrow($row) - 1.0}] [expr {$xb - 0.2}] [expr {$yrow($row) + 1.0}]
        lappend ie_pads [list $name $xa $e1 $xb $e2]
    }
    hbt SX[expr {2 * $row - 1}] $nx(dummy) [expr {-$xdum}] $yrow($row) $flip
    hbt SX[expr {2 * $row}] $nx(dummy) $xdum $yrow($row) $flip
}

# outputs: op at -x_out and on at +x_out from the loads down to gap A, where they
# change sides, down to gap B, where they change back. At each crossing the net coming
# from the right dips to metal3 (on at gap A, op at gap B); its legs run 2 um above and
# below the metal5 crossover, two layers down, to keep op-on coupling small
set dip 2.0
proc cross {ymid} {
    global x_out dip
    set xs [expr {-$x_out}]
    hline m5 [expr {-$x_out - 0.3}] [expr {$x_out + 0.3}] $ymid 0.6
    drop [expr {-$xs}] [expr {$ymid + $dip}] 3 5
    hline m3 [expr {-$xs}] 0 [expr {$ymid + $dip}] 0.6
    vline m3 0 [expr {$ymid - $dip - 0.3}] [expr {$ymid + $dip + 0.3}] 0.6
    hline m3 0 $xs [expr {$ymid - $dip}] 0.6
    drop $xs [expr {$ymid - $dip}] 3 5
}
set gap_a [expr {($yrow(1) + $yrow(2)) / 2.0}]
set gap_b [expr {($yrow(3) + $yrow(4)) / 2.0}]
cross $gap_a
cross $gap_b
foreach name $snames {
    set k [string index $name 1]
    set net [expr {$k eq "1" ? "op" : "on"}]
    set y $pin($name,Cy)
    # the strap's side at this height
    set left [expr {$net eq "op"}]
    if {$y < $gap_a && $y > $gap_b} { set left [expr {!$left}] }
    pad_to $name C [expr {$left ? -$x_out : $x_out}]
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
# ie star: one TopMetal2 plate over the signal pair
set s_top [expr {$yrow(1) + 1.1}]
set s_bot [expr {$yrow(4) - 1.1}]
rect m7 [expr {-$edge5}] $s_bot $edge5 $s_top
set ie_star [list 0 [expr {($s_top + $s_bot) / 2.0}]]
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
hbt B1 $nx(b) [expr {-$xb1}] $yka 0 E
hbt B2 $nx(b) $xb1 $yka 0 E
hbt K3 $nx(k) [expr {-$xk3}] $ykb 0
hbt K4 $nx(k) $xk3 $ykb 0
foreach {name own other sgn} {K1 op on -1 K2 on op 1} {
    set side [expr {$sgn < 0 ? "l" : "r"}]
    set y $pin($name,y)
    end_pad $name C $side
    end_pad $name B $side
    pad_to $name C [expr {$sgn * $x_out}]
    pad_to $name B [expr {$sgn * $x_out}]
    # emitter from the other end of the bar to the other output
    set xe [expr {$sgn < 0 ? $pin($name,x2) - 0.1 : $pin($name,x1) + 0.1}]
    rect m2 $xe [expr {$y - 0.25}] [expr {-$sgn * ($x_out + 0.3)}] [expr {$y + 0.25}]
    drop [expr {-$sgn * $x_out}] $y 2 5
}
# K3/K4 emitters to the outputs in metal2, B1/B2 collectors in metal3
foreach {kname bname sgn} {K3 B1 -1 K4 B2 1} {
    set xe [expr {$sgn < 0 ? $pin($kname,x2) - 0.1 : $pin($kname,x1) + 0.1}]
    rect m2 $xe [expr {$ykb - 0.25}] [expr {$sgn * ($x_out - 0.3)}] [expr {$ykb + 0.25}]
    drop [expr {$sgn * $x_out}] $ykb 2 5
    end_pad $bname C [expr {$sgn < 0 ? "r" : "l"}]
    pad_to $bname C [expr {$sgn * $x_out}]
    # clamp collector to vcc in metal3, under the balance pair's stubs
    end_pad $kname C [expr {$sgn < 0 ? "l" : "r"}]
    set xc $pin($kname,Cx)
    set yc $pin($kname,Cy)
    hline m3 $xc [expr {$sgn * ($x_vcc + 0.3)}] $yc 0.6
    drop [expr {$sgn * $x_vcc}] $yc 3 4
    vline m4 [expr {$sgn * $x_vcc}] [expr {$yc - 0.3}] [expr {$yvs + 0.3}] 0.6
    end_pad $kname B [expr {$sgn < 0 ? "l" : "r"}]
    end_pad $bname B [expr {$sgn < 0 ? "l" : "r"}]
}
set bot(op) [expr {$pin(K2,By) - 0.3}]
set bot(on) $bot(op)
set ylane(k_vbb) [lane vbb [expr {$ykb - 3.33 - 1.0}]]
set ylane(k_ix) [lane ix [expr {$ykb - 3.33 - 2.8}]]
set ylane(k_vk) [lane vk [expr {$ykb - 3.33 - 4.6}]]
# balance-pair stubs pass outside K3 and K4, over the outer part of the emitter bar
foreach {name sgn} {B1 -1 B2 1} {
    pinstub vbb $ylane(k_vbb) $name B 0
    pinstub ix $ylane(k_ix) $name E [expr {$sgn < 0 ? $pin($name,x1) + 1.1 : $pin($name,x2) - 1.1}]
}
foreach name {K3 K4} { pinstub vk $ylane(k_vk) $name B 0 }
set core_bot [expr {$ylane(k_vk) - 2.6}]
strip [expr {$core_bot + 1.1}]

# output straps and side straps
foreach {net sgn dips} {op -1 b on 1 a} {
    set x0 [expr {$sgn * $x_out}]
    set x1 [expr {-$x0}]
    set da [expr {$dips eq "a" ? $dip : 0.0}]
    set db [expr {$dips eq "b" ? $dip : 0.0}]
    vline m5 $x0 [expr {$gap_a + $da}] $top($net) $strap_w
    vline m5 $x1 [expr {$gap_b + $db}] [expr {$gap_a - $da}] $strap_w
    vline m5 $x0 $bot($net) [expr {$gap_b - $db}] $strap_w
}
foreach key [array names strap] {
    set ys_all $reach($key)
    vline m5 $strap($key) [expr {[tcl::mathfunc::min {*}$ys_all] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys_all] + 0.3}] $strap_w
}

# ibn lanes joined at the right
trunk ibn [expr {$ce_side / 2.0 + 6.0}] [list $ylane(re_ibn) $ylane(q_ibn)]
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
lane_port ibp q_ibp
lane_port ibn q_ibn
lane_port ix k_ix
lane_port vbb k_vbb
lane_port vk k_vk
foreach {net sgn} {op -1 on 1} {
    set x0 [expr {$sgn * $x_out}]
    portlabel $net m5 [expr {$x0 - 0.3}] [expr {$gap_a + 1.8}] [expr {$x0 + 0.3}] [expr {$gap_a + 2.3}]
}
lassign $ie_star xs ys
portlabel ie m7 [expr {$xs - 1.0}] [expr {$ys - 1.0}] [expr {$xs + 1.0}] [expr {$ys + 1.0}]
lassign $vcc_star xs ys
portlabel vcc m7 [expr {$xs - 1.0}] [expr {$ys - 1.0}] [expr {$xs + 1.0}] [expr {$ys + 1.0}]
portlabel gnd m1 [expr {-$ring_outer}] [expr {$core_top}] [expr {-$xr}] [expr {$core_top + $ring_w}]

# loop legs: each device's TopMetal2 path from its pad to its star, at the wcs sheet
# resistance; squares along x over the plate's height and along y over its width
set legs [open $build/legs.txt w]
puts $legs "# generated by layout/vga_core.tcl: loop legs, name squares ohms (TopMetal2, wcs [set rsq(tm2)] ohm/sq)"
proc leg {out name xc yc star wx wy} {
    global rsq
    lassign $star xs ys
    set squares [expr {abs($xc - $xs) / $wy + abs($yc - $ys) / $wx}]
    set ohms [expr {$squares * $rsq(tm2)}]
    puts $out [format "%s %.3f %.4f" $name $squares $ohms]
    puts [format "leg %-4s %6.3f sq %.4f ohm" $name $squares $ohms]
}
foreach item $ie_pads {
    lassign $item name xa e1 xb e2
    leg $legs $name [expr {($xa + $xb) / 2.0}] [expr {($e1 + $e2) / 2.0}] $ie_star [expr {2 * $edge5}] [expr {$s_top - $s_bot}]
}
foreach name $dnames item $vcc_pads {
    lassign $item xa y1 xb y2
    leg $legs $name [expr {($xa + $xb) / 2.0}] [expr {($y1 + $y2) / 2.0}] $vcc_star [expr {2 * $d_half}] [expr {$d_top - $d_bot}]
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

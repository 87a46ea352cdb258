#!/usr/bin/env tclsh
# usage: tclsh model/fit.tcl OUTDIR   (from the project root, with SIGNOFF_HEADER and
# SIGNOFF_NETLIST set; writes OUTDIR/model.spice and OUTDIR/fit.log)

set root [pwd]
set temps {-40 27 125}
set fit_codes {0 8 15}
set tnom 27
set source_ohms 50
set load_farads 50e-15
set sweep "100meg 16g"

proc fail {message} {
    puts stderr "model/fit.tcl: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} f]} { fail "cannot read $path" }
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# spice lines with continuations joined
proc joined {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# the model name of an instance line: its last field without "="
proc instance_model {fields} {
    set model ""
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] < 0} { set model [string tolower $field] }
    }
    return $model
}

lassign $argv out
if {$out eq ""} { fail "name the output folder" }
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
file mkdir $out

# unit table, as it stands in the decoder
set rtl [slurp $root/rtl/vga_decoder.sv]
if {![regexp {K_TABLE\s*=\s*\{([^\}]*)\}} $rtl -> body]} { fail "no K_TABLE in rtl/vga_decoder.sv" }
set k_table {}
foreach {-> n} [regexp -all -inline {\d+'d(\d+)} [regsub -all {//[^\n]*} $body ""]] { lappend k_table $n }
if {[llength $k_table] != 16} { fail "K_TABLE holds [llength $k_table] entries, not 16" }

# unit counts of the arrays, as the converter's generator sets them
set ctrl [slurp $root/spice/vga_ctrl.tcl]
foreach name {STEERED FIXED_IB} {
    if {![regexp -line "^set $name\\s+(\\d+)" $ctrl -> count($name)]} { fail "no $name in spice/vga_ctrl.tcl" }
}
if {![regexp -line {^set FIXED_IE\s+\[expr \{(\d+)\s*-} $ctrl -> main_units]} { fail "no FIXED_IE in spice/vga_ctrl.tcl" }
set units_ie [expr {$main_units - $count(FIXED_IB) - $count(STEERED)}]
set units_ib [expr {$count(FIXED_IB) + $count(STEERED)}]

# the top's wire loads outside the core
set wire_loads {}
set inside 0
foreach line [joined [slurp $root/spice/celsiusflat_vga.spice]] {
    if {[regexp -nocase {^\.subckt\s+celsiusflat_vga\s} $line]} { set inside 1 }
    if {[regexp -nocase {^\.ends} $line]} { set inside 0 }
    if {$inside && [regexp -nocase {^C\S*\s+(op|on|ie|ix|ibp|ibn)\s+gnd\s+([0-9.]+[a-z]*)} $line -> node value]} {
        lappend wire_loads $node $value
    }
}

# resistors only: every kit resistor and every instance of a subcircuit of the netlist,
# under names of their own, so that the load and the degeneration read as the netlist
# draws them (device and size)
set netlist [joined [slurp $env(SIGNOFF_NETLIST)]]
set defined {}
foreach line $netlist {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { lappend defined [string tolower $name] }
}
if {"vga_core" ni $defined} { fail "no vga_core in $env(SIGNOFF_NETLIST)" }
set resistors {}
set kept 0
set cell ""
foreach line $netlist {
    set fields [regexp -all -inline {\S+} [regsub {;.*} $line ""]]
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
        set cell [string tolower $name]
        lappend resistors ".subckt ${cell}_r $ports"
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        if {$cell ne ""} { lappend resistors ".ends ${cell}_r" }
        set cell ""
        continue
    }
    if {$cell eq "" || ![string match -nocase x* [lindex $fields 0]]} continue
    set model [instance_model $fields]
    if {$model in {rppd rhigh rsil}} {
        lappend resistors [join $fields " "]
        if {$cell in {vga_core vga_input vga_gaincell}} { incr kept }
    } elseif {$model in $defined} {
        set at [lsearch -exact [string tolower $fields] $model]
        lappend resistors [join [lreplace $fields $at $at ${model}_r] " "]
    }
}
if {$kept == 0} { fail "no kit resistor in the core of $env(SIGNOFF_NETLIST)" }
spit $out/resistors.spice "* the netlist's resistors alone; written by model/fit.tcl\n[join $resistors \n]\n"

# collector ammeters in the input and signal pairs
if {[catch {exec tclsh $root/benches/loop_netlist.tcl $env(SIGNOFF_NETLIST) $out/cells.spice none} probes]} {
    fail "the ammeters could not be placed: $probes"
}
foreach line [split $probes \n] {
    if {[regexp {^probe (\S+) i\(v\.xdut(\S*)\.vam_\w+\)$} $line -> role path]} { set probe($role) $path }
}
foreach role {qp qn sp sn} {
    if {![info exists probe($role)]} { fail "no ammeter for $role" }
}

# one deck per temperature: resistors, units, and the core at three codes with ideal
# tails at 50 uA a unit, its followers and its share of the bias
set header [slurp $env(SIGNOFF_HEADER)]
proc deck {temp} {
    global header out k_table units_ie units_ib fit_codes wire_loads probe source_ohms load_farads sweep
    set d "model fit blocks at $temp C; written by model/fit.tcl\n"
    append d [regsub -line -all {^\.temp .*$} $header ".temp $temp"] \n
    append d [slurp $out/cells.spice] \n [slurp $out/resistors.spice] \n
    append d "VCC vcc 0 {vdd}\nVCM cm 0 {vdd-0.85}\nVON ton 0 {dvdd}\n"

    append d "* load and degeneration\n"
    append d "VRC rvcc 0 {vdd}\nVRO rop 0 {vdd-0.7}\nVRP ribp 0 0.85\nVRN ribn 0 0.8\n"
    append d "Xr rinp rinn rop ron rie ribp ribn rix rvbb rvk rvcc 0 vga_core_r\n"

    append d "* units at the tails' voltages of code 8\n"
    append d "IREFu vcc irefu 100u\nXbu irefu vbnu vswu vbbu vbfu vcc 0 vga_bias\n"
    append d "XuE ton ue uef1 uef2 vbnu vswu 0 vga_unit\nEue ue 0 ie8 0 1\nEuf1 uef1 0 ibp8 0 1\nEuf2 uef2 0 ibn8 0 1\n"
    append d "XuB 0 ubf ub1 ub2 vbnu vswu 0 vga_unit\nEubf ubf 0 ie8 0 1\nEub1 ub1 0 ibp8 0 1\nEub2 ub2 0 ibn8 0 1\n"
    set nodesets "v(irefu)=0.5 v(vbnu)=0.5 v(vswu)=0.8 v(vbfu)=1.18"

    foreach c $fit_codes {
        set k [lindex $k_table $c]
        set ib [expr {($units_ib - $k)*50e-6}]
        set ie [expr {($units_ie + $k)*50e-6}]
        append d "* code $c: k = $k\n"
        append d "IREF$c vcc iref$c 100u\nXb$c iref$c vbn$c vsw$c vbb$c vbf$c vcc 0 vga_bias\n"
        append d "VD$c vd$c 0 dc 0 ac 1\nESP$c sp$c cm vd$c 0 0.5\nESN$c sn$c cm vd$c 0 -0.5\n"
        append d "RSP$c sp$c pp$c $source_ohms noisy=0\nRSN$c sn$c pn$c $source_ohms noisy=0\n"
        append d "VBP$c pp$c inp$c 0\nVBN$c pn$c inn$c 0\n"
        append d "IB1$c ibp$c 0 [expr {$ib/2}]\nIB2$c ibn$c 0 [expr {$ib/2}]\nIE$c ie$c 0 $ie\nIX$c ix$c 0 $ib\n"
        append d "Xc$c inp$c inn$c op$c on$c ie$c ibp$c ibn$c ix$c vbb$c vbb$c vcc 0 vga_core\n"
        append d "VCF$c vcf$c 0 {vdd}\nXf$c op$c on$c outp$c outn$c vbf$c vcf$c 0 vga_follower\n"
        append d "CLP$c outp$c 0 $load_farads\nCLN$c outn$c 0 $load_farads\n"
        set i 0
        foreach {node value} $wire_loads { append d "CW$c.[incr i] $node$c 0 $value\n" }
        append nodesets " v(iref$c)=0.5 v(vbn$c)=0.5 v(vsw$c)=0.8 v(vbf$c)=1.18"
    }
    append d "* followers alone: gain (fa) and output impedance (fz)\n"
    foreach f {a z} {
        append d "IREF$f vcc iref$f 100u\nXb$f iref$f vbn$f vsw$f vbb$f vbf$f vcc 0 vga_bias\n"
        append nodesets " v(iref$f)=0.5 v(vbn$f)=0.5 v(vsw$f)=0.8 v(vbf$f)=1.18"
    }
    append d "VCFA vcfa 0 {vdd}\nVFA opa 0 dc {vdd-0.7} ac 0.5\nVFAN ona 0 dc {vdd-0.7} ac -0.5\n"
    append d "Xfa opa ona outpa outna vbfa vcfa 0 vga_follower\n"
    append d "VCFZ vcfz 0 {vdd}\nVFZ opz 0 dc {vdd-0.7}\nVFZN onz 0 dc {vdd-0.7}\nIFZ 0 outpz dc 0 ac 0.5\nIFZN outnz 0 dc 0 ac 0.5\n"
    append d "Xfz opz onz outpz outnz vbfz vcfz 0 vga_follower\n"
    append d ".nodeset $nodesets\n"
    append d ".option noopiter\n"

    append d ".control\nset num_threads=1\nop\n"
    append d "let rl = 0.7/abs(i(vro))\nlet rdeg = 0.05/abs(i(vrp))\n"
    append d "let iue = abs(i(eue))\nlet iub = abs(i(eub1)) + abs(i(eub2))\n"
    append d "echo \"dc rl \$&rl\" >> blocks.txt\necho \"dc rdeg \$&rdeg\" >> blocks.txt\n"
    append d "echo \"dc iue \$&iue\" >> blocks.txt\necho \"dc iub \$&iub\" >> blocks.txt\n"
    foreach c $fit_codes {
        foreach {name expr} [list \
                ib_dc "i(vbp$c) + i(vbn$c)" \
                ic_dc "i(v.xc$c$probe(qp).vam_qp) + i(v.xc$c$probe(qn).vam_qn)" \
                vop "v(op$c)" vout "v(outp$c)" itail "-i(vcf$c)/2" vie "v(ie$c)" vibp "v(ibp$c)" vix "v(ix$c)"] {
            append d "let x = $expr\necho \"dc c$c $name \$&x\" >> blocks.txt\n"
        }
    }
    append d "let x = v(opa) - v(outpa)\necho \"dc vbef \$&x\" >> blocks.txt\n"
    append d "let x = -i(vcfa)/2\necho \"dc itail \$&x\" >> blocks.txt\n"
    append d "ac dec 10 $sweep\n"
    set names {}
    foreach {name expr} {fa "v(outpa) - v(outna)" fz "v(outpz) - v(outnz)"} {
        append d "let $name = $expr\n"
        lappend names "" $name
    }
    foreach c $fit_codes {
        foreach {name expr} [list \
                vid "v(inp$c) - v(inn$c)" \
                ib "i(vbp$c) - i(vbn$c)" \
                iq "i(v.xc$c$probe(qp).vam_qp) - i(v.xc$c$probe(qn).vam_qn)" \
                is "i(v.xc$c$probe(sp).vam_sp) - i(v.xc$c$probe(sn).vam_sn)" \
                vod "v(op$c) - v(on$c)" \
                vout "v(outp$c) - v(outn$c)"] {
            append d "let c${c}_$name = $expr\n"
            lappend names c$c $name
        }
    }
    append d "let n = length(frequency)\nlet j = 0\nwhile j < n\n  let f = real(frequency\[j\])\n"
    foreach {c name} $names {
        set vector [string trimleft ${c}_$name _]
        append d "  let xr = real($vector\[j\])\n  let xi = imag($vector\[j\])\n"
        append d "  echo \"ac \$&f [expr {$c eq {} ? {f} : $c}] $name \$&xr \$&xi\" >> blocks.txt\n"
    }
    append d "  let j = j + 1\nend\n"
    append d ".endc\n"
    return $d
}

foreach temp $temps {
    set dir $out/t$temp
    file mkdir $dir
    spit $dir/body.sp [deck $temp]
    if {[catch {exec bash $root/flow/nodesets.sh $dir/body.sp} nodeset]} { fail "no thermal nodes: $nodeset" }
    spit $dir/run.sp "[slurp $dir/body.sp]$nodeset\n.end\n"
    file delete $dir/blocks.txt
    if {[catch {exec bash $root/flow/run_ngspice.sh $dir/run.sp} message]} { fail "the block run at $temp C failed: $message" }
}

# --- fit ---

proc c* {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc c/ {a b} {
    lassign $a ar ai; lassign $b br bi
    set m [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$m}] [expr {($ai*$br - $ar*$bi)/$m}]
}
proc c+ {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar + $br}] [expr {$ai + $bi}] }
proc cabs {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }
proc cinv {a} { c/ {1 0} $a }
proc mean {values} { expr {[tcl::mathop::+ {*}$values]/double([llength $values])} }

# least squares of y = a*x + b
proc line_fit {xs ys} {
    set n [llength $xs]
    set sx [tcl::mathop::+ {*}$xs]; set sy [tcl::mathop::+ {*}$ys]
    set sxx 0; set sxy 0
    foreach x $xs y $ys { set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}] }
    set a [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
    list $a [expr {($sy - $a*$sx)/$n}]
}

# least squares of p*u + q*v = w
proc plane_fit {us vs ws} {
    set uu 0; set uv 0; set vv 0; set uw 0; set vw 0
    foreach u $us v $vs w $ws {
        set uu [expr {$uu + $u*$u}]; set uv [expr {$uv + $u*$v}]; set vv [expr {$vv + $v*$v}]
        set uw [expr {$uw + $u*$w}]; set vw [expr {$vw + $v*$w}]
    }
    set det [expr {$uu*$vv - $uv*$uv}]
    list [expr {($uw*$vv - $vw*$uv)/$det}] [expr {($vw*$uu - $uw*$uv)/$det}]
}

# golden-section search of cost(x) for x in [lo, hi] on a log scale
proc log_search {cost lo hi} {
    set a [expr {log($lo)}]; set b [expr {log($hi)}]
    set g [expr {(sqrt(5) - 1)/2}]
    for {set i 0} {$i < 80} {incr i} {
        set x1 [expr {$b - $g*($b - $a)}]; set x2 [expr {$a + $g*($b - $a)}]
        if {[{*}$cost [expr {exp($x1)}]] < [{*}$cost [expr {exp($x2)}]]} { set b $x2 } else { set a $x1 }
    }
    set x [expr {exp(($a + $b)/2)}]
    if {$x < 1.01*$lo || $x > 0.99*$hi} { fail "the fit of a capacitance ran to its bound ([format %.3g $x] F)" }
    return $x
}

proc read_blocks {path} {
    if {[catch {open $path} f]} { fail "no results in $path" }
    set data [dict create]
    while {[gets $f line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            dc { dict set data [lrange $fields 1 end-1] [lindex $fields end] }
            ac {
                lassign $fields - freq where name re im
                dict lappend data "ac $where $name" [list $freq $re $im]
            }
        }
    }
    close $f
    foreach value [dict values $data] {
        foreach x [string map {\{ "" \} ""} $value] {
            if {![string is double -strict $x] || $x ne $x} { fail "$path holds '$x', not a number" }
        }
    }
    return $data
}

proc get {data args} {
    if {![dict exists $data $args]} { fail "the block run did not give '$args'" }
    dict get $data $args
}

# response as {freq {re im}} pairs, and its value at the lowest frequency
proc response {data where name} {
    set out {}
    foreach point [get $data ac $where $name] { lappend out [lindex $point 0] [lrange $point 1 2] }
    return $out
}
proc at_low {data where name} { lindex [response $data $where $name] 1 }

set boltzmann 8.617333262e-5
set fmax 10e9
set pi [expr {acos(-1)}]
proc in_band {f} { expr {$f >= 0.9e9 && $f <= $::fmax} }

# |model/measured| in log over the band, codes 0, 8 and 15; model is a command prefix
# taking the code and the angular frequency
proc misfit {data numerator denominator scale model} {
    set err 0
    foreach c $::fit_codes {
        set den [response $data c$c $denominator]
        foreach {f y} [response $data c$c $numerator] {
            if {![in_band $f]} continue
            set meas [expr {$scale*[cabs [c/ $y [dict get $den $f]]]}]
            set err [expr {$err + log([{*}$model $c [expr {2*$::pi*$f}]]/$meas)**2}]
        }
    }
    return $err
}

# the model's emitter current over the input, its current gain, its output impedance
proc ge_model {p vt ib c w} {
    set rdeg [dict get $p rdeg]
    set rs [expr {[dict get $p eta]*2*$vt/[dict get $ib $c] + [dict get $p rex]}]
    set zd [c/ [list $rdeg 0] [list 1 [expr {$w*$rdeg*[dict get $p ce]}]]]
    expr {2*[cabs [cinv [c+ [list [expr {2*$rs}] 0] $zd]]]}
}
proc ai_model {p vt ib ie c w} {
    set gd [expr {1/($vt/([dict get $ib $c]/2) + [dict get $p rdl])}]
    set gs [expr {1/($vt/([dict get $ie $c]/2) + [dict get $p rsl])}]
    expr {$gs/hypot($gd, $w*[dict get $p cd])}
}
proc zo_model {p c w} {
    expr {1/hypot(1/[dict get $p rl] + [dict get $p gout], $w*[dict get $p cout])}
}

# costs of one capacitance, the others held, at the temperature in hand
proc ge_cost {ce} {
    upvar #0 p p vt vt ib ib data data alpha alpha
    misfit $data iq vid [expr {1/$alpha}] [list ge_model [dict replace $p ce $ce] $vt $ib]
}
proc ai_cost {cd} {
    upvar #0 p p vt vt ib ib ie ie data data alpha alpha
    misfit $data is iq $alpha [list ai_model [dict replace $p cd $cd] $vt $ib $ie]
}
proc zo_cost {cout} {
    upvar #0 p p data data
    misfit $data vod is 1 [list zo_model [dict replace $p cout $cout]]
}

set log [open $out/fit.log w]
foreach temp $temps {
    set data [read_blocks $out/t$temp/blocks.txt]
    set vt [expr {$boltzmann*($temp + 273.15)}]
    set p [dict create]
    foreach name {rl rdeg iue iub vbef itail} { dict set p $name [get $data $name] }
    set rl [dict get $p rl]; set rdeg [dict get $p rdeg]

    set betas {}
    foreach c $fit_codes { lappend betas [expr {[get $data c$c ic_dc]/[get $data c$c ib_dc]}] }
    set beta [mean $betas]
    dict set p beta $beta
    set alpha [expr {$beta/($beta + 1)}]

    # input pair: r_s = eta 2VT/IB + rex; loop: i_s/i_e = (VT/ID + rD)/(VT/IS + rS), as
    # rS i_s/i_e - rD = VT/ID - (i_s/i_e) VT/IS
    set ib {}; set ie {}
    set xs {}; set rs {}; set us {}; set vs {}; set ws {}; set gouts {}; set cins {}
    foreach c $fit_codes {
        set k [lindex $k_table $c]
        dict set ib $c [expr {($units_ib - $k)*50e-6}]
        dict set ie $c [expr {($units_ie + $k)*50e-6}]
        set ge [expr {[cabs [c/ [at_low $data c$c iq] [at_low $data c$c vid]]]/$alpha}]
        lappend xs [expr {2*$vt/[dict get $ib $c]}]
        lappend rs [expr {1/$ge - $rdeg/2}]
        set ai [expr {$alpha*[cabs [c/ [at_low $data c$c is] [at_low $data c$c iq]]]}]
        lappend us $ai; lappend vs -1
        lappend ws [expr {$vt/([dict get $ib $c]/2) - $ai*$vt/([dict get $ie $c]/2)}]
        lappend gouts [expr {1/[cabs [c/ [at_low $data c$c vod] [at_low $data c$c is]]] - 1/$rl}]
        set vid [response $data c$c vid]
        foreach {f y} [response $data c$c ib] {
            if {[in_band $f] && $f <= 3e9} {
                lappend cins [expr {[lindex [c/ $y [dict get $vid $f]] 1]/(2*$pi*$f)}]
            }
        }
    }
    lassign [line_fit $xs $rs] eta rex
    lassign [plane_fit $us $vs $ws] rsl rdl
    dict set p eta $eta; dict set p rex $rex; dict set p rsl $rsl; dict set p rdl $rdl
    dict set p gout [mean $gouts]; dict set p cin [mean $cins]

    # followers alone
    set zf [cabs [at_low $data f fz]]; set af [cabs [at_low $data f fa]]
    dict set p gt [expr {(1 - $af)/$zf}]
    dict set p ref [expr {$zf/$af - $vt/[dict get $p itail]}]
    set cofs {}
    foreach {f z} [response $data f fz] {
        if {[in_band $f]} { lappend cofs [expr {[lindex [cinv $z] 1]/(2*$pi*$f)}] }
    }
    dict set p cof [mean $cofs]
    dict set p vout0 [get $data c15 vout]

    # the degeneration's, the diode nodes' and the outputs' capacitance, one at a time
    dict set p ce [log_search ge_cost 1e-15 1e-11]
    dict set p cd [log_search ai_cost 1e-15 1e-11]
    dict set p cout [log_search zo_cost 1e-15 1e-11]

    set at($temp) $p
    puts $log "$temp C: [join [lmap {name value} $p {format "%s %.5g" $name $value}] {, }]"
}

# one set with quadratic temperature coefficients about tnom, through the three points
set lo [lindex $temps 0]; set hi [lindex $temps end]
set d1 [expr {$lo - $tnom}]; set d3 [expr {$hi - $tnom}]
set card {}
foreach name [dict keys $at($tnom)] {
    set p0 [dict get $at($tnom) $name]
    set p1 [dict get $at($lo) $name]; set p3 [dict get $at($hi) $name]
    if {$name eq "gout"} {
        set r1 [expr {$p1 - $p0}]; set r3 [expr {$p3 - $p0}]
    } else {
        if {$p0 <= 0 || $p1 <= 0 || $p3 <= 0} { fail "$name is not positive at every temperature: $p1 $p0 $p3" }
        set r1 [expr {$p1/$p0 - 1}]; set r3 [expr {$p3/$p0 - 1}]
    }
    set tc2 [expr {($r3/$d3 - $r1/$d1)/($d3 - $d1)}]
    set tc1 [expr {$r1/$d1 - $tc2*$d1}]
    lappend card [format "%s=%.6g %s_tc1=%.6g %s_tc2=%.6g" $name $p0 $name $tc1 $name $tc2]
}
set table {}
for {set c 0} {$c < 16} {incr c} { lappend table "k$c=[lindex $k_table $c]" }
set text "* celsiusflat_vga model parameters at this corner, written by model/fit.tcl from its block runs\n"
append text ".model vga_model celsiusflat_vga\n+ [join $table { }]\n+ ne=$units_ie nb=$units_ib tnom=[expr {$tnom + 273.15}]\n"
foreach line $card { append text "+ $line\n" }
spit $out/model.spice $text
puts $log "\n$text"
close $log
puts "model fit: $out/model.spice"

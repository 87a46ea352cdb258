#!/usr/bin/env tclsh
# usage: tclsh model/fit.tcl OUTDIR   (from the project root, with SIGNOFF_HEADER and
# SIGNOFF_NETLIST set; writes OUTDIR/model.spice and OUTDIR/fit.log)

set root [pwd]
set temps {-40 27 125}
set fit_codes {0 8 15}
set tnom 27
set source_ohms 50
set load_farads 50e-15
set follower_source 200
set unit_nominal 50e-6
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
        set position [lsearch -exact [string tolower $fields] $model]
        lappend resistors [join [lreplace $fields $position $position ${model}_r] " "]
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

# decks at one temperature, each block in its own ngspice run, every result appended to
# blocks.txt as "dc NAME VALUE" or "ac FREQ WHERE NAME RE IM"
set header [slurp $env(SIGNOFF_HEADER)]
if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.]+)} $header -> vdd]} { fail "no .param vdd in $env(SIGNOFF_HEADER)" }
set cells "[slurp $out/cells.spice]\n[slurp $out/resistors.spice]\n"

proc echo_dc {name expr} { return "let x = $expr\necho \"dc $name \$&x\" >> blocks.txt\n" }

# ac results: vectors given as where name expression
proc echo_ac {vectors} {
    set d ""
    foreach {where name expr} $vectors { append d "let ${where}_$name = $expr\n" }
    append d "let n = length(frequency)\nlet j = 0\nwhile j < n\n  let f = real(frequency\[j\])\n"
    foreach {where name expr} $vectors {
        append d "  let xr = real(${where}_$name\[j\])\n  let xi = imag(${where}_$name\[j\])\n"
        append d "  echo \"ac \$&f $where $name \$&xr \$&xi\" >> blocks.txt\n"
    }
    append d "  let j = j + 1\nend\n"
}

# a bias block from the bench's 100 uA reference, with the fixture's starting guesses
proc bias {tag} {
    list "IREF$tag vcc iref$tag 100u\nXb$tag iref$tag vbn$tag vsw$tag vbb$tag vbf$tag vcc 0 vga_bias\n" \
        "v(iref$tag)=0.5 v(vbn$tag)=0.5 v(vsw$tag)=0.8 v(vbf$tag)=1.18"
}

# the load and the degeneration from the resistors alone; the followers alone, their gain
# (fa) and output impedance (fz)
proc deck_parts {} {
    global sweep
    lassign [bias a] da na
    lassign [bias z] dz nz
    set d "* load and degeneration\n"
    append d "VRC rvcc 0 {vdd}\nVRO rop 0 {vdd-0.7}\nVRP ribp 0 0.85\nVRN ribn 0 0.8\n"
    append d "Xr rinp rinn rop ron rie ribp ribn rix rvbb rvk rvcc 0 vga_core_r\n"
    # fed through about RL, since from an ideal source the first Newton steps overheated the
    # followers at fast_hot; fa is taken against the bases, fz with the bases held by 1 nF
    append d "* followers alone\n$da$dz"
    append d "VCFA vcfa 0 {vdd}\nVFA opa0 0 dc {vdd-0.7} ac 0.5\nVFAN ona0 0 dc {vdd-0.7} ac -0.5\n"
    append d "RFA opa0 opa $::follower_source\nRFAN ona0 ona $::follower_source\n"
    append d "Xfa opa ona outpa outna vbfa vcfa 0 vga_follower\n"
    append d "VCFZ vcfz 0 {vdd}\nVFZ opz0 0 dc {vdd-0.7}\nVFZN onz0 0 dc {vdd-0.7}\n"
    append d "RFZ opz0 opz $::follower_source\nRFZN onz0 onz $::follower_source\nCFZ opz 0 1n\nCFZN onz 0 1n\n"
    append d "IFZ 0 outpz dc 0 ac 0.5\nIFZN outnz 0 dc 0 ac 0.5\n"
    append d "Xfz opz onz outpz outnz vbfz vcfz 0 vga_follower\n"
    append d ".nodeset $na $nz v(outpa)=1 v(outna)=1 v(outpz)=1 v(outnz)=1\n"
    append d ".control\nset num_threads=1\nop\n"
    append d [echo_dc rl "0.7/abs(i(vro))"] [echo_dc rdeg "0.05/abs(i(vrp))"]
    append d [echo_dc vbef "v(opa) - v(outpa)"] [echo_dc itail "-i(vcfa)/2"]
    append d "ac dec 10 $sweep\n"
    append d [echo_ac {f fa "(v(outpa) - v(outna))/(v(opa) - v(ona))" f fz "v(outpz) - v(outnz)"}]
    append d ".endc\n"
}

# the core at code c, ideal tails at 50 uA a unit, its followers and its own bias
proc deck_core {c} {
    global k_table units_ie units_ib wire_loads probe source_ohms load_farads sweep
    set k [lindex $k_table $c]
    set ib [expr {($units_ib - $k)*$::unit_nominal}]
    set ie [expr {($units_ie + $k)*$::unit_nominal}]
    lassign [bias ""] db nb
    set d "* code $c: k = $k\n$db"
    append d "VCM cm 0 {vdd-0.85}\nVD vd 0 dc 0 ac 1\nESP sp cm vd 0 0.5\nESN sn cm vd 0 -0.5\n"
    append d "RSP sp pp $source_ohms noisy=0\nRSN sn pn $source_ohms noisy=0\nVBP pp inp 0\nVBN pn inn 0\n"
    # tails: ideal sinks that give way below 0.1 V, as a transistor would, since fixed
    # currents pulled the nodes far below ground in the solver's first steps (fast_hot)
    foreach {name node current} [list IB1 ibp [expr {$ib/2}] IB2 ibn [expr {$ib/2}] IE ie $ie IX ix $ib] {
        append d "B$name $node 0 I = $current*tanh(v($node)/0.05)\n"
    }
    append d "Xc inp inn op on ie ibp ibn ix vbb vbb vcc 0 vga_core\n"
    append d "VCF vcf 0 {vdd}\nXf op on outp outn vbf vcf 0 vga_follower\n"
    append d "CLP outp 0 $load_farads\nCLN outn 0 $load_farads\n"
    set i 0
    foreach {node value} $wire_loads { append d "CW[incr i] $node 0 $value\n" }
    # every unit's IB/2 half hangs on a tail, on or off: a capacitance akin to CE's
    set ctail [expr {($units_ib - $k)*$::c_on + $k*$::c_off}]
    append d "CTP ibp 0 $ctail\nCTN ibn 0 $ctail\n"
    # guesses one VBE (0.8 V) apart, since ideal tails drove the first Newton steps into a
    # thermal runaway at fast_hot
    set guess {}
    foreach {node drop} {inp 0.85 inn 0.85 ibp 1.65 ibn 1.65 xc.dp 0.8 xc.dn 0.8 ie 1.6 ix 1.6 op 0.7 on 0.7 outp 1.5 outn 1.5} {
        lappend guess "v($node)=[format %.3f [expr {$::vdd - $drop}]]"
    }
    append d ".nodeset $nb [join $guess]\n"
    append d ".control\nset num_threads=1\nop\n"
    foreach {name expr} [list \
            ib_dc "i(vbp) + i(vbn)" \
            ic_dc "i(v.xc$probe(qp).vam_qp) + i(v.xc$probe(qn).vam_qn)" \
            vie "v(ie)" vibp "v(ibp)" vibn "v(ibn)" vop "v(op)" vout "v(outp)"] {
        append d [echo_dc "c$c $name" $expr]
    }
    append d "ac dec 10 $sweep\n"
    append d [echo_ac [list \
            c$c vid "v(inp) - v(inn)" \
            c$c ib "i(vbp) - i(vbn)" \
            c$c iq "i(v.xc$probe(qp).vam_qp) - i(v.xc$probe(qn).vam_qn)" \
            c$c is "i(v.xc$probe(sp).vam_sp) - i(v.xc$probe(sn).vam_sn)" \
            c$c vod "v(op) - v(on)" \
            c$c vout "v(outp) - v(outn)"]]
    append d ".endc\n"
}

# two units from a bias block, held at the tails' voltages: one on IE, one on IB; their
# currents, and the capacitance of an IB/2 half's drain when on and when off
proc deck_units {vie vibp vibn} {
    lassign [bias ""] db nb
    set d "$db\nVON ton 0 {dvdd}\n"
    foreach unit {E B} t {ton 0} {
        append d "VIE$unit ie$unit 0 $vie\nVIBP$unit ibp$unit 0 dc $vibp ac 1\nVIBN$unit ibn$unit 0 $vibn\n"
        append d "Xu$unit $t ie$unit ibp$unit ibn$unit vbn vsw 0 vga_unit\n"
    }
    append d ".nodeset $nb\n"
    append d ".control\nset num_threads=1\nop\n"
    append d [echo_dc iue "abs(i(viee))"] [echo_dc iub "abs(i(vibpb)) + abs(i(vibnb))"]
    append d "ac lin 1 1g 1g\n"
    append d [echo_dc c_off "abs(imag(i(vibpe)))/(2*pi*1e9)"] [echo_dc c_on "abs(imag(i(vibpb)))/(2*pi*1e9)"]
    append d ".endc\n"
}

proc run_deck {dir name temp body} {
    global header cells root
    set deck "model fit, $name at $temp C; written by model/fit.tcl\n"
    append deck [regsub -line -all {^\.temp .*$} $header ".temp $temp"] \n $cells
    # gmin 1e-10: at the default the core's first steps ran away at fast_hot (as the design
    # notes record for mismatch samples of the gain bench)
    append deck "VCC vcc 0 {vdd}\n.option noopiter gmin=1e-10\n$body"
    spit $dir/$name.body.sp $deck
    if {[catch {exec bash $root/flow/nodesets.sh $dir/$name.body.sp} nodeset]} { fail "$name: no thermal nodes: $nodeset" }
    spit $dir/$name.sp "$deck$nodeset\n.end\n"
    if {[catch {exec bash $root/flow/run_ngspice.sh $dir/$name.sp} message]} { fail "$name at $temp C failed: $message" }
}

foreach temp $temps {
    set dir $out/t$temp
    file mkdir $dir
    file delete $dir/blocks.txt
    set guess [expr {$vdd - 1.65}]
    run_deck $dir tails $temp [deck_units [expr {$vdd - 1.6}] $guess $guess]
    set tails [read_blocks $dir/blocks.txt]
    set c_on [get $tails c_on]; set c_off [get $tails c_off]
    file delete $dir/blocks.txt
    run_deck $dir parts $temp [deck_parts]
    foreach c $fit_codes { run_deck $dir core$c $temp [deck_core $c] }
    set tails [read_blocks $dir/blocks.txt]
    run_deck $dir units $temp [deck_units [get $tails c8 vie] [get $tails c8 vibp] [get $tails c8 vibn]]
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

# log |model/measured| over the band, codes 0, 8 and 15; model is a command prefix
# taking the code and the angular frequency. The measured ratios are kept for the
# temperature in hand, since the searches call this thousands of times.
proc residuals {data numerator denominator scale model} {
    set key [list $numerator $denominator]
    if {![info exists ::measured($key)]} {
        set points {}
        foreach c $::fit_codes {
            set den [response $data c$c $denominator]
            foreach {f y} [response $data c$c $numerator] {
                if {[in_band $f]} { lappend points $c [expr {2*$::pi*$f}] [cabs [c/ $y [dict get $den $f]]] }
            }
        }
        set ::measured($key) $points
    }
    lmap {c w meas} $::measured($key) { expr {log([{*}$model $c $w]/($scale*$meas))} }
}
proc misfit {args} {
    set err 0
    foreach r [residuals {*}$args] { set err [expr {$err + $r*$r}] }
    return $err
}

# the model's emitter current over the input, its current gain, its output impedance
proc ge_model {p vt ib c w} {
    set rdeg [dict get $p rdeg]
    set rs [expr {[dict get $p eta]*2*$vt/[dict get $ib $c] + [dict get $p rex]}]
    set zd [c/ [list $rdeg 0] [list 1 [expr {$w*$rdeg*[dict get $p ce]}]]]
    expr {2*[cabs [cinv [c+ [list [expr {2*$rs}] 0] $zd]]]}
}
proc zo_complex {p w} {
    cinv [list [expr {1/[dict get $p rl] + [dict get $p gout]}] [expr {$w*[dict get $p cout]}]]
}
proc zo_model {p c w} { cabs [zo_complex $p $w] }

# the diode node takes -jw cn V(od) from the neutralisation, and V(od) = zo gs V(d)
proc ai_model {p vt ib ie c w} {
    set gd [expr {1/($vt/([dict get $ib $c]/2) + [dict get $p rdl])}]
    set gs [expr {1/($vt/([dict get $ie $c]/2) + [dict get $p rsl])}]
    set yn [c* [list 0 [expr {-$w*[dict get $p cn]*$gs}]] [zo_complex $p $w]]
    expr {$gs/[cabs [c+ [list $gd [expr {$w*[dict get $p cd]}]] $yn]]}
}
proc af_model {p vt w} {
    set gf [expr {1/($vt/[dict get $p itail] + [dict get $p ref])}]
    expr {$gf/hypot($gf + [dict get $p gt], $w*($::load_farads + [dict get $p cof]))}
}
proc h_model {p vt ib ie c w} {
    expr {[ge_model $p $vt $ib $c $w]*[ai_model $p $vt $ib $ie $c $w]*[zo_model $p $c $w]*[af_model $p $vt $w]}
}

# costs of one capacitance, the others held, at the temperature in hand
proc ge_cost {ce} {
    upvar #0 p p vt vt ib ib data data alpha alpha
    misfit $data iq vid [expr {1/$alpha}] [list ge_model [dict replace $p ce $ce] $vt $ib]
}
# cd and cn together by Gauss-Newton on the current gain's log misfit, in units of
# 100 fF and 10 fF, with the step halved until the misfit falls
proc ai_residuals {x} {
    upvar #0 p p vt vt ib ib ie ie data data alpha alpha
    lassign $x cd cn
    residuals $data is iq $alpha [list ai_model [dict replace $p cd [expr {$cd*1e-13}] cn [expr {$cn*1e-14}]] $vt $ib $ie]
}
proc sum_squares {r} { tcl::mathop::+ {*}[lmap v $r { expr {$v*$v} }] }
proc fit_cd_cn {} {
    set x {3 0}
    set r [ai_residuals $x]
    set cost [sum_squares $r]
    for {set i 0} {$i < 40} {incr i} {
        set columns {}
        foreach k {0 1} {
            set step [lreplace $x $k $k [expr {[lindex $x $k] + 1e-4}]]
            lappend columns [lmap a [ai_residuals $step] b $r { expr {($a - $b)/1e-4} }]
        }
        lassign $columns j0 j1
        set a00 0; set a01 0; set a11 0; set g0 0; set g1 0
        foreach u $j0 v $j1 e $r {
            set a00 [expr {$a00 + $u*$u}]; set a01 [expr {$a01 + $u*$v}]; set a11 [expr {$a11 + $v*$v}]
            set g0 [expr {$g0 - $u*$e}]; set g1 [expr {$g1 - $v*$e}]
        }
        set det [expr {$a00*$a11 - $a01*$a01}]
        set d0 [expr {($g0*$a11 - $g1*$a01)/$det}]; set d1 [expr {($g1*$a00 - $g0*$a01)/$det}]
        for {set h 1.0} {$h > 1e-3} {set h [expr {$h/2}]} {
            set trial [list [expr {[lindex $x 0] + $h*$d0}] [expr {[lindex $x 1] + $h*$d1}]]
            if {[lindex $trial 0] <= 0} continue
            set rt [ai_residuals $trial]
            if {[sum_squares $rt] < $cost} break
        }
        if {$h <= 1e-3} break
        set done [expr {abs($h*$d0) < 1e-6 && abs($h*$d1) < 1e-6}]
        set x $trial; set r $rt; set cost [sum_squares $r]
        if {$done} break
    }
    lassign $x cd cn
    if {$cd < 0.01 || $cd > 100} { fail "the fit of the diode nodes' capacitance left its range ([format %.3g [expr {$cd*1e-13}]] F)" }
    if {abs($cn) > 100} { fail "the fit of the neutralisation left its range ([format %.3g [expr {$cn*1e-14}]] F)" }
    list [expr {$cd*1e-13}] [expr {$cn*1e-14}]
}
proc zo_cost {cout} {
    upvar #0 p p data data
    misfit $data vod is 1 [list zo_model [dict replace $p cout $cout]]
}
# the whole response's misfit at a few frequencies, in dB, for the log
proc h_table {p vt ib ie data} {
    set out {}
    foreach c $::fit_codes {
        set vid [response $data c$c vid]
        foreach {f y} [response $data c$c vout] {
            if {abs(log10($f/1e9)) > 0.02 && abs(log10($f/4e9)) > 0.02 && abs(log10($f/8e9)) > 0.02} continue
            set meas [cabs [c/ $y [dict get $vid $f]]]
            lappend out [format "code %d %.1f GHz %+.2f dB" $c [expr {$f/1e9}] \
                [expr {20*log10([h_model $p $vt $ib $ie $c [expr {2*$::pi*$f}]]/$meas)}]]
        }
    }
    join $out ", "
}

set log [open $out/fit.log w]
foreach temp $temps {
    set data [read_blocks $out/t$temp/blocks.txt]
    array unset measured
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
        dict set ib $c [expr {($units_ib - $k)*$::unit_nominal}]
        dict set ie $c [expr {($units_ie + $k)*$::unit_nominal}]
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

    # the degeneration's and the outputs' capacitance, then the diode nodes' with the
    # neutralisation, whose current gain depends on the output impedance
    dict set p ce [log_search ge_cost 1e-15 1e-11]
    dict set p cout [log_search zo_cost 1e-15 1e-11]
    lassign [fit_cd_cn] cd cn
    dict set p cd $cd; dict set p cn $cn
    puts $log "$temp C, the model's whole response against the blocks': [h_table $p $vt $ib $ie $data]"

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
    if {$name in {gout cn}} {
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

# The TIA sizer's layout passes: each design drawn by layout/tia.tcl, extracted for capacitance in the generator's own Magic session, and folded into the half circuit.
package require md5

namespace eval bharal::size {
    # Layout passes of one sizing, by count. Each pass draws the last search's design and a twin
    # one finger step wider in every signal device, fits the wiring from the two extractions, and
    # searches again with it.
    variable layout_passes 4

    # Each node of the half circuit as the nets of its two sides, this side first. The sizer names
    # XN, XP and the tails from the devices around them, since the layout labels only its ports.
    variable sides {in {INP INN} x {XN XP} y {OUTP OUTN}}

    # The devices on each node of the half circuit, whose widths carry the fitted capacitance per um.
    variable node_devices {in {M1} x {M1 M3 M6} y {M3 M5}}

    # The finger step of each signal device, as layout/tia.tcl draws it.
    variable finger_steps {M1 4 M2 4 M3 2 M4 2 M5 1 M6 1}

    # A length, of a transistor or a resistor, counts as moved when it moves by more than this
    # fraction, and a resistor's width when it moves by more than one 0.5 um step of the loads' grid.
    variable length_move 0.05

    # The wiring of the current pass, fitted from its extraction, or empty for the fixed estimate.
    # The prediction check sets it to {elements LIST}, the capacitors that a params file writes.
    variable layout_model ""

    # Drawings of one sizing: made by Magic, and found in the cache.
    variable drawings {drawn 0 cached 0 seconds 0.0}
}

# DRAWING AND EXTRACTION
# The design's C-only netlist, in its folder under build/size/layout with its layout.
proc bharal::size::draw {instances} {
    variable drawings
    set text [bharal::size::instances_text $instances]
    set generator [file join $bharal::root layout tia.tcl]
    set folder [bharal::size::drawing_folder $instances]
    set netlist [file join $folder tia_c.spice]
    if {[file exists [file join $folder done]]} {
        dict incr drawings cached
        return $netlist
    }
    if {[auto_execok magic] eq ""} {
        error "size: Magic is not on the path, and the layout passes need it (or size with --no-layout)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "size: PDK_ROOT is not set, and the layout passes need the kit's Magic set-up"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        error "size: cannot read the kit's Magic set-up $rc"
    }
    file delete -force $folder
    file mkdir $folder
    set params [file join $folder params.tcl]
    set channel [open $params w]
    puts -nonewline $channel $text
    close $channel
    set start [clock milliseconds]
    set log [file join $folder magic.log]
    set failed [catch {exec env TIA_PARAMS=$params TIA_GDS=[file join $folder tia.gds] TIA_EXTRACT=$folder \
        magic -dnull -noconsole -rcfile $rc $generator >& $log < /dev/null}]
    dict set drawings seconds [expr {[dict get $drawings seconds] + ([clock milliseconds] - $start) / 1000.0}]
    if {$failed || ![file exists $netlist]} {
        set said [lsearch -all -inline [split [bharal::params::slurp $log] \n] {layout/tia.tcl: *}]
        set reason [expr {[llength $said] > 0 ? [lindex $said 0] : "no netlist, see $log"}]
        error "size: the layout generator failed: $reason"
    }
    close [open [file join $folder done] w]
    dict incr drawings drawn
    return $netlist
}

# The folder of a design's drawing, named by the MD5 sum of the parameter file that the generator
# reads and of the generator itself, so that a design drawn before is not drawn again and an
# edited generator draws anew.
proc bharal::size::drawing_folder {instances} {
    set generator [file join $bharal::root layout tia.tcl]
    set key [md5::md5 -hex [bharal::size::instances_text $instances][bharal::params::slurp $generator]]
    return [file join $bharal::root build size layout [string tolower $key]]
}

# The parameter file that the generator reads: the instances alone.
proc bharal::size::instances_text {instances} {
    set lines [list "# Written by the TIA sizer for one layout pass." "set instances \{"]
    dict for {name values} $instances {
        lappend lines "    $name {$values}"
    }
    lappend lines "\}" ""
    return [join $lines \n]
}

# READING THE EXTRACTION
# The devices, the capacitors and the named nets of Magic's flat netlist. Every line must be a
# comment, the subcircuit's start or end, a device of the kit or a capacitor, and XN, XP and the
# three tails must each be found once from the devices around them.
proc bharal::size::read_extraction {path} {
    if {![file readable $path]} {
        error "size: cannot read the extraction $path"
    }
    set lines {}
    set number 0
    foreach line [split [bharal::params::slurp $path] \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    set ports {}
    set transistors {}
    set capacitors {}
    foreach entry $lines {
        lassign $entry number line
        regsub {\s*\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp -nocase {^\.ends} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            set ports [lrange $words 2 end]
            continue
        }
        switch -regexp -- [lindex $words 0] {
            {^[Cc]} {
                if {[llength $words] != 4} {
                    error "size: $path line $number is not a capacitor of two nets: $line"
                }
                lassign $words - a b value
                lappend capacitors [list $a $b [bharal::size::farads $value $path $number]]
            }
            {^[Xx]} {
                if {[llength $words] >= 6 && [lindex $words 5] in {sg13_lv_nmos sg13_lv_pmos}} {
                    lappend transistors [list [lindex $words 5] {*}[lrange $words 1 4]]
                } elseif {!([llength $words] >= 5 && [lindex $words 4] eq "rppd") && !([llength $words] >= 4 && [lindex $words 3] eq "cap_cmim")} {
                    error "size: $path line $number is no device that the sizer knows: $line"
                }
            }
            default {
                error "size: $path line $number is not a line of Magic's netlist that the sizer reads: $line"
            }
        }
    }
    foreach port {INP INN OUTP OUTN VSS} {
        if {$port ni $ports} {
            error "size: the extraction $path has no port $port"
        }
    }

    # NETS FROM THEIR DEVICES
    # The input pair's gates are the inputs, the core pair's are the X nodes and the feedback
    # pair's the outputs. Each pair's shared terminal is its tail, and the other terminals are its
    # drains: XN under INP, OUTP under XN and XN under OUTN, as the schematic draws them.
    set nets [dict create]
    lassign [bharal::size::pair $transistors INP INN $path] tail1 xn xp
    dict set nets TAIL1 $tail1
    dict set nets XN $xn
    dict set nets XP $xp
    lassign [bharal::size::pair $transistors $xn $xp $path] tail2 outp outn
    if {$outp ne "OUTP" || $outn ne "OUTN"} {
        error "size: the extraction $path has the core pair's drains on $outp and $outn, not on OUTP and OUTN"
    }
    dict set nets TAIL2 $tail2
    lassign [bharal::size::pair $transistors OUTN OUTP $path] tail3 under_outn under_outp
    if {$under_outn ne $xn || $under_outp ne $xp} {
        error "size: the extraction $path has the feedback pair's drains on $under_outn and $under_outp, not on X"
    }
    dict set nets TAIL3 $tail3
    set gates [lsort -unique [lmap device $transistors {
        lassign $device model drain gate source
        expr {$model eq "sg13_lv_nmos" && "VSS" in [list $drain $source] && $tail1 in [list $drain $source] ? $gate : [continue]}
    }]]
    if {[llength $gates] != 1} {
        error "size: the extraction $path has [llength $gates] gates on the input pair's tail, not the one net VBN"
    }
    dict set nets VBN [lindex $gates 0]
    set names [dict create]
    dict for {name net} $nets {
        dict set names $net $name
    }
    set capacitors [lmap capacitor $capacitors {
        lassign $capacitor a b value
        list [expr {[dict exists $names $a] ? [dict get $names $a] : $a}] [expr {[dict exists $names $b] ? [dict get $names $b] : $b}] $value
    }]
    return [dict create path $path nets $nets capacitors $capacitors ports $ports]
}

# One pair of NMOS by its gates: the net that both halves share, and each half's other net.
proc bharal::size::pair {transistors gate other path} {
    foreach net [list $gate $other] {
        set ends {}
        foreach device $transistors {
            lassign $device model drain control source
            if {$model eq "sg13_lv_nmos" && $control eq $net} {
                lappend ends $drain $source
            }
        }
        if {[llength $ends] == 0} {
            error "size: the extraction $path has no device gated by $net, so a net of the signal path is missing"
        }
        dict set terminals $net [lsort -unique $ends]
    }
    set shared [lmap net [dict get $terminals $gate] {expr {$net in [dict get $terminals $other] ? $net : [continue]}}]
    if {[llength $shared] != 1} {
        error "size: the devices gated by $gate and $other in the extraction $path share [llength $shared] nets, not one tail"
    }
    set result [list [lindex $shared 0]]
    foreach net [list $gate $other] {
        set rest [lsearch -all -inline -not -exact [dict get $terminals $net] [lindex $shared 0]]
        if {[llength $rest] != 1} {
            error "size: the devices gated by $net in the extraction $path reach [llength $rest] nets besides their tail, not one drain"
        }
        lappend result [lindex $rest 0]
    }
    return $result
}

# A value of Magic's netlist in F, with or without its unit's prefix.
proc bharal::size::farads {text path number} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)[Ff]?$} $text -> mantissa prefix]
            || ![string is double -strict $mantissa]} {
        error "size: $path line $number has the capacitance $text, which is not a number"
    }
    set exponent [dict get {a -18 f -15 p -12 n -9 u -6 {} 0} $prefix]
    if {[string first e [string tolower $mantissa]] >= 0} {
        return [expr {$mantissa * 10.0 ** $exponent}]
    }
    return [expr {double("${mantissa}e$exponent")}]
}

# The extraction with the nets named as the schematic names them, for the benches. Each MOS device
# takes pre_layout=0, as signoff's extracted netlist does, since the kit's pre-layout default adds
# gate overlap and fringe for the wiring that the extraction holds itself. A net that reaches no
# device or port, a piece of metal that the generator leaves unconnected, holds only capacitors,
# which leave the operating point singular. We tie each such net to VSS through 1 TOhm, which
# keeps its capacitive coupling.
proc bharal::size::named_netlist {extraction path} {
    set map {}
    dict for {name net} [dict get $extraction nets] {
        lappend map $net $name
    }
    set lines {}
    set wired [dict create]
    set floating {}
    foreach net [dict get $extraction ports] {
        dict set wired $net 1
    }
    foreach line [split [bharal::params::slurp [dict get $extraction path]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt$} [lindex $words 0]]} {
            lset words 1 tia
        } else {
            set words [lmap word $words {expr {[dict exists $map $word] ? [dict get $map $word] : $word}}]
        }
        if {[regexp {^[Xx]} [lindex $words 0]]} {
            if {[lsearch -regexp $words {^sg13_lv_[np]mos$}] >= 0} {
                lappend words pre_layout=0
            }
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word]} {
                    break
                }
                dict set wired $word 1
            }
        }
        if {[regexp {^[Cc]} [lindex $words 0]]} {
            lappend floating {*}[lrange $words 1 2]
        }
        lappend lines [join $words]
    }
    set ties {}
    foreach net [lsort -unique $floating] {
        if {![dict exists $wired $net] && $net ne "0"} {
            lappend ties "Rfloating[llength $ties] $net VSS 1e12"
        }
    }
    set end [lsearch -regexp $lines {^\.ends}]
    if {$end < 0} {
        error "size: the extraction [dict get $extraction path] has no .ends"
    }
    set lines [linsert $lines $end {*}$ties]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# FOLDING INTO THE HALF CIRCUIT
# Each capacitor between two nets becomes a capacitor of the half circuit, averaged over the two
# sides: to ground where one net is neither an input, an X node nor an output (the tails and the
# supplies are AC ground in differential mode), a coupling where both are, and twice its value to
# ground where it joins a node to its own partner. Returns ground, a dict of node to F, and
# couplings, a dict of {node reference} to F, with the node on this side.
proc bharal::size::fold {capacitors} {
    variable sides
    set ground [dict create in 0.0 x 0.0 y 0.0]
    set couplings [dict create]
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        set first [bharal::size::reference $a]
        set second [bharal::size::reference $b]
        if {$first eq "0" && $second eq "0"} {
            continue
        }
        if {$first eq "0" || $second eq "0"} {
            set node [string trimleft [expr {$first eq "0" ? $second : $first}] -]
            dict set ground $node [expr {[dict get $ground $node] + $value / 2}]
            continue
        }
        if {[string trimleft $first -] eq [string trimleft $second -]} {
            set node [string trimleft $first -]
            dict set ground $node [expr {[dict get $ground $node] + 2 * $value}]
            continue
        }

        # Seen from this side, a capacitor of the other side's first net is its mirror.
        if {[string index $first 0] eq "-"} {
            set first [string range $first 1 end]
            set second [expr {[string index $second 0] eq "-" ? [string range $second 1 end] : "-$second"}]
        }
        set names [dict keys $sides]
        if {[lsearch $names $first] > [lsearch $names [string trimleft $second -]]} {
            set sign [expr {[string index $second 0] eq "-" ? "-" : ""}]
            lassign [list [string trimleft $second -] $sign$first] first second
        }
        set key [list $first $second]
        set sum [expr {[dict exists $couplings $key] ? [dict get $couplings $key] : 0.0}]
        dict set couplings $key [expr {$sum + $value / 2}]
    }
    return [dict create ground $ground couplings $couplings]
}

# A net as a node reference of the half circuit: in, x or y on this side, -in, -x or -y on the
# other, and 0 for every other net.
proc bharal::size::reference {net} {
    variable sides
    dict for {node names} $sides {
        if {$net eq [lindex $names 0]} {
            return $node
        }
        if {$net eq [lindex $names 1]} {
            return -$node
        }
    }
    return 0
}

# The widths of the devices on each node of the half circuit, in um.
proc bharal::size::node_widths {instances} {
    variable node_devices
    return [dict map {node devices} $node_devices {
        set sum 0.0
        foreach device $devices {
            set sum [expr {$sum + [dict get $instances $device w]}]
        }
        set sum
    }]
}

# The design with every signal device one finger step wider, at the same finger width.
proc bharal::size::twin {instances} {
    variable finger_steps
    set twin $instances
    dict for {name step} $finger_steps {
        set values [dict get $instances $name]
        set ng [expr {[dict get $values ng] + $step}]
        set w [bharal::tables::number [expr {double([dict get $values w]) / [dict get $values ng] * $ng}]]
        dict set twin $name [dict replace $values w $w ng $ng]
    }
    return $twin
}

# THE FIT
# Capacitance per um of the devices on each node plus a wire part, from the design's extraction and
# its twin's: the slope between the two, and the rest at the design. A slope below zero, which the
# floorplan's steps can give, counts as zero, and a rest below zero puts all of it in the slope.
# The couplings are the design's own.
proc bharal::size::fit {folded twinFolded widths twinWidths} {
    set nodes [dict create]
    dict for {node capacitance} [dict get $folded ground] {
        set width [dict get $widths $node]
        set change [expr {[dict get $twinWidths $node] - $width}]
        if {$change <= 0} {
            error "size: the twin is not wider than the design at $node"
        }
        set slope [expr {max(0.0, ([dict get $twinFolded ground $node] - $capacitance) / $change)}]
        set wire [expr {$capacitance - $slope * $width}]
        if {$wire < 0} {
            set slope [expr {$capacitance / $width}]
            set wire 0.0
        }
        dict set nodes $node [dict create per_um $slope wire $wire extracted $capacitance width $width]
    }
    return [dict create nodes $nodes couplings [dict get $folded couplings]]
}

# WIRING OF THE HALF CIRCUIT
# The capacitors that the layout adds to the half circuit of a design: the fit of the current pass
# at the design's widths, or the fixed estimate where there is no fit.
proc bharal::size::wiring {instances} {
    variable layout_model
    variable wiring_capacitance
    set elements {}
    if {$layout_model eq ""} {
        dict for {node capacitance} $wiring_capacitance {
            lappend elements [list capacitor wiring.$node $node 0 $capacitance]
        }
        return $elements
    }
    if {[dict exists $layout_model elements]} {
        return [dict get $layout_model elements]
    }
    set widths [bharal::size::node_widths $instances]
    dict for {node fitted} [dict get $layout_model nodes] {
        set capacitance [expr {[dict get $fitted wire] + [dict get $fitted per_um] * [dict get $widths $node]}]
        lappend elements [list capacitor wiring.$node $node 0 $capacitance]
    }
    dict for {key capacitance} [dict get $layout_model couplings] {
        lassign $key a b
        lappend elements [list capacitor coupling.$a.$b $a $b $capacitance]
    }
    return $elements
}

# ONE LAYOUT PASS
# The design and its twin drawn and extracted, and the fit from the two. A generator that fails
# refuses the sizing with the pass.
proc bharal::size::layout_fit {instances pass} {
    foreach {name design} [list design $instances twin [bharal::size::twin $instances]] {
        if {[catch {bharal::size::draw $design} netlist]} {
            if {[string match "size: the layout generator failed*" $netlist]} {
                error [format "size: refused, in layout pass %d the %s: %s" $pass \
                    [expr {$name eq "design" ? "design's layout failed" : "twin one finger step wider failed"}] \
                    [string range $netlist 6 end]]
            }
            error $netlist
        }
        set extraction [bharal::size::read_extraction $netlist]
        dict set folded $name [bharal::size::fold [dict get $extraction capacitors]]
        dict set extractions $name $extraction
    }
    set model [bharal::size::fit [dict get $folded design] [dict get $folded twin] \
        [bharal::size::node_widths $instances] [bharal::size::node_widths [bharal::size::twin $instances]]]
    return [dict create model $model extraction [dict get $extractions design]]
}

# MOVES BETWEEN PASSES
# Each size that moved by more than one finger step of its device's width, one width step of a
# resistor, or the length_move fraction of a length, as text.
proc bharal::size::moved {before after} {
    variable finger_steps
    variable length_move
    set moves {}
    dict for {name values} $before {
        set now [dict get $after $name]
        switch -- [dict get $values model] {
            sg13_lv_nmos - sg13_lv_pmos {
                set step [expr {[dict exists $finger_steps $name] ? [dict get $finger_steps $name] : 1}]
                set finger [expr {double([dict get $values w]) / [dict get $values ng]}]
                if {abs([dict get $now w] - [dict get $values w]) > $step * $finger + 1e-9 \
                        || abs([dict get $now l] - [dict get $values l]) > $length_move * [dict get $values l] + 1e-9} {
                    lappend moves [format "%s from %s/%s to %s/%s um" $name [dict get $values w] [dict get $values l] [dict get $now w] [dict get $now l]]
                }
            }
            rppd {
                if {abs([dict get $now w] - [dict get $values w]) > 0.5 + 1e-9 \
                        || abs([dict get $now l] - [dict get $values l]) > $length_move * [dict get $values l] + 1e-9} {
                    lappend moves [format "%s from %s x %s to %s x %s um" $name [dict get $values w] [dict get $values l] [dict get $now w] [dict get $now l]]
                }
            }
        }
    }
    return $moves
}

# THE PASSES
# A first search with the fixed estimate, then passes that each fold the last design's layout in
# and search again, until no size moves by more than a step. A sizing whose passes do not settle
# within the count refuses. The final fit is the settled design's own.
proc bharal::size::size_layout {limits tables cin} {
    variable layout_passes
    variable layout_model
    set layout_model ""
    set sized [bharal::size::first $limits $tables $cin]
    set walk [dict get $sized walk]
    set passes {}
    set settled 0
    for {set pass 1} {$pass <= $layout_passes} {incr pass} {
        set fitted [bharal::size::layout_fit [dict get $sized instances] $pass]
        set layout_model [dict get $fitted model]
        set next [bharal::size::size $limits $tables $cin [dict get $sized choices]]
        set moves [bharal::size::moved [dict get $sized instances] [dict get $next instances]]
        lappend passes [dict create pass $pass model $layout_model moves $moves \
            supply [bharal::size::worst_figure [dict get $next rows] supply_current]]
        set sized $next
        if {[llength $moves] == 0} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error [format "size: refused, the layout passes did not settle in %d passes: in the last %s" $layout_passes [join $moves {, }]]
    }

    # FINAL FIT
    set fitted [bharal::size::layout_fit [dict get $sized instances] final]
    set layout_model [dict get $fitted model]
    set final [bharal::size::final $limits $tables $cin [dict get $sized instances] [dict get $fitted extraction]]
    return [dict merge $sized $final [dict create passes $passes model $layout_model walk $walk]]
}

proc bharal::size::worst_figure {rows name} {
    foreach row $rows {
        if {[dict get $row row] eq $name} {
            return [dict get $row worst]
        }
    }
    return ""
}

# FINAL ACCEPTANCE
# The predictions at every point with the settled design's own fit, and the ac bench on its
# extraction at the points of most peaking, whose figures stand for the half circuit's there. A
# binding row short of its margin refuses. Returns the predictions, rows, headroom and benches.
proc bharal::size::final {limits tables cin instances extraction} {
    set formed [bharal::size::formed $instances $tables $limits $cin]
    if {[llength [dict get $formed unformed]] > 0} {
        error "size: refused, at the final layout pass [join [lmap problem [dict get $formed unformed] {lindex $problem 1}] {; }]"
    }
    set predictions [dict get $formed predictions]
    set benched [bharal::size::bench_extraction $extraction $limits $cin]
    dict for {point figures} $benched {
        dict set predictions $point extracted $figures
    }
    set rows [bharal::size::acceptance $predictions $limits]
    bharal::size::refuse_rows $rows "at the final layout pass, "
    return [dict create predictions $predictions rows $rows benched $benched \
        headroom [bharal::size::headroom $predictions $limits]]
}

# The points of most peaking: the slow and the low corner at the coldest temperature.
proc bharal::size::peaking_points {limits} {
    set cold [lindex [dict get $limits temps] 0]
    return [lsort -unique [list [list [lindex [bharal::size::extreme $limits slow] 0] $cold] \
        [list [lindex [bharal::size::extreme $limits low] 0] $cold]]]
}

# The ac bench on the extraction with its nets named, at the points of most peaking, side by side.
# A run that fails, or prints no figure that the acceptance reads, stops the sizer.
proc bharal::size::bench_extraction {extraction limits cin} {
    set folder [file dirname [dict get $extraction path]]
    set netlist [bharal::size::named_netlist $extraction [file join $folder tia_named.spice]]
    set decks [bharal::predict::decks [expr {$cin * 1e12}]]
    set points [bharal::size::peaking_points $limits]
    try {
        set runs [lmap point $points {
            lassign $point corner temp
            list [dict get $decks ac] $netlist [list -corner $corner -temp $temp -seed 1 -vdd [dict get $limits corners $corner vdd]]
        }]
        set results [bharal::spice::run_side_by_side $runs [llength $runs]]
    } finally {
        bharal::predict::remove_copies $decks
    }
    set benched [dict create]
    foreach point $points result $results {
        lassign $result status values
        if {$status ne "ok"} {
            error "size: the ac bench on the extraction at [join $point {, }] C failed: $values"
        }
        foreach figure {zt_kohm bw_mhz peaking_db idd_ma} {
            if {![dict exists $values $figure]} {
                error "size: the ac bench on the extraction at [join $point {, }] C printed no $figure"
            }
            dict set benched $point $figure [dict get $values $figure]
        }
    }
    return $benched
}

# PRINTED REPORT OF THE PASSES
proc bharal::size::layout_report {sized} {
    puts ""
    puts "Layout passes, each fitting the wiring from the last design's C-only extraction and its twin's:"
    puts ""
    puts "| pass | in (fF) | X (fF) | output (fF) | supply at its worst (mA) | sizes moved by more than a step |"
    puts "|---|---|---|---|---|---|"
    foreach pass [dict get $sized passes] {
        set nodes [dict get $pass model nodes]
        puts [format "| %d | %.1f | %.1f | %.1f | %.4g | %s |" [dict get $pass pass] \
            {*}[lmap node {in x y} {expr {[dict get $nodes $node extracted] * 1e15}}] \
            [dict get $pass supply] [expr {[llength [dict get $pass moves]] ? [join [dict get $pass moves] {, }] : "none"}]]
    }
    puts ""
    puts "Final fit at the sized design, to ground on each side (partner couplings as twice their value):"
    puts ""
    puts "| node | extracted (fF) | per um of its devices (fF/um) | wire part (fF) | device width (um) |"
    puts "|---|---|---|---|---|"
    dict for {node fitted} [dict get $sized model nodes] {
        puts [format "| %s | %.2f | %.3f | %.2f | %.4g |" $node [expr {[dict get $fitted extracted] * 1e15}] \
            [expr {[dict get $fitted per_um] * 1e15}] [expr {[dict get $fitted wire] * 1e15}] [dict get $fitted width]]
    }
    puts ""
    puts "Couplings of the half circuit (fF): [join [lmap {key value} [dict get $sized model couplings] {format "%s to %s %.2f" {*}$key [expr {$value * 1e15}]}] {, }]"
    puts ""
    puts "The ac bench on the sizer's extraction against the half circuit with the fitted wiring:"
    puts ""
    puts "| point | transimpedance (kOhm) predicted, bench | bandwidth (MHz) predicted, bench | peaking (dB) predicted, bench |"
    puts "|---|---|---|---|"
    dict for {point bench} [dict get $sized benched] {
        set predicted [dict get $sized predictions $point layout]
        puts [format "| %s, %s C | %.4g, %.4g | %.4g, %.4g | %.3f, %.3f |" {*}$point \
            [dict get $predicted zt_kohm] [dict get $bench zt_kohm] [dict get $predicted bw_mhz] [dict get $bench bw_mhz] \
            [dict get $predicted peaking_db] [dict get $bench peaking_db]]
    }
}

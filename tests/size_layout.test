# The sizer's layout passes without Magic: reading an extraction, folding it into the half circuit, the fit, the moves and the passes' count.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval size_layout_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable small [file join $cases extraction_small.spice]
    variable scratch [bharal::test_folder size_layout]
    variable design [dict get [bharal::params::read [file join $bharal::root designs tia params.tcl]] instances]
    file delete -force $scratch
    file mkdir $scratch
}

# The small extraction with one line changed or left out, in the scratch folder.
proc size_layout_test::edited {name pattern replacement} {
    variable small
    variable scratch
    set text [bharal::params::slurp $small]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "size_layout_test: $pattern is not in $small"
    }
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Values in fF to two decimals, for the results.
proc size_layout_test::femto {values} {
    return [dict map {key value} $values {format %.2f [expr {$value * 1e15}]}]
}

# Runs SCRIPT with the procs of REPLACEMENTS, {name arguments body ...}, in place of the sizer's.
proc size_layout_test::with {replacements script} {
    set saved {}
    foreach {name arguments body} $replacements {
        set name ::$name
        rename $name ${name}_saved
        proc $name $arguments $body
        lappend saved $name
    }
    try {
        return [uplevel 1 $script]
    } finally {
        foreach name $saved {
            rename $name {}
            rename ${name}_saved $name
        }
    }
}

# READING THE EXTRACTION
test size-layout-read-1 {the nets of the signal path are named from the devices around them} -body {
    dict get [bharal::size::read_extraction $size_layout_test::small] nets
} -result {TAIL1 a_3# XN a_1# XP a_2# TAIL2 a_4# TAIL3 a_5# VBN a_6#}

test size-layout-read-2 {the capacitors carry the named nets and their values in F} -body {
    lrange [bharal::size::read_extraction $size_layout_test::small] 5 5
} -result {{{XN VSS 1e-14} {XP VSS 1.2e-14} {XN OUTP 2e-15} {OUTN XP 2.4e-15} {XN XP 3e-15} {INP XN 1e-15} {XP INN 1.2e-15} {XN OUTN 5e-16} {OUTP XP 7e-16} {a_7# XN 1e-16} {a_7# VSS 1e-15} {TAIL1 XN 4e-15} {TAIL1 XP 4e-15} {INP VSS 5e-15} {INN VSS 5e-15} {OUTP VSS 6e-15} {OUTN VSS 6e-15}}}

test size-layout-read-missing-net {an extraction without the device gated by INN lacks XP and fails} -body {
    bharal::size::read_extraction [size_layout_test::edited no_inn {^X1 .*$} {}]
} -returnCodes error -match glob -result {size: the extraction *no_inn.spice has no device gated by INN, so a net of the signal path is missing}

test size-layout-read-swapped-core {a core pair whose drains are not the outputs fails} -body {
    bharal::size::read_extraction [size_layout_test::edited swapped {^X2 OUTP a_1# a_4#} {X2 OUTN a_1# a_4#}]
} -returnCodes error -match glob -result {size: the devices gated by a_1# and a_2# in the extraction *swapped.spice share 2 nets, not one tail}

test size-layout-read-garbled-value {a capacitance that is not a number fails with its line} -body {
    bharal::size::read_extraction [size_layout_test::edited garbled {^C5 INP a_1# 1f$} {C5 INP a_1# 1q}]
} -returnCodes error -match glob -result {size: *garbled.spice line 25 has the capacitance 1q, which is not a number}

test size-layout-read-unknown-line {a line of another kind fails} -body {
    bharal::size::read_extraction [size_layout_test::edited resistor {^C5 INP a_1# 1f$} {R5 INP a_1# 10}]
} -returnCodes error -match glob -result {size: *resistor.spice line 25 is not a line of Magic's netlist that the sizer reads: R5 INP a_1# 10}

test size-layout-read-continued {a capacitor continued on a second line reads as one, and a garbled value names its first line} -body {
    set continued [bharal::size::read_extraction [size_layout_test::edited continued {^C5 INP a_1# 1f$} "C5 INP a_1#\n+ 1f"]]
    catch {bharal::size::read_extraction [size_layout_test::edited continued_garbled {^C5 INP a_1# 1f$} "C5 INP a_1#\n+ 1q"]} message
    list [expr {[dict get $continued capacitors] eq [dict get [bharal::size::read_extraction $size_layout_test::small] capacitors]}] \
        [string match "*continued_garbled.spice line 25 has the capacitance 1q*" $message]
} -result {1 1}

test size-layout-read-no-file {a missing extraction fails} -body {
    bharal::size::read_extraction [file join $size_layout_test::scratch none.spice]
} -returnCodes error -match glob -result {size: cannot read the extraction *none.spice}

foreach {value farads} {10f 1e-14 0.39711p 3.9711e-13 1.5e-15 1.5e-15 75.6a 7.56e-17 0 0.0} {
    test size-layout-farads-$value "Magic's $value reads as $farads F" -body {
        expr {abs([bharal::size::farads $value test 1] - $farads) <= 1e-9 * abs($farads)}
    } -result 1
}

# FOLDING
# By hand from tests/cases/extraction_small.spice: in (5 + 5) / 2 = 5 fF; x (10 + 12) / 2 from
# ground, 2 x 3 from the partner, (4 + 4) / 2 from the tail and 0.1 / 2 from the floating net,
# 21.05 fF; y (6 + 6) / 2 = 6 fF; x to y (2 + 2.4) / 2, in to x (1 + 1.2) / 2 and x to -y
# (0.5 + 0.7) / 2.
test size-layout-fold-1 {the small extraction folds to the half circuit's values worked by hand} -body {
    set folded [bharal::size::fold [dict get [bharal::size::read_extraction $size_layout_test::small] capacitors]]
    list [size_layout_test::femto [dict get $folded ground]] [size_layout_test::femto [dict get $folded couplings]]
} -result {{in 5.00 x 21.05 y 6.00} {{x y} 2.20 {in x} 1.10 {x -y} 0.60}}

test size-layout-fold-orders {two nets given in both orders, and the capacitors in both orders, fold alike} -body {
    set forward {{XN OUTP 2e-15} {OUTN XP 2.4e-15} {XN OUTN 5e-16} {OUTP XP 7e-16} {XN XP 3e-15}}
    set nets [lmap capacitor $forward {lassign $capacitor a b value; list $b $a $value}]
    set both [list [bharal::size::fold $forward] [bharal::size::fold $nets] [bharal::size::fold [lreverse $nets]]]
    list [expr {[lindex $both 0] eq [lindex $both 1]}] \
        [size_layout_test::femto [dict get [lindex $both 2] couplings]] [size_layout_test::femto [dict get [lindex $both 2] ground]]
} -result {1 {{x -y} 0.60 {x y} 2.20} {in 0.00 x 6.00 y 0.00}}

test size-layout-fold-ground {a capacitor between two nets off the signal path folds to nothing} -body {
    size_layout_test::femto [dict get [bharal::size::fold {{TAIL1 VSS 1e-14} {VDD VBN 2e-15}}] ground]
} -result {in 0.00 x 0.00 y 0.00}

# THE FIT
# By hand: 10 fF at 40 um and 11.6 fF at 48 um give 0.2 fF per um and a wire part of 2 fF.
test size-layout-fit-1 {the fit's slope and wire part from two extractions, worked by hand} -body {
    set fitted [bharal::size::fit {ground {in 10e-15} couplings {}} {ground {in 11.6e-15} couplings {}} {in 40} {in 48}]
    size_layout_test::femto [dict remove [dict get $fitted nodes in] width]
} -result {per_um 0.20 wire 2.00 extracted 10.00}

test size-layout-fit-falling {a twin with less capacitance gives no slope and all as wire} -body {
    set fitted [bharal::size::fit {ground {in 10e-15} couplings {}} {ground {in 9e-15} couplings {}} {in 40} {in 48}]
    size_layout_test::femto [dict remove [dict get $fitted nodes in] width]
} -result {per_um 0.00 wire 10.00 extracted 10.00}

test size-layout-fit-steep {a slope past the whole capacitance puts all of it in the slope} -body {
    set fitted [bharal::size::fit {ground {in 10e-15} couplings {}} {ground {in 20e-15} couplings {}} {in 40} {in 48}]
    size_layout_test::femto [dict remove [dict get $fitted nodes in] width]
} -result {per_um 0.25 wire 0.00 extracted 10.00}

test size-layout-fit-not-wider {a twin that is not wider fails} -body {
    bharal::size::fit {ground {in 10e-15} couplings {}} {ground {in 11e-15} couplings {}} {in 40} {in 40}
} -returnCodes error -result {size: the twin is not wider than the design at in}

test size-layout-twin {the twin adds one finger step to each signal device at the same finger width} -body {
    set twin [bharal::size::twin {M1 {model sg13_lv_nmos w 39.2 l 0.14 ng 8} M2 {model sg13_lv_nmos w 39.2 l 0.14 ng 8}
        M3 {model sg13_lv_nmos w 15.2 l 0.15 ng 4} M4 {model sg13_lv_nmos w 15.2 l 0.15 ng 4}
        M5 {model sg13_lv_nmos w 0.5 l 0.17 ng 1} M6 {model sg13_lv_nmos w 0.5 l 0.17 ng 1}}]
    lmap name {M1 M3 M5} {dict get $twin $name}
} -result {{model sg13_lv_nmos w 58.8 l 0.14 ng 12} {model sg13_lv_nmos w 22.8 l 0.15 ng 6} {model sg13_lv_nmos w 1 l 0.17 ng 2}}

test size-layout-wiring {the wiring at a design's widths: slope times the width plus the wire part, and the couplings} -body {
    set bharal::size::layout_model {nodes {in {per_um 1e-16 wire 2e-15} x {per_um 0 wire 2e-14} y {per_um 2e-16 wire 5e-15}} couplings {{x y} 1e-15}}
    try {
        lmap element [bharal::size::wiring {M1 {w 30} M3 {w 10} M5 {w 1} M6 {w 1}}] {
            lreplace $element 4 4 [format %.2f [expr {[lindex $element 4] * 1e15}]]
        }
    } finally {
        set bharal::size::layout_model ""
    }
} -result {{capacitor wiring.in in 0 5.00} {capacitor wiring.x x 0 20.00} {capacitor wiring.y y 0 7.20} {capacitor coupling.x.y x y 1.00}}

test size-layout-wiring-fixed {without a fit the wiring is the fixed estimate} -body {
    bharal::size::wiring {}
} -result {{capacitor wiring.in in 0 9e-15} {capacitor wiring.x x 0 24e-15} {capacitor wiring.y y 0 10e-15}}

# MOVES
# M1 of 8 fingers of 4.9 um moves by one step of 4 fingers, 19.6 um, and not by more.
foreach {name w l moved} {
    step 58.8 0.14 {}
    past_step 58.9 0.14 {{M1 from 39.2/0.14 to 58.9/0.14 um}}
    narrower 19.5 0.14 {{M1 from 39.2/0.14 to 19.5/0.14 um}}
    length 39.2 0.147 {}
    past_length 39.2 0.148 {{M1 from 39.2/0.14 to 39.2/0.148 um}}
} {
    test size-layout-moved-$name "M1 from 39.2/0.14 to $w/$l um: moved {$moved}" -body {
        bharal::size::moved {M1 {model sg13_lv_nmos w 39.2 l 0.14 ng 8}} [list M1 [list model sg13_lv_nmos w $w l $l ng 8]]
    } -result $moved
}

foreach {name w l moved} {
    width 1.5 5.8 {}
    past_width 1.6 5.8 {{RL1P from 1 x 5.8 to 1.6 x 5.8 um}}
    length 1 6.09 {}
    past_length 1 6.1 {{RL1P from 1 x 5.8 to 1 x 6.1 um}}
} {
    test size-layout-moved-resistor-$name "RL1P from 1 x 5.8 to $w x $l um: moved {$moved}" -body {
        bharal::size::moved {RL1P {model rppd w 1 l 5.8 b 0 m 1}} [list RL1P [list model rppd w $w l $l b 0 m 1]]
    } -result $moved
}

# THE PASSES
# The sizer's steps replaced: each search lengthens M1 by 0.02 um until the third, and then stays.
# So the passes settle in the third pass, and a count of two is just past them.
proc size_layout_test::passes {count} {
    set bharal::size::layout_passes $count
    set ::size_layout_test::searches 0
    try {
        size_layout_test::with {
            bharal::size::size {limits tables cin {from {}}} {
                set length [format %.2f [expr {0.14 + 0.02 * min($::size_layout_test::searches, 2)}]]
                incr ::size_layout_test::searches
                return [dict create choices {} instances [list M1 [list model sg13_lv_nmos w 40 l $length ng 8]] \
                    rows {{row supply_current worst 1.0}}]
            }
            bharal::size::layout_fit {instances pass} {
                return {model {nodes {}} extraction {}}
            }
            bharal::size::final {limits tables cin instances extraction} {
                return {predictions {} rows {} benched {} headroom {}}
            }
        } {
            set sized [bharal::size::size_layout {} {} 0]
        }
        return [list [llength [dict get $sized passes]] [dict get [lindex [dict get $sized passes] end] moves] $::size_layout_test::searches]
    } finally {
        set bharal::size::layout_passes 4
    }
}

test size-layout-passes-settle {passes that settle in the third pass, within a count of three} -body {
    size_layout_test::passes 3
} -result {3 {} 4}

test size-layout-passes-past-count {the same passes with a count of two refuse, naming the count and the last move} -body {
    size_layout_test::passes 2
} -returnCodes error -result {size: refused, the layout passes did not settle in 2 passes: in the last M1 from 40/0.16 to 40/0.18 um}

# A generator that fails refuses the sizing with the pass and the drawing.
foreach {name failing message} {
    design 8 {size: refused, in layout pass 2 the design's layout failed: the layout generator failed: layout/tia.tcl: a wire would be 30 um wide}
    twin 12 {size: refused, in layout pass 2 the twin one finger step wider failed: the layout generator failed: layout/tia.tcl: a wire would be 30 um wide}
} {
    test size-layout-generator-$name "a generator that fails on the $name refuses with the pass" -body {
        size_layout_test::with [list bharal::size::draw {instances} [format {
            if {[dict get $instances M1 ng] == %d} {
                error "size: the layout generator failed: layout/tia.tcl: a wire would be 30 um wide"
            }
            return %s
        } $failing [list $size_layout_test::small]]] {
            bharal::size::layout_fit $size_layout_test::design 2
        }
    } -returnCodes error -result $message
}

# NETLIST FOR THE BENCHES
test size-layout-named {the benches' netlist names the nets, renames the subcircuit, marks the MOS devices as extracted and ties the floating net} -body {
    set extraction [bharal::size::read_extraction $size_layout_test::small]
    set path [bharal::size::named_netlist $extraction [file join $size_layout_test::scratch named.spice]]
    set text [bharal::params::slurp $path]
    list [regexp -line {^\.subckt tia INP INN OUTP OUTN PD VDD VSS$} $text] [regexp -line {^X2 OUTP XN TAIL2 VSS .* pre_layout=0$} $text] \
        [regexp -all -line {pre_layout=0$} $text] [regexp -all -line {^Rfloating} $text] [regexp -line {^Rfloating0 a_7# VSS 1e12$} $text] \
        [regexp {a_[1-6]#} $text]
} -result {1 1 10 1 1 0}

test size-layout-named-no-end {an extraction without .ends fails} -body {
    set extraction [bharal::size::read_extraction [size_layout_test::edited no_end {^\.ends$} {}]]
    bharal::size::named_netlist $extraction [file join $size_layout_test::scratch no_end_named.spice]
} -returnCodes error -match glob -result {size: the extraction *no_end.spice has no .ends}

# The bench on the extraction, with the runs replaced: a run that fails, or one that prints no
# figure that the acceptance reads, stops the sizer.
foreach {name result message} {
    failed {error {spice: ngspice exited with 1}} {size: the ac bench on the extraction at ff, -40 C failed: spice: ngspice exited with 1}
    figure {ok {zt_kohm 3.4 bw_mhz 1300 idd_ma 1.0}} {size: the ac bench on the extraction at ff, -40 C printed no peaking_db}
} {
    test size-layout-bench-$name "a bench on the extraction that $name stops the sizer" -body {
        set extraction [bharal::size::read_extraction $size_layout_test::small]
        dict set extraction path [file join $size_layout_test::scratch bench_$name.spice]
        file copy -force $size_layout_test::small [dict get $extraction path]
        size_layout_test::with [list bharal::spice::run_side_by_side {decks jobs} [list return [lrepeat 2 $result]]] {
            bharal::size::bench_extraction $extraction [bharal::size::limits [file join $bharal::root signoff tia.limits.toml]] 0.5e-12
        }
    } -returnCodes error -result $message
}

# NODE TOTALS AGAINST SIGNOFF'S NETLIST
# reports/tia/wiring_totals.tcl on the small extraction, its nets renamed in Magic's form, and a
# netlist of signoff's form. By hand, signoff's pieces give X (6 + 4 + 12) / 2 = 11 fF to ground and
# (2 + 2) / 2 = 2 fF from X to its own output, while the extraction gives 21.05 and 2.20 fF.
proc size_layout_test::totals {theirs} {
    set ours [size_layout_test::edited magic_names {^C0 a_1# VSS 10f} {C0 a_1# VSS 10f}]
    set text [string map {a_1# a_10_1# a_2# a_10_2#} [bharal::params::slurp $ours]]
    set channel [open $ours w]
    puts -nonewline $channel $text
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $bharal::root reports tia wiring_totals.tcl] $ours $theirs 2>@1} output]
    return [list $status $output]
}

test size-layout-totals {the node totals of both netlists, worked by hand} -body {
    lassign [size_layout_test::totals [file join $size_layout_test::cases signoff_netlist_small.spice]] status output
    list $status [regexp -line {^\| x to ground \| 21\.05 \| 11\.00 \|$} $output] [regexp -line {^\| x to y \| 2\.20 \| 2\.00 \|$} $output]
} -result {0 1 1}

test size-layout-totals-garbled {a capacitance of signoff's netlist that is not a number fails} -body {
    set path [file join $size_layout_test::scratch signoff_garbled.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map {"OUTP__label2xt0 2e-15" "OUTP__label2xt0 2q"} \
        [bharal::params::slurp [file join $size_layout_test::cases signoff_netlist_small.spice]]]
    close $channel
    lassign [size_layout_test::totals $path] status output
    list $status [string match "*whose value is not a number*" $output]
} -result {1 1}

test size-layout-totals-missing {a missing netlist of signoff fails} -body {
    lassign [size_layout_test::totals [file join $size_layout_test::scratch none.spice]] status output
    list $status [string match "wiring_totals: *none.spice*" $output]
} -result {1 1}

# STRETCH ROWS
test size-layout-stretch-miss {a stretch row that misses does not refuse, and a binding row that misses does} -body {
    set stretch {row peaking figure peaking_db bound max limit 1 target 0.3 worst 1.2 point {ss -40} met 0 kept 0 stretch 1}
    set binding {row bandwidth figure bw_mhz bound min limit 700 target 840 worst 800 point {ss 85} met 1 kept 0 stretch 0}
    list [catch {bharal::size::refuse_rows [list $stretch]}] [catch {bharal::size::refuse_rows [list $stretch $binding]} message] $message
} -result {0 1 {size: refused, bandwidth at ss, 85 C: best 800 MHz against at least 840 MHz with the sizer's margin (limit 700)}}

test size-layout-peaking-points {the points of most peaking are the slow and the low corner at the coldest temperature} -body {
    bharal::size::peaking_points [bharal::size::limits [file join $bharal::root signoff tia.limits.toml]]
} -result {{ff -40} {ss -40}}

cleanupTests

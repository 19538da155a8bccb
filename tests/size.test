# The TIA sizer's parts: the limits reader, the passive devices, the sizes' grid, the acceptance and the parameter file.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval size_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable limits [file join $bharal::root signoff tia.limits.toml]
    variable scratch [bharal::test_folder size]
    file mkdir $scratch
}

# A limits file made from ours with one line changed, or one line left out.
proc size_test::edited {name pattern replacement} {
    variable limits
    variable scratch
    set text [bharal::params::slurp $limits]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "size_test: $pattern is not in $limits"
    }
    set path [file join $scratch $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Predictions at two points that differ in one figure, in the order given.
proc size_test::predictions {figure first second} {
    set base {zt_kohm 3.5 bw_mhz 900 peaking_db 0.1 in_na 200 idd_ma 1.0 settle_ns 8 ipd_ua 0.2 walk_ps 310}
    return [dict create {tt 27} [dict replace $base $figure $first] {ss 85} [dict replace $base $figure $second]]
}

proc size_test::row {rows name} {
    foreach row $rows {
        if {[dict get $row row] eq $name} {
            return [list [dict get $row worst] [dict get $row point] [dict get $row met] [dict get $row kept]]
        }
    }
    error "size_test: no row $name"
}

# LIMITS FILE
test size-limits-1 {our limits file gives the five corners, three temperatures and six binding rows} -body {
    set limits [bharal::size::limits $size_test::limits]
    list [dict keys [dict get $limits corners]] [dict get $limits temps] [dict keys [dict get $limits rows]] \
        [dict get $limits rows bandwidth] [dict get $limits corners ss] [dict get $limits stretch]
} -result {{tt ff ss fs sf} {-40 27 85} {transimpedance bandwidth input_noise supply_current settling powerdown_current} {bound min limit 700} {vdd 1.2 res res_wcs cap cap_wcs} {walk_error {bound max limit 300} peaking {bound max limit 1}}}

test size-limits-2 {the points are every corner at every temperature} -body {
    llength [bharal::size::points [bharal::size::limits $size_test::limits]]
} -result 15

test size-limits-3 {a missing file fails} -body {
    bharal::size::limits [file join $size_test::scratch none.toml]
} -returnCodes error -match glob -result {size: cannot read the limits file *none.toml}

test size-limits-4 {a line that is not key = value fails with its number} -body {
    bharal::size::limits [size_test::edited garbled {^unit = "MHz"$} {unit "MHz"}]
} -returnCodes error -match glob -result {size: *garbled.toml line * is not a key = value line: unit "MHz"}

test size-limits-5 {a value that cannot be read fails} -body {
    bharal::size::limits [size_test::edited value {^min = 700$} {min = [700}]
} -returnCodes error -match glob -result {size: *value.toml line *: cannot read the value \[700}

test size-limits-6 {a binding row left out fails} -body {
    bharal::size::limits [size_test::edited missing {^name = "supply_current"$} {name = "supply_current_typo"}]
} -returnCodes error -match glob -result {size: *missing.toml has the binding row supply_current_typo, which the TIA sizer does not know}

test size-limits-7 {a corner whose resistor section is not the runner's fails} -body {
    bharal::size::limits [size_test::edited corner {^res = "bcs"$} {res = "wcs"}]
} -returnCodes error -match glob -result {size: corner ff in *corner.toml has res wcs, but the runner reads section res_bcs}

test size-limits-8 {a row that reads another figure fails} -body {
    bharal::size::limits [size_test::edited figure {^figure = "ac.bw_mhz"$} {figure = "ac.bw_ghz"}]
} -returnCodes error -match glob -result {size: row bandwidth in *figure.toml reads ac.bw_ghz, not ac.bw_mhz}

test size-limits-9 {a key twice in one table fails} -body {
    bharal::size::limits [size_test::edited twice {^max = 300$} "max = 300\nmax = 301"]
} -returnCodes error -match glob -result {size: *twice.toml line * sets max twice in one table}

test size-limits-10 {a corner the runner does not know fails} -body {
    bharal::size::limits [size_test::edited nokit {^name = "sf"$} {name = "nokit"}]
} -returnCodes error -match glob -result {size: corner nokit in *nokit.toml is not one of tt, ff, ss, fs, sf}

test size-value-1 {values: a string with a hash, a list, an inline table and a boolean} -body {
    list [bharal::size::value {"a # b"}] [bharal::size::value {[-40, 27, 85]}] \
        [bharal::size::value {{temp = [27], corners = "tt"}}] [bharal::size::value true] [bharal::size::value {1.5 # note}]
} -result {{a # b} {-40 27 85} {temp 27 corners tt} 1 1.5}

# PASSIVE DEVICES
# By hand from the kit's model: 260 Ohm per square over (1 + 0.012) um, plus 70 Ohm um of contacts
# over 1 um: 260 x 7.8 / 1.012 + 70 = 2073.95 Ohm. At 85 C, times 1 + 170e-6 x 58 + 0.4e-6 x 58^2.
test size-rppd-1 {rppd 1 x 7.8 um at tt, 27 C, by hand} -body {
    format %.2f [bharal::size::resistance 1 7.8 res_typ 27]
} -result 2073.95

test size-rppd-2 {rppd 1 x 7.8 um at 85 C and in the other sections} -body {
    list [format %.2f [bharal::size::resistance 1 7.8 res_typ 85]] [format %.2f [bharal::size::resistance 1 7.8 res_bcs 27]] \
        [format %.2f [bharal::size::resistance 1 7.8 res_wcs 27]]
} -result {2097.19 1873.56 2274.35}

test size-rppd-3 {an rppd drawn for a resistance reads it back within half a 0.05 um step} -body {
    set r [bharal::size::resistor 2100 1.0]
    set back [bharal::size::resistance [dict get $r w] [dict get $r l] res_typ 27]
    list [dict get $r w] [dict get $r l] [expr {abs($back - 2100) <= 260 * 0.025 / 1.012}]
} -result {1 7.9 1}

test size-rppd-4 {an rppd that must not fall short rounds up to the next step} -body {
    set r [bharal::size::resistor 2100 1.0 up]
    set back [bharal::size::resistance [dict get $r w] [dict get $r l] res_typ 27]
    list [dict get $r l] [expr {$back >= 2100}] [expr {$back - 2100 < 260 * 0.05 / 1.012}]
} -result {7.95 1 1}

# 1.5 fF/um2 x 100 um2 + 40 aF/um x 40 um.
test size-cmim-1 {cap_cmim 10 x 10 um at typ, by hand, and at bcs} -body {
    list [format %.4g [bharal::size::capacitance 10 10 cap_typ]] [format %.4g [bharal::size::capacitance 10 10 cap_bcs]]
} -result {1.516e-13 1.366e-13}

# SIZES ON THE GRID
test size-fingers-1 {a narrow pair takes the least finger count, at its narrowest finger} -body {
    bharal::size::fingers 13 4 5.0 16 2.0
} -result {32.0 16}

test size-fingers-2 {a wide pair takes fingers of at most 5 um in multiples of 4} -body {
    lassign [bharal::size::fingers 150 4 5.0 16 2.0] width count
    list [format %.1f $width] $count
} -result {150.4 32}

test size-fingers-3 {finger widths round to 0.1 um} -body {
    lassign [bharal::size::fingers 26 1 4.0 2 2.0] width count
    list [format %.1f $width] $count
} -result {25.9 7}

test size-fingers-4 {a transistor off the grid keeps its width and length, with the rule's finger count} -body {
    bharal::size::transistor sg13_lv_nmos 26.3 0.237 0 4 5.0 8 1.0
} -result {model sg13_lv_nmos w 26.3 l 0.237 ng 8}

test size-fingers-6 {a transistor off the grid is never narrower than its narrowest fingers} -body {
    bharal::size::transistor sg13_lv_nmos 0.12 0.2 0 1 4.0 1 0.5
} -result {model sg13_lv_nmos w 0.5 l 0.2 ng 1}

test size-fingers-5 {a transistor on the grid takes its length to 0.01 um} -body {
    bharal::size::transistor sg13_lv_nmos 26.3 0.237 1 4 5.0 8 1.0
} -result {model sg13_lv_nmos w 26.4 l 0.24 ng 8}

# ACCEPTANCE
# Each row picks its worst over the points: the least for a min row, the greatest for a max row.
foreach {figure row first second worst where} {
    bw_mhz bandwidth 900 800 800 {ss 85}
    bw_mhz bandwidth 800 900 800 {tt 27}
    in_na input_noise 200 250 250 {ss 85}
    in_na input_noise 250 200 250 {tt 27}
    idd_ma supply_current 1.0 2.0 2.0 {ss 85}
    idd_ma supply_current 2.0 1.0 2.0 {tt 27}
    walk_ps walk_error 310 320 320 {ss 85}
    walk_ps walk_error 320 310 320 {tt 27}
} {
    test size-acceptance-$row-$first-$second "$row picks its worst of $first and $second" -body {
        lrange [size_test::row [bharal::size::acceptance [size_test::predictions $figure $first $second] \
            [bharal::size::limits $size_test::limits]] $row] 0 1
    } -result [list $worst $where]
}

# Met against the limit, kept against the limit with the sizer's margin.
foreach {figure row value result} {
    zt_kohm transimpedance 2.999 {0 0}
    zt_kohm transimpedance 3.001 {1 0}
    zt_kohm transimpedance 3.301 {1 1}
    bw_mhz bandwidth 699.9 {0 0}
    bw_mhz bandwidth 839.9 {1 0}
    bw_mhz bandwidth 840.1 {1 1}
    in_na input_noise 300.1 {0 0}
    in_na input_noise 240.1 {1 0}
    in_na input_noise 239.9 {1 1}
    idd_ma supply_current 10.01 {0 0}
    idd_ma supply_current 8.99 {1 1}
    settle_ns settling 300.1 {0 0}
    settle_ns settling 149.9 {1 1}
    ipd_ua powerdown_current 5.01 {0 0}
    ipd_ua powerdown_current 2.51 {1 0}
    ipd_ua powerdown_current 2.49 {1 1}
    peaking_db peaking 1.01 {0 0}
    peaking_db peaking 0.301 {1 0}
    peaking_db peaking 0.299 {1 1}
    walk_ps walk_error 300.01 {0 0}
    walk_ps walk_error 292.95 {1 0}
    walk_ps walk_error 292.93 {1 1}
} {
    test size-acceptance-$row-$value "$row at $value: met and kept" -body {
        lrange [size_test::row [bharal::size::acceptance [size_test::predictions $figure $value $value] \
            [bharal::size::limits $size_test::limits]] $row] 2 3
    } -result $result
}

# The wiring estimate's figures stand in for the schematic's where a point has them.
test size-acceptance-layout-1 {the bandwidth with the wiring estimate is judged, not the schematic's} -body {
    set predictions [size_test::predictions bw_mhz 900 900]
    dict set predictions {ss 85} layout {zt_kohm 3.5 bw_mhz 830 peaking_db 0.1 in_na 200}
    lrange [size_test::row [bharal::size::acceptance $predictions [bharal::size::limits $size_test::limits]] bandwidth] 0 3
} -result {830 {ss 85} 1 0}

test size-acceptance-layout-2 {a row without a wiring figure reads the point's own} -body {
    set predictions [size_test::predictions idd_ma 1.0 2.0]
    dict set predictions {ss 85} layout {zt_kohm 3.5 bw_mhz 830 peaking_db 0.1 in_na 200}
    lrange [size_test::row [bharal::size::acceptance $predictions [bharal::size::limits $size_test::limits]] supply_current] 0 1
} -result {2.0 {ss 85}}

# BANDWIDTH AND PEAKING OF THE SEARCH
# One node of 1 kOhm and 1 pF, whose pole is at 1 / (2 pi 1 kOhm 1 pF) = 159.155 MHz. By hand, as
# the ac bench reads it: the 10 MHz value is 1 / sqrt(1 + (10 / 159.155)^2) = 0.998030 of DC, 3 dB
# below it is 0.706553, and 1 / sqrt(1 + x^2) = 0.706553 gives x = 1.00156, so 159.40 MHz.
proc size_test::pole {} {
    return [dict create temp 300 nodes in input in output in \
        elements {{resistor R in 0 1e3} {capacitor C in 0 1e-12}}]
}

proc size_test::peaked {} {
    variable cases
    set text [bharal::params::slurp [file join $cases smallsignal_peaking.tcl]]
    return [bharal::smallsignal::tia {*}[join [lrange [split $text \n] 1 end]]]
}

test size-bandwidth-1 {a single pole's -3 dB point, by hand} -body {
    format %.4g [expr {[bharal::size::bandwidth [size_test::pole]] / 1e6}]
} -result 159.4

test size-bandwidth-2 {a response that does not fall 3 dB below 10 GHz fails} -body {
    bharal::size::bandwidth [dict create temp 300 nodes in input in output in elements {{resistor R in 0 1e3}}]
} -returnCodes error -result {size: the transimpedance does not fall 3 dB below 10 GHz}

# The peaked case against the solver's own sweep and refinement.
test size-bandwidth-3 {the peaked case's bandwidth within 0.1 % and its peaking within 0.1 dB of the solver's} -body {
    set circuit [size_test::peaked]
    set solved [bharal::smallsignal::solve $circuit]
    list [expr {abs([bharal::size::bandwidth $circuit] / [dict get $solved bandwidth_hz] - 1) < 1e-3}] \
        [expr {abs([bharal::size::peaking $circuit] - [dict get $solved peaking_db]) < 0.1}] \
        [expr {[dict get $solved peaking_db] > 1.0}]
} -result {1 1 1}

test size-peaking-1 {a single pole does not peak} -body {
    format %.6f [bharal::size::peaking [size_test::pole]]
} -result 0.000000

# REFUSAL OF THE SEARCH
# A search's state whose nearest design has the given shortfalls and figures, with tt for every
# point, since the short table holds tt alone.
proc size_test::state {shortfalls {nearest 1}} {
    variable cases
    set table [bharal::tables::load [file join $cases tables_short_tt.tsv]]
    set instances [dict get [bharal::params::read [file join $bharal::root designs tia params.tcl]] instances]
    set state [dict create limits [bharal::size::limits $size_test::limits] tables [dict create tt $table] cin 0.5e-12 \
        targets {transimpedance 3.3 bandwidth 840.0 input_noise 240.0 supply_current 9.0 peaking 0.3} \
        points {slow {tt 85} low {tt 27} hot {tt 85} cold {tt 27}} nearest ""]
    if {$nearest} {
        dict set state nearest [dict create shortfall 1.0 instances $instances shortfalls $shortfalls \
            figures {bw_mhz 839.9 in_na 240.1 peaking_db 0.31 idd_ma 9.01}]
    }
    return $state
}

test size-refuse-none {a search without any operating point refuses with its points} -body {
    bharal::size::refuse [size_test::state {} 0]
} -returnCodes error -result {size: refused, no design of the search has an operating point inside the tables at tt, 27 C; tt, 85 C}

foreach {name shortfalls message} {
    bandwidth {bandwidth 0.2 input_noise 0.1 peaking 0 headroom 0}
        {size: refused, bandwidth at tt, 85 C: best 839.9 MHz against at least 840 MHz with the sizer's and the search's margins; there *}
    noise {bandwidth 0.1 input_noise 0.2 peaking 0 headroom 0}
        {size: refused, input_noise at tt, 85 C: best 240.1 nA against at most 240 nA with the sizer's and the search's margins; there *}
    supply {bandwidth 0 supply_current 0.3 peaking 0.1 headroom 0}
        {size: refused, supply_current at tt, 85 C: best 9.01 mA against at most 9 mA with the sizer's and the search's margins; there *}
    peaking {bandwidth 0 input_noise 0 peaking 0.2 headroom 0.1}
        {size: refused, headroom at tt, 27 C: the nearest design misses a tail's 0.25 V, a pair's saturation or the output window by 0.01 V in all; there *}
    headroom {bandwidth 0.1 input_noise 0 peaking 0 headroom 0.3}
        {size: refused, headroom at tt, 27 C: the nearest design misses a tail's 0.25 V, a pair's saturation or the output window by 0.03 V in all; there *}
} {
    test size-refuse-$name "the search refuses on the shortest binding row ($name case), with its point and best figure" -body {
        bharal::size::refuse [size_test::state $shortfalls]
    } -returnCodes error -match glob -result $message
}

# The limit's argument at the refused point: the transimpedance limit and the gain-limited
# bandwidth, whose printed factors give it again by hand.
test size-refuse-argument {a refusal gives the transimpedance limit and the gain-limited bandwidth from its printed factors} -body {
    catch {bharal::size::refuse [size_test::state {bandwidth 0.2 input_noise 0.1}]} message
    if {![regexp {transimpedance limit A0 fA / \(2 pi CT f3dB\^2\) is ([0-9.e+-]+) kOhm per side against the design's ([0-9.e+-]+) kOhm, and the gain-limited bandwidth sqrt\(2\) A0 / \(2 pi RF CT\) is ([0-9.e+-]+) MHz with A0 ([0-9.e+-]+), RF ([0-9.e+-]+) kOhm and CT ([0-9.e+-]+) pF$} \
            $message -> limit design gainLimited a0 rf ct]} {
        error "size_test: unexpected refusal: $message"
    }
    set byHand [expr {sqrt(2) * $a0 / (2 * acos(-1) * $rf * 1e3 * $ct * 1e-12) / 1e6}]
    expr {abs($byHand / $gainLimited - 1) < 0.01 && $limit > 0 && $design > 0}
} -result 1

# CHOICES OF THE SEARCH
test size-choices-1 {the cube's corners give each variable's bounds, and drop2 the window at the cold slow point} -body {
    set state [dict create jtail 1e-5 rbias 6e3 rf 2e3 vdd 1.2 cold_scale 0.8]
    lassign [bharal::size::choices $state [lrepeat 11 0.0]] low outsideLow
    lassign [bharal::size::choices $state [lrepeat 11 1.0]] high outsideHigh
    list [format %.3g [dict get $low i1]] [format %.3g [dict get $high i1]] [format %.4f [expr {[dict get $low drop2] * 0.8}]] \
        [format %.4f [expr {[dict get $high drop2] * 0.8}]] [dict get $low length1] [dict get $high length1] $outsideLow $outsideHigh
} -result {3e-05 0.006 0.2500 0.3500 0.13 0.5 0.0 0.0}

test size-choices-2 {a point outside the cube is held on its face and scores its distance} -body {
    set state [dict create jtail 1e-5 rbias 6e3 rf 2e3 vdd 1.2 cold_scale 0.8]
    lassign [bharal::size::choices $state [list -0.2 {*}[lrepeat 9 0.5] 1.3]] choices outside
    list [format %.3g [dict get $choices i1]] [dict get $choices density] [format %.2f $outside]
} -result {3e-05 6.0 0.50}

# HEADROOM
proc size_test::headroom {point node value} {
    set figures {tail1_v 0.3 tail2_v 0.3 tail3_v 0.3 out_v 0.9 saturation_v 0.2}
    set predictions [dict create {ss -40} $figures {ff 85} $figures]
    dict set predictions $point $node $value
    return [bharal::size::headroom $predictions [bharal::size::limits $size_test::limits]]
}

test size-headroom-1 {tails with room and outputs in their window pass} -body {
    size_test::headroom {ff 85} tail1_v 0.3
} -result {}

test size-headroom-2 {a tail just under 0.25 V fails at its point} -body {
    size_test::headroom {ff 85} tail2_v 0.249
} -result {{{ff 85} {tail2_v at ff, 85 C is 0.249 V, below 0.25 V}}}

test size-headroom-3 {outputs just below 0.85 V at ss, -40 C fail} -body {
    size_test::headroom {ss -40} out_v 0.849
} -result {{{ss -40} {the outputs at ss, -40 C sit at 0.849 V, outside 0.85 to 0.95 V}}}

test size-headroom-4 {outputs just above 0.95 V at ss, -40 C fail} -body {
    size_test::headroom {ss -40} out_v 0.951
} -result {{{ss -40} {the outputs at ss, -40 C sit at 0.951 V, outside 0.85 to 0.95 V}}}

test size-headroom-5 {a pair just out of saturation fails at its point} -body {
    size_test::headroom {ff 85} saturation_v -0.001
} -result {{{ff 85} {a pair at ff, 85 C leaves saturation by 0.001 V}}}

test size-headroom-7 {outputs above 0.95 V elsewhere than the cold slow point pass} -body {
    size_test::headroom {ff 85} out_v 0.97
} -result {}

test size-headroom-6 {a pair just in saturation passes} -body {
    size_test::headroom {ff 85} saturation_v 0.001
} -result {}

test size-extreme-1 {the slowest, lowest and hottest points follow the corners' resistor sections} -body {
    set limits [bharal::size::limits $size_test::limits]
    list [bharal::size::extreme $limits slow] [bharal::size::extreme $limits low] [bharal::size::extreme $limits hot]
} -result {{ss 85} {ff -40} {ff 85}}

# POINTS THAT CANNOT BE PREDICTED
# The short table holds tt at 27 and 85 C, and this specification asks for 0 and 60 C, so no point
# can be predicted. Each is named with the lookup's reason, and none stops the sizer.
test size-formed-1 {points the tables lack are unformed, each with its reason} -body {
    set table [bharal::tables::load [file join $size_test::cases tables_short_tt.tsv]]
    set instances [dict get [bharal::params::read [file join $bharal::root designs tia params.tcl]] instances]
    set limits [bharal::size::limits [file join $size_test::cases predict_limits_other_temps.toml]]
    set formed [bharal::size::formed $instances [dict create tt $table] $limits 0.5e-12]
    list [dict size [dict get $formed predictions]] [lmap problem [dict get $formed unformed] {lindex $problem 0}] \
        [string match {the design cannot be predicted at tt, 0 C: *} [lindex [dict get $formed unformed] 0 1]]
} -result {0 {{tt 0} {tt 60}} 1}

test size-formed-2 {an error that is not a lookup's stops the sizer} -body {
    set table [bharal::tables::load [file join $size_test::cases tables_short_tt.tsv]]
    bharal::size::formed {} [dict create tt $table] [bharal::size::limits [file join $size_test::cases predict_limits_other_temps.toml]] 0.5e-12
} -returnCodes error -match glob -result {key "*" not known in dictionary}

# POWER-DOWN CURRENT
# The short table holds tt at 27 and 85 C. The sum is each listed device's leakage at the supply.
test size-leakage-1 {the power-down current sums the devices left off with the supply across them} -body {
    set table [bharal::tables::load [file join $size_test::cases tables_short_tt.tsv]]
    set instances [dict get [bharal::params::read [file join $bharal::root designs tia params.tcl]] instances]
    set sum 0.0
    foreach {name device} {M7 sg13_lv_nmos M8 sg13_lv_nmos M9 sg13_lv_nmos MPD sg13_lv_pmos MIP1 sg13_lv_pmos MIN2 sg13_lv_nmos} {
        set values [dict get $instances $name]
        set sum [expr {$sum + [bharal::devices::leakage $table -device $device -temp 85 -l 0.13 -vds 1.2 \
            -w [dict get $values w] -ng [dict get $values ng]]}]
    }
    expr {abs([bharal::size::leakage $instances $table 85 1.2] / $sum - 1) < 1e-12}
} -result 1

# PARAMETER FILE
test size-write-1 {the written file reads back with its instances and 15 points of predictions} -body {
    set instances [dict get [bharal::params::read [file join $bharal::root designs tia params.tcl]] instances]
    set predictions [dict create]
    foreach point [bharal::size::points [bharal::size::limits $size_test::limits]] {
        dict set predictions $point {zt_kohm 3.5 bw_mhz 900 peaking_db 0 in_na 200 idd_ma 1 ipd_ua 0.1 settle_ns 8 walk_ps 310 own_walk_ps 45.29 out_v 0.9}
    }
    set path [file join $size_test::scratch params.tcl]
    bharal::size::write $path $instances $predictions "bin/bharal size tia" signoff/tia.limits.toml 0.5e-12
    set read [bharal::params::read $path]
    set back [bharal::params::predictions $path]
    list [expr {[dict get $read instances] eq $instances}] [dict size $back] [dict get $back {ss 85}]
} -result {1 15 {zt_kohm 3.5 bw_mhz 900 peaking_db 0 in_na 200 idd_ma 1 ipd_ua 0.1 settle_ns 8 walk_ps 310 own_walk_ps 45.29}}

test size-write-2 {the committed design says that the sizer wrote it, with the command} -body {
    set channel [open [file join $bharal::root designs tia params.tcl]]
    set first [gets $channel]
    close $channel
    set first
} -result {# Written by bharal size tia: bin/bharal size tia}

# COMMAND
test size-main-1 {another block fails} -body {
    bharal::size::main postamp
} -returnCodes error -result {usage: bharal size tia ?--limits FILE? ?--cin PF? ?--out DIR? ?--tables DIR? ?--no-layout?}

test size-main-2 {an unknown option fails} -body {
    bharal::size::main tia --cout 0.5
} -returnCodes error -result {usage: bharal size tia ?--limits FILE? ?--cin PF? ?--out DIR? ?--tables DIR? ?--no-layout?}

test size-main-3 {a source capacitance that is not a number fails} -body {
    bharal::size::main tia --cin 0.5p --out [file join $size_test::scratch out]
} -returnCodes error -result {size: --cin 0.5p is not a capacitance in pF}

test size-main-4 {a missing table fails and names it} -body {
    bharal::size::main tia --tables [file join $size_test::scratch no_tables] --out [file join $size_test::scratch out]
} -returnCodes error -match glob -result {size: no table *no_tables/tt.tsv, run bin/bharal tables first}

# WALK ROW
# The walk's margin of 20 % is taken on the amplifier's part, 300 less the Gaussian's 264.713 ps,
# so its target is 264.713 + 0.8 x 35.287 = 292.943 ps.
test size-walk-1 {the walk's target keeps its margin on the amplifier's part} -body {
    format %.3f [bharal::size::target walk_error max 300]
} -result 292.943

test size-walk-2 {other rows keep their margin on the limit} -body {
    list [bharal::size::target bandwidth min 700] [bharal::size::target input_noise max 300]
} -result {840.0 240.0}

test size-walk-3 {the walk as a binding row is refused} -body {
    bharal::size::limits [size_test::edited walk_binding {^stretch = true\n(at = \{temp = \[-40, 27, 85\]\}\n\n\[\[spec\]\]\nname = "jitter")} {\1}]
} -returnCodes error -match glob -result {size: * has the binding row walk_error, which the TIA sizer does not know}

test size-walk-4 {a walk row that reads another figure fails} -body {
    bharal::size::limits [size_test::edited walk_figure {^figure = "walk.walk_ps"} {figure = "walk.delay_ps"}]
} -returnCodes error -match glob -result {size: row walk_error in * reads walk.delay_ps, not walk.walk_ps}

# FIRST SIZING
# The sizings stand in as stubs that give the rows the walk study reads, so that the choice between
# the design sized without the walk's target and the one sized with it is seen alone.
proc size_test::stub_rows {supply walk kept} {
    return [list [dict create row supply_current worst $supply] \
        [dict create row walk_error worst $walk point {ss 85} kept $kept]]
}

proc size_test::first {with} {
    rename ::bharal::size::size ::size_test::sizer_size
    proc ::bharal::size::size {limits tables cin {from {}}} [format {
        if {$::bharal::size::walk_target} {
            %s
        }
        return [dict create design without rows [size_test::stub_rows 1.035 325.8 0]]
    } $with]
    try {
        set sized [bharal::size::first [bharal::size::limits $size_test::limits] {} 0.5e-12]
        return [list [dict get $sized design] [dict get $sized walk stands] $::bharal::size::walk_target [dict get $sized walk with]]
    } finally {
        rename ::bharal::size::size {}
        rename ::size_test::sizer_size ::bharal::size::size
        set ::bharal::size::walk_target 0
    }
}

test size-first-1 {a second search that meets the walk stands, and keeps the walk's target} -body {
    size_test::first {return [dict create design with rows [size_test::stub_rows 4.5 291.0 1]]}
} -result {with with 1 {supply_ma 4.5 walk_ps 291.0 point {ss 85} kept 1}}

test size-first-2 {a second search that misses the walk leaves the first design, without the target} -body {
    size_test::first {return [dict create design with rows [size_test::stub_rows 4.562 302.7 0]]}
} -result {without without 0 {supply_ma 4.562 walk_ps 302.7 point {ss 85} kept 0}}

test size-first-3 {a refusal of the second search leaves the first design} -body {
    size_test::first {error "size: refused, bandwidth at ss, 85 C"}
} -result {without without 0 {}}

test size-first-4 {an error of the tool in the second search stops the sizer} -body {
    size_test::first {error "can't read \"x\": no such variable"}
} -returnCodes error -result {can't read "x": no such variable}

test size-first-5 {a specification without a walk row searches once} -body {
    rename ::bharal::size::size ::size_test::sizer_size
    proc ::bharal::size::size {limits tables cin {from {}}} {
        incr ::size_test::searches
        return [dict create rows {}]
    }
    set ::size_test::searches 0
    try {
        set limits [bharal::size::limits $size_test::limits]
        dict unset limits stretch walk_error
        list [dict get [bharal::size::first $limits {} 0.5e-12] walk] $::size_test::searches
    } finally {
        rename ::bharal::size::size {}
        rename ::size_test::sizer_size ::bharal::size::size
    }
} -result {{} 1}

# WALK PRINTOUT
set size_test::without {supply_ma 1.035 walk_ps 325.8 point {ss 85} kept 0}

test size-walk-report-1 {a walk that stands with its target prints its cost} -body {
    bharal::size::walk_lines [dict create without $size_test::without with {supply_ma 4.5 walk_ps 291.0 point {ss 85} kept 1} stands with refusal ""]
} -result {{Walk, in the first sizing: meeting the walk row with its margin costs 3.465 mA. Without its target the design walks 325.8 ps at ss, 85 C with 1.035 mA, and with it 291 ps at ss, 85 C with 4.5 mA, the design that stands.}}

test size-walk-report-2 {a walk missed with its target prints what the search bought and that the first design stands} -body {
    bharal::size::walk_lines [dict create without $size_test::without with {supply_ma 4.562 walk_ps 302.7 point {ss 85} kept 0} stands without refusal ""]
} -result {{Walk, in the first sizing: with the walk as a target the design misses its row with the margin, walking 302.7 ps at ss, 85 C with 4.562 mA, +3.527 mA for -23.1 ps, so the design sized without the target stands, walking 325.8 ps at ss, 85 C with 1.035 mA.}}

test size-walk-report-3 {a refused second search prints its refusal} -body {
    bharal::size::walk_lines [dict create without $size_test::without with {} stands without refusal "size: refused, bandwidth at ss, 85 C"]
} -result {{Walk, in the first sizing: without its target the design walks 325.8 ps at ss, 85 C with 1.035 mA. With the walk as a target the sizer refused: size: refused, bandwidth at ss, 85 C}}

test size-walk-report-4 {a specification without a walk row prints nothing} -body {
    bharal::size::walk_lines {}
} -result {}

# WALK IN THE SEARCH
# One design of the search's first shape at the middle start current, judged with the walk as a
# target on the built tables.
proc size_test::judge_walk {} {
    set limits [bharal::size::limits $size_test::limits]
    set tables [bharal::predict::tables [file join $bharal::root build tables] [dict keys [dict get $limits corners]]]
    set ::bharal::size::walk_target 1
    set ::bharal::size::layout_model ""
    try {
        set ::bharal::size::state [bharal::size::setting $limits $tables 0.5e-12 {}]
        set unit [linsert [lindex $::bharal::size::shapes 0] 0 [lindex $::bharal::size::start_currents 2]]
        lassign [bharal::size::choices $::bharal::size::state $unit] choices outside
        set judged [bharal::size::judge choices]
    } finally {
        set ::bharal::size::walk_target 0
    }
    return [list [dict get $::bharal::size::state targets walk_error] [dict get $judged figures own_walk_ps] [dict get $judged shortfalls walk_error]]
}

test size-walk-judge-1 {the search reads an own walk against the target of 27.67 ps} -body {
    lassign [size_test::judge_walk] target own shortfall
    list [format %.2f $target] [expr {$own > 0 && $own < 200}]
} -result {27.67 1}
# (300 - 264.713) x 0.8 x 0.98 = 27.665 ps.

test size-walk-judge-2 {the shortfall is the own walk over the target, less one} -body {
    lassign [size_test::judge_walk] target own shortfall
    expr {abs($shortfall - max(0.0, $own / $target - 1)) < 1e-12}
} -result 1

test size-walk-judge-3 {a pulse response that cannot be formed counts as twice the walk's target} -body {
    rename ::bharal::pulses::walk_ps ::size_test::sizer_walk
    proc ::bharal::pulses::walk_ps {expansion} {
        error "pulses: the pulse response is not positive"
    }
    try {
        lassign [size_test::judge_walk] target own shortfall
    } finally {
        rename ::bharal::pulses::walk_ps {}
        rename ::size_test::sizer_walk ::bharal::pulses::walk_ps
    }
    list [expr {$own / $target}] $shortfall
} -result {2.0 1.0}

test size-walk-judge-4 {another error of the pulse response stops the search} -body {
    rename ::bharal::pulses::walk_ps ::size_test::sizer_walk
    proc ::bharal::pulses::walk_ps {expansion} {
        error "can't read \"x\": no such variable"
    }
    try {
        size_test::judge_walk
    } finally {
        rename ::bharal::pulses::walk_ps {}
        rename ::size_test::sizer_walk ::bharal::pulses::walk_ps
    }
} -returnCodes error -result {can't read "x": no such variable}

test size-walk-formed-1 {a walk that cannot be formed at a point leaves the point unformed} -body {
    rename ::bharal::size::predict_point ::size_test::sizer_point
    proc ::bharal::size::predict_point {instances tables limits cin corner temp} {
        error "pulses: the pulse response is not positive"
    }
    try {
        lindex [dict get [bharal::size::formed {} {} [bharal::size::limits $size_test::limits] 0.5e-12] unformed] 0
    } finally {
        rename ::bharal::size::predict_point {}
        rename ::size_test::sizer_point ::bharal::size::predict_point
    }
} -result {{tt -40} {the design cannot be predicted at tt, -40 C: pulses: the pulse response is not positive}}

# The search's targets with the walk asked for, for a limits file.
proc size_test::walk_target {path} {
    set limits [bharal::size::limits $path]
    set tables [bharal::predict::tables [file join $bharal::root build tables] [dict keys [dict get $limits corners]]]
    set ::bharal::size::walk_target 1
    try {
        set targets [dict get [bharal::size::setting $limits $tables 0.5e-12 {}] targets]
    } finally {
        set ::bharal::size::walk_target 0
    }
    if {![dict exists $targets walk_error]} {
        return none
    }
    return [format %.3f [dict get $targets walk_error]]
}

test size-walk-target-1 {a walk limit just above the Gaussian's own walk gives a small target} -body {
    size_test::walk_target [size_test::edited walk_265 {(figure = "walk.walk_ps"\n)max = 300} {\1max = 265}]
} -result 0.225
# (265 - 264.713) x 0.8 x 0.98 = 0.225 ps.

test size-walk-target-2 {a walk limit just below the Gaussian's own walk gives the search no target} -body {
    size_test::walk_target [size_test::edited walk_264 {(figure = "walk.walk_ps"\n)max = 300} {\1max = 264.7}]
} -result none

test size-walk-target-3 {without the walk asked for the search has no walk target} -body {
    set limits [bharal::size::limits $size_test::limits]
    set tables [bharal::predict::tables [file join $bharal::root build tables] [dict keys [dict get $limits corners]]]
    dict exists [bharal::size::setting $limits $tables 0.5e-12 {}] targets walk_error
} -result 0

file delete -force $size_test::scratch
cleanupTests

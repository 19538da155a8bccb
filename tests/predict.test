# The prediction check: its comparison, inputs and child runs without ngspice, and the command at one point with it.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval predict_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable scratch [bharal::test_folder predict]
    variable design [file join $bharal::root designs tia params.tcl]
    variable limits [bharal::size::limits [file join $bharal::root signoff tia.limits.toml]]
    variable known [bharal::size::points $limits]
    variable point {tt 27}
    variable other {ss 85}
    file delete -force $scratch
    file mkdir $scratch

    # Figures that meet any prediction here, since every error is 0.
    variable exact {zt_kohm 3.7 bw_mhz 1300 in_na 136 settle_ns 3.1 own_walk_ps 42.0}
}

# Predictions equal to EXACT at both points, with one figure set to VALUE at POINT.
proc predict_test::predictions {{point ""} {figure ""} {value ""}} {
    variable exact
    variable other
    set predictions [dict create $predict_test::point $exact $other $exact]
    if {$point ne ""} {
        dict set predictions $point $figure $value
    }
    return $predictions
}

proc predict_test::simulated {} {
    variable exact
    variable other
    return [dict create $predict_test::point $exact $other $exact]
}

# The error and result of each row whose result is not met, as {figure point error result}.
proc predict_test::unmet {comparison} {
    set found {}
    foreach row [dict get $comparison rows] {
        lassign $row point figure predicted simulated error result
        if {$result ne "met"} {
            if {$error ne ""} {
                set error [format %.4f $error]
            }
            lappend found [list $figure $point $error $result]
        }
    }
    return $found
}

proc predict_test::compare {predictions {pending {}} {simulated ""} {reasons {}}} {
    variable known
    if {$simulated eq ""} {
        set simulated [predict_test::simulated]
    }
    return [bharal::predict::compare $predictions $simulated $pending [list $predict_test::point $predict_test::other] $known $reasons]
}

proc predict_test::read {name} {
    variable cases
    variable known
    return [bharal::predict::read_predictions [file join $cases $name] $known]
}

# Counts the places where NEEDLE stands in TEXT.
proc predict_test::count {text needle} {
    set count 0
    set start 0
    while {[set found [string first $needle $text $start]] >= 0} {
        incr count
        set start [expr {$found + 1}]
    }
    return $count
}

# THE 30 % LIMIT
test predict-limit-1 {a prediction 30.1 % above the simulated figure misses} -body {
    predict_test::unmet [predict_test::compare [predict_test::predictions {tt 27} bw_mhz [expr {1300 * 1.301}]]]
} -result {{bw_mhz {tt 27} 0.3010 miss}}

test predict-limit-2 {a prediction 30.1 % below the simulated figure misses} -body {
    predict_test::unmet [predict_test::compare [predict_test::predictions {tt 27} in_na [expr {136 * 0.699}]]]
} -result {{in_na {tt 27} -0.3010 miss}}

test predict-limit-3 {a prediction 29.9 % above or below the simulated figure is met} -body {
    list [predict_test::unmet [predict_test::compare [predict_test::predictions {tt 27} settle_ns [expr {3.1 * 1.299}]]]] \
        [predict_test::unmet [predict_test::compare [predict_test::predictions {tt 27} settle_ns [expr {3.1 * 0.701}]]]]
} -result {{} {}}

test predict-limit-4 {an error of exactly 30 % either way is met, though 1.3 / 1.0 - 1 rounds above 0.3} -body {
    set simulated [dict create {tt 27} {zt_kohm 1.0 bw_mhz 1.0 in_na 100 settle_ns 100 own_walk_ps 40} {ss 85} {zt_kohm 1.0 bw_mhz 1.0 in_na 100 settle_ns 100 own_walk_ps 40}]
    set predictions [dict create {tt 27} {zt_kohm 1.3 bw_mhz 0.7 in_na 130 settle_ns 70 own_walk_ps 52} {ss 85} {zt_kohm 1.0 bw_mhz 1.0 in_na 100 settle_ns 100 own_walk_ps 28}]
    list [expr {(1.3 - 1.0) / 1.0 > 0.3}] [predict_test::unmet [predict_test::compare $predictions {} $simulated]]
} -result {1 {}}

# Both misses of unequal size come back in point order.
test predict-limit-5 {two misses of unequal size, the larger at the first point} -body {
    set predictions [predict_test::predictions {tt 27} zt_kohm [expr {3.7 * 2}]]
    dict set predictions {ss 85} zt_kohm [expr {3.7 * 1.5}]
    lmap miss [dict get [predict_test::compare $predictions] misses] {lindex $miss 0}
} -result {bharal:predict:tia:transimpedance:tt_27 bharal:predict:tia:transimpedance:ss_85}

test predict-limit-6 {two misses of unequal size, the larger at the second point} -body {
    set predictions [predict_test::predictions {tt 27} zt_kohm [expr {3.7 * 1.5}]]
    dict set predictions {ss 85} zt_kohm [expr {3.7 * 2}]
    lmap miss [dict get [predict_test::compare $predictions] misses] {lindex $miss 0}
} -result {bharal:predict:tia:transimpedance:tt_27 bharal:predict:tia:transimpedance:ss_85}

# THE WORST ERROR OF EACH FIGURE
# Errors of unequal size in both orders, of both signs, and a row that was not compared.
test predict-worst-1 {the worst error is the greater in magnitude, the greater first} -body {
    bharal::predict::worst {
        {{tt 27} zt_kohm 2 1 1.0 miss}
        {{ss 85} zt_kohm 1.5 1 0.5 miss}
    }
} -result {zt_kohm {{tt 27} 1.0}}

test predict-worst-2 {the worst error is the greater in magnitude, the greater second} -body {
    bharal::predict::worst {
        {{tt 27} zt_kohm 1.5 1 0.5 miss}
        {{ss 85} zt_kohm 2 1 1.0 miss}
    }
} -result {zt_kohm {{ss 85} 1.0}}

test predict-worst-3 {a negative error of greater magnitude is the worst} -body {
    bharal::predict::worst {
        {{tt 27} bw_mhz 1.1 1 0.1 met}
        {{ss 85} bw_mhz 0.8 1 -0.2 met}
        {{ff 85} bw_mhz 1.15 1 0.15 met}
    }
} -result {bw_mhz {{ss 85} -0.2}}

test predict-worst-4 {a row that was not compared is left out, and each figure has its own worst} -body {
    bharal::predict::worst {
        {{tt 27} in_na 100 {} {} {not compared}}
        {{ss 85} in_na 110 100 0.1 met}
        {{tt 27} settle_ns 9 10 -0.1 met}
    }
} -result {in_na {{ss 85} 0.1} settle_ns {{tt 27} -0.1}}

# DECKS FOR ANOTHER SOURCE
test predict-decks-1 {a design sized for the benches' 0.5 pF runs the benches themselves} -body {
    list [dict get [bharal::predict::decks 0.5] ac] [dict get [bharal::predict::decks 0.5] noise]
} -result [list [file join $bharal::root benches tia ac.sp] [file join $bharal::root benches tia noise.sp]]

test predict-decks-7 {the copies for another source are removed, and the benches themselves are kept} -body {
    set copies [bharal::predict::decks 0.3]
    set folder [file dirname [dict get $copies ac]]
    bharal::predict::remove_copies $copies
    bharal::predict::remove_copies [bharal::predict::decks 0.5]
    list [file exists $folder] [file exists [file join $bharal::root benches tia ac.sp]]
} -result {0 1}

test predict-decks-5 {a params file without source_pf fails before any run} -body {
    bharal::predict::main tia --params [file join $predict_test::cases predict_no_source.tcl] --points {tt 27}
} -returnCodes error -match glob -result {predict: *predict_no_source.tcl sets no source_pf, the source capacitance per input it was sized for}

test predict-decks-6 {a source of 0 pF, just past the least, fails} -body {
    set path [file join $predict_test::scratch predict_zero.tcl]
    set channel [open $path w]
    puts $channel "set block tia\nset source_pf 0"
    close $channel
    bharal::params::source $path
} -returnCodes error -match glob -result {params: source_pf = 0 in *predict_zero.tcl is not a capacitance}

test predict-decks-2 {a design sized for 0.3 pF runs copies with 0.3 pF at both inputs and nothing else changed} -body {
    set decks [bharal::predict::decks 0.3]
    set copy [bharal::params::slurp [dict get $decks startup]]
    set original [bharal::params::slurp [file join $bharal::root benches tia startup.sp]]
    list [regexp -all -line {^CIN[PN] IN[PN] VSS 0\.3p$} $copy] \
        [expr {[string map {"VSS 0.3p" "VSS 0.5p"} $copy] eq $original}]
} -result {2 1}

test predict-decks-3 {a bench with one input capacitor of 0.5 pF cannot take another source and fails} -setup {
    set folder [file join $predict_test::scratch decks]
    file mkdir $folder
    foreach bench $bharal::predict::benches {
        file copy -force [file join $bharal::root benches tia $bench.sp] [file join $folder $bench.sp]
    }
    set text [bharal::params::slurp [file join $folder noise.sp]]
    set channel [open [file join $folder noise.sp] w]
    puts -nonewline $channel [string map {"CINN INN VSS 0.5p" "CINN INN VSS 500f"} $text]
    close $channel
} -body {
    bharal::predict::decks 0.3 $folder
} -returnCodes error -match glob -result {predict: *noise.sp has 0 capacitors CINN of 0.5 pF, not 1, so it cannot take a source of 0.3 pF}

test predict-decks-4 {a params file whose source is not a capacitance fails} -body {
    set path [file join $predict_test::scratch predict_source.tcl]
    set channel [open $path w]
    puts $channel "set block tia\nset source_pf -1"
    close $channel
    bharal::params::source $path
} -returnCodes error -match glob -result {params: source_pf = -1 in *predict_source.tcl is not a capacitance}

# DECKS FOR SIGNOFF'S EXTRACTED NETLIST
test predict-extracted-decks-1 {the ac deck's copy loses its headroom block alone, and the other benches stay as they are} -body {
    set decks [bharal::predict::without_headroom [bharal::predict::decks 0.5]]
    try {
        set copy [bharal::params::slurp [dict get $decks ac]]
        set original [bharal::params::slurp [file join $bharal::root benches tia ac.sp]]
        list [regexp {xdut\.} $copy] [string match "*print zt_kohm*" $copy] \
            [expr {[string length $original] - [string length $copy] > 0}] \
            [expr {[dict get $decks noise] eq [file join $bharal::root benches tia noise.sp]}]
    } finally {
        bharal::predict::remove_copies $decks
    }
} -result {0 1 1 1}

test predict-extracted-decks-2 {a deck that names an internal net outside its headroom block fails} -setup {
    set folder [file join $predict_test::scratch extracted_decks]
    file mkdir $folder
    set text [bharal::params::slurp [file join $bharal::root benches tia noise.sp]]
    set channel [open [file join $folder noise.sp] w]
    puts -nonewline $channel [string map {".control" ".control\nlet x = v(xdut.XP)"} $text]
    close $channel
} -body {
    bharal::predict::without_headroom [dict create noise [file join $folder noise.sp]]
} -returnCodes error -match glob -result {predict: *noise.sp names internal nets outside its headroom block, which the extracted netlist lacks}

test predict-extracted-missing {without signoff's extracted netlist the comparison fails before any run} -body {
    set saved $bharal::predict::extracted_netlist
    set bharal::predict::extracted_netlist build/none/tia.spice
    try {
        bharal::predict::main tia --extracted --points {tt 27}
    } finally {
        set bharal::predict::extracted_netlist $saved
    }
} -returnCodes error -result {predict: no extracted netlist build/none/tia.spice, run signoff run signoff/tia.toml first}

test predict-extracted-netlist {the comparison with signoff's netlist takes no other netlist} -body {
    bharal::predict::main tia --extracted --netlist netlist/tia.spice
} -returnCodes error -result {predict: --extracted compares with signoff's netlist build/signoff/tia/netlists/tia.spice, so it takes no --netlist}

# THE PENDING FILE
test predict-pending-1 {a listed miss passes} -body {
    set comparison [predict_test::compare [predict_test::predictions {ss 85} bw_mhz 2000] {bharal:tables:fingers bharal:predict:tia:bandwidth:ss_85}]
    lassign [lindex [dict get $comparison misses] 0] key predicted simulated error listed
    list [llength [dict get $comparison misses]] $key [format %.4f $error] $listed [bharal::predict::problems $comparison {} signoff/pending]
} -result {1 bharal:predict:tia:bandwidth:ss_85 0.5385 1 {}}

test predict-pending-2 {an unlisted miss fails} -body {
    set comparison [predict_test::compare [predict_test::predictions {ss 85} bw_mhz 2000] {bharal:predict:tia:bandwidth:ss_27}]
    bharal::predict::problems $comparison {} signoff/pending
} -result {{bharal:predict:tia:bandwidth:ss_85 misses by +53.85 % and is missing from signoff/pending}}

test predict-pending-3 {a listed row that is met is flagged} -body {
    set comparison [predict_test::compare [predict_test::predictions] {bharal:predict:tia:settling:tt_27}]
    bharal::predict::problems $comparison {} signoff/pending
} -result {{bharal:predict:tia:settling:tt_27 is listed but met, remove it}}

test predict-pending-4 {a listed row that names no figure and point is flagged} -body {
    set comparison [predict_test::compare [predict_test::predictions] {bharal:predict:tia:bandwith:ss_85 bharal:predict:tia:bandwidth:ss_25}]
    dict get $comparison problems
} -result {{the pending row bharal:predict:tia:bandwidth:ss_25 names no figure and point of the prediction check} {the pending row bharal:predict:tia:bandwith:ss_85 names no figure and point of the prediction check}}

test predict-pending-5 {a listed row of a point that was not run is left alone} -body {
    set comparison [predict_test::compare [predict_test::predictions] {bharal:predict bharal:predict:tia:bandwidth:ff_85}]
    dict get $comparison problems
} -result {}

test predict-pending-6 {keys are the first words of lines that are neither blank nor comments} -setup {
    set channel [file tempfile path /tmp/predict_pending_keys]
    puts $channel "# OWN CHECKS\n\nbharal:predict   the prediction check\n  # indented comment\n  bharal:predict:tia:settling:ff_-40 stays\n"
    close $channel
} -body {
    bharal::predict::pending_keys $path
} -cleanup {
    file delete $path
} -result {bharal:predict bharal:predict:tia:settling:ff_-40}

test predict-pending-7 {a missing pending file fails} -body {
    bharal::predict::pending_keys [file join $predict_test::cases predict_absent_pending]
} -returnCodes error -match glob -result {predict: cannot read the pending file *predict_absent_pending}

test predict-pending-8 {the command fails on a missing pending file before any run} -body {
    bharal::predict::main tia --params $predict_test::design --pending [file join $predict_test::cases predict_absent_pending]
} -returnCodes error -match glob -result {predict: cannot read the pending file *predict_absent_pending}

# FIGURES THAT CANNOT BE COMPARED
test predict-simulated-1 {a figure without a simulated value is not compared and fails} -body {
    set simulated [predict_test::simulated]
    dict unset simulated {ss 85} in_na
    set comparison [predict_test::compare [predict_test::predictions] {} $simulated]
    list [predict_test::unmet $comparison] [dict get $comparison problems]
} -result {{{in_na {ss 85} {} {not compared}}} {{in_na at ss, 85 C was not compared, it has no simulated value}}}

test predict-simulated-2 {a simulated value of 0 is not compared and fails} -body {
    set simulated [predict_test::simulated]
    dict set simulated {tt 27} settle_ns 0.0
    dict get [predict_test::compare [predict_test::predictions] {} $simulated] problems
} -result {{settle_ns at tt, 27 C was not compared, its simulated value 0.0 is not a finite non-zero number}}

# COLLECTING THE RUNS
test predict-collect-1 {a bench result without one of its figures is a failed run} -body {
    set plan [bharal::predict::plan {{tt 27}} netlist.spice]
    set results [list {ok {settle_ns 3.1}} {ok {walk_ps 307.2}} {ok {ipd_ua 0.2}} {ok {in_na 136}} {ok {zt_kohm 3.7 peaking_db 0 idd_ma 1.0}}]
    set collected [bharal::predict::collect $plan $results]
    dict set collected simulated {tt 27} own_walk_ps [format %.2f [dict get $collected simulated {tt 27} own_walk_ps]]
    list [dict get $collected simulated] [dict get $collected failures]
} -result {{{tt 27} {settle_ns 3.1 own_walk_ps 42.49 walk_ps 307.2 ipd_ua 0.2 in_na 136 zt_kohm 3.7 idd_ma 1.0 peaking_db 0}} {{ac bench at tt, 27 C printed no bw_mhz}}}

test predict-collect-4 {a powerdown run without its figure is a failed run} -body {
    set plan [bharal::predict::plan {{tt 27}} netlist.spice]
    set results [list {ok {settle_ns 3.1}} {ok {walk_ps 307.2}} {ok {idd_a 0.2}} {ok {in_na 136}} {ok {zt_kohm 3.7 bw_mhz 900 peaking_db 0 idd_ma 1.0}}]
    dict get [bharal::predict::collect $plan $results] failures
} -result {{powerdown bench at tt, 27 C printed no ipd_ua}}

test predict-collect-2 {a failed run is reported with its bench, corner and temperature} -body {
    set plan [bharal::predict::plan {{ss 85}} netlist.spice]
    set results [list {error {spice: startup.sp timed out after 1800 s, see run.log}} {ok {walk_ps 307.2}} {ok {ipd_ua 0.2}} {ok {in_na 136}} {ok {zt_kohm 3.7 bw_mhz 1300 idd_ma 1.0 peaking_db 0}}]
    dict get [bharal::predict::collect $plan $results] failures
} -result {{startup bench at ss, 85 C failed: spice: startup.sp timed out after 1800 s, see run.log}}

test predict-collect-3 {the plan runs the startup bench first, at seed 1} -body {
    lmap run [bharal::predict::plan {{tt 27} {ff -40}} netlist.spice] {list [lindex $run 0] [lindex $run 1] [file tail [lindex $run 2]] [lindex $run 4]}
} -result {{startup {tt 27} startup.sp {-corner tt -temp 27 -seed 1}} {startup {ff -40} startup.sp {-corner ff -temp -40 -seed 1}} {walk {tt 27} walk.sp {-corner tt -temp 27 -seed 1}} {walk {ff -40} walk.sp {-corner ff -temp -40 -seed 1}} {powerdown {tt 27} powerdown.sp {-corner tt -temp 27 -seed 1}} {powerdown {ff -40} powerdown.sp {-corner ff -temp -40 -seed 1}} {noise {tt 27} noise.sp {-corner tt -temp 27 -seed 1}} {noise {ff -40} noise.sp {-corner ff -temp -40 -seed 1}} {ac {tt 27} ac.sp {-corner tt -temp 27 -seed 1}} {ac {ff -40} ac.sp {-corner ff -temp -40 -seed 1}}}

# ROWS ON THE SCHEMATIC
# Benches at two points, the first a little better on every row than the second.
proc predict_test::benched {args} {
    set good {zt_kohm 3.5 bw_mhz 900 in_na 200 idd_ma 1.0 settle_ns 8 ipd_ua 0.2 peaking_db 0.2 walk_ps 310}
    set simulated [dict create {tt 27} $good {ss 85} $good]
    foreach {point figure value} $args {
        dict set simulated $point $figure $value
    }
    return $simulated
}

proc predict_test::row {rows name} {
    foreach row $rows {
        if {[dict get $row row] eq $name} {
            return [lmap key {worst point met} {dict get $row $key}]
        }
    }
    return "no row $name"
}

foreach {figure name first second worst where} {
    bw_mhz bandwidth 800 900 800 {tt 27}
    bw_mhz bandwidth 900 800 800 {ss 85}
    in_na input_noise 250 200 250 {tt 27}
    in_na input_noise 200 250 250 {ss 85}
} {
    test predict-rows-$name-$first-$second "the row $name takes its worst of $first and $second" -body {
        set rows [bharal::predict::rows [predict_test::benched {tt 27} $figure $first {ss 85} $figure $second] \
            $predict_test::limits {{tt 27} {ss 85}}]
        lrange [predict_test::row $rows $name] 0 1
    } -result [list $worst $where]
}

foreach {figure name value met problems} {
    zt_kohm transimpedance 2.999 0 1
    zt_kohm transimpedance 3.001 1 0
    ipd_ua powerdown_current 5.001 0 1
    ipd_ua powerdown_current 4.999 1 0
    peaking_db peaking 1.001 0 0
} {
    test predict-rows-$name-$value "the row $name at $value: met $met, failing the check $problems" -body {
        set rows [bharal::predict::rows [predict_test::benched {ss 85} $figure $value] $predict_test::limits {{tt 27} {ss 85}}]
        list [lindex [predict_test::row $rows $name] 2] [llength [bharal::predict::row_problems $rows]]
    } -result [list $met $problems]
}

test predict-rows-missing {a point whose runs failed is left out of the rows} -body {
    set simulated [predict_test::benched {ss 85} bw_mhz 600]
    dict unset simulated {ss 85}
    predict_test::row [bharal::predict::rows $simulated $predict_test::limits {{tt 27} {ss 85}}] bandwidth
} -result {900 {tt 27} 1}

test predict-rows-report {a missed binding row names its point and limit} -body {
    set rows [bharal::predict::rows [predict_test::benched {ss 85} bw_mhz 699] $predict_test::limits {{tt 27} {ss 85}}]
    list [bharal::predict::row_problems $rows] [lsearch -inline [bharal::predict::rows_report $rows limits.toml] "| bandwidth *"]
} -result {{{the row bandwidth is missed on the schematic: 699 at ss, 85 C against at least 700}} {| bandwidth | at least 700 | 699 | ss, 85 C | missed |}}

# CHILD RUNS
test predict-child-1 {a child that was killed has failed} -body {
    bharal::spice::outcome "" {CHILDKILLED 4242 SIGKILL {killed}}
} -result {error {spice: the child run was killed by SIGKILL, it printed nothing}}

test predict-child-2 {a child that exits with a code has failed, though it printed a result} -body {
    bharal::spice::outcome "ok {in_na 136}" {CHILDSTATUS 4242 1}
} -result {error {spice: the child run exited with code 1, it printed "ok {in_na 136}"}}

test predict-child-3 {a child that prints more than its result has failed} -body {
    bharal::spice::outcome "warning\nok {in_na 136}" {}
} -result "error {spice: the child run gave no result, it printed \"warning\nok {in_na 136}\"}"

test predict-child-4 {a child's figures that are not names and values fail} -body {
    bharal::spice::outcome "ok {in_na}" {}
} -result {error {spice: the child run gave figures that are not names and values, it printed "ok {in_na}"}}

test predict-child-5 {a good child's result comes back} -body {
    bharal::spice::outcome "ok {in_na 136.0}\n" {}
} -result {ok {in_na 136.0}}

test predict-child-6 {runs side by side keep their order, and the runner's error comes back, without ngspice} -body {
    set missing [file join $predict_test::cases predict_absent_deck.sp]
    bharal::spice::run_side_by_side [list [list $missing netlist.spice {-corner tt}] [list $missing netlist.spice {-corner xx}]] 2
} -match glob -result {{error {spice: cannot read the deck *predict_absent_deck.sp}} {error {spice: cannot read the deck *predict_absent_deck.sp}}}

test predict-child-8 {three runs on one job come back in their order} -body {
    set runs [lmap name {first second third} {list [file join $predict_test::cases predict_absent_$name.sp] netlist.spice {-corner tt}}]
    lmap result [bharal::spice::run_side_by_side $runs 1] {regexp -inline {absent_[a-z]+} [lindex $result 1]}
} -result {absent_first absent_second absent_third}

test predict-child-9 {a child's error of two lines comes back whole} -body {
    bharal::spice::outcome "error {line one\nline two}" {}
} -result {error {line one
line two}}

test predict-child-7 {a job count of 0 fails} -body {
    bharal::spice::run_side_by_side {} 0
} -returnCodes error -result {spice: jobs 0 is not a whole number of at least 1}

# READING THE PREDICTIONS
test predict-read-1 {the stand-in file gives 15 points, with the figures that are carried} -body {
    set predictions [predict_test::read predict_first_cut.tcl]
    list [dict size $predictions] [dict get $predictions {tt 27}]
} -result {15 {zt_kohm 3.772 bw_mhz 1195 peaking_db 0 in_na 135.5 idd_ma 4.528 ipd_ua 0.00749 settle_ns 3.215 walk_ps 300 own_walk_ps 35.29}}

test predict-read-2 {a file without predictions fails} -body {
    predict_test::read predict_no_predictions.tcl
} -returnCodes error -match glob -result {params: *predict_no_predictions.tcl sets no predictions}

test predict-read-3 {a missing point fails} -body {
    predict_test::read predict_missing_point.tcl
} -returnCodes error -match glob -result {predict: *predict_missing_point.tcl has no predictions of ss 85}

test predict-read-4 {a missing figure fails} -body {
    predict_test::read predict_missing_figure.tcl
} -returnCodes error -match glob -result {predict: *predict_missing_figure.tcl has no bw_mhz prediction of ss 85}

test predict-read-5 {a value with its unit fails} -body {
    predict_test::read predict_not_number.tcl
} -returnCodes error -match glob -result {params: the prediction in_na = 134.8nA of ss 85 in *predict_not_number.tcl is not a finite number}

test predict-read-6 {nan fails} -body {
    predict_test::read predict_not_finite.tcl
} -returnCodes error -match glob -result {params: the prediction settle_ns = nan of ss 85 in *predict_not_finite.tcl is not a finite number}

test predict-read-7 {a file that does not evaluate fails} -body {
    predict_test::read predict_garbled.tcl
} -returnCodes error -match glob -result {params: *predict_garbled.tcl does not evaluate: *}

test predict-read-8 {an unknown point fails} -body {
    predict_test::read predict_unknown_point.tcl
} -returnCodes error -match glob -result {predict: *predict_unknown_point.tcl has predictions of the unknown point "tt 25", *}

test predict-read-9 {a point written twice fails} -body {
    predict_test::read predict_point_twice.tcl
} -returnCodes error -match glob -result {params: predictions in *predict_point_twice.tcl names a point twice}

test predict-read-10 {a missing file fails} -body {
    predict_test::read predict_absent.tcl
} -returnCodes error -match glob -result {params: cannot read *predict_absent.tcl}

# POINTS
test predict-points-1 {one point, and two as pairs or as words} -body {
    list [bharal::predict::parse_points {tt 27} $predict_test::known] \
        [bharal::predict::parse_points {{tt 27} {ss 85}} $predict_test::known] \
        [bharal::predict::parse_points {tt -40 ss 85} $predict_test::known]
} -result {{{tt 27}} {{tt 27} {ss 85}} {{tt -40} {ss 85}}}

test predict-points-2 {an unknown point fails} -body {
    bharal::predict::parse_points {tt 25} $predict_test::known
} -returnCodes error -result {predict: --points names tt 25, which is not one of the 15 points of the specification}

test predict-points-3 {a point without its temperature fails} -body {
    bharal::predict::parse_points {tt 27 ss} $predict_test::known
} -returnCodes error -result {predict: --points tt 27 ss is not a list of corners and temperatures}

test predict-points-4 {a point named twice fails} -body {
    bharal::predict::parse_points {{tt 27} {ss 85} {tt 27}} $predict_test::known
} -returnCodes error -result {predict: --points names tt 27 twice}

test predict-points-5 {an unbalanced list fails} -body {
    bharal::predict::parse_points "\{tt 27\} \{ss 85" $predict_test::known
} -returnCodes error -result "predict: --points \{tt 27\} \{ss 85 is not a list of corners and temperatures"

test predict-points-6 {--points given twice fails before any run} -body {
    bharal::predict::main tia --params $predict_test::design --points {tt 27} --points {ss 85}
} -returnCodes error -result {predict: --points is given twice}

test predict-points-7 {the points are the corners and temperatures of the specification that the design was sized for} -body {
    bharal::size::points [bharal::size::limits [file join $predict_test::cases predict_limits_other_temps.toml]]
} -result {{tt 0} {tt 60}}

test predict-points-8 {a point of the default 15 that the specification lacks fails} -body {
    bharal::predict::parse_points {tt 27} [bharal::size::points [bharal::size::limits [file join $predict_test::cases predict_limits_other_temps.toml]]]
} -returnCodes error -result {predict: --points names tt 27, which is not one of the 2 points of the specification}

# OPTIONS
test predict-options-1 {--jobs 0 fails through the command} -body {
    bharal::predict::main tia --jobs 0
} -returnCodes error -result {predict: --jobs 0 is not a whole number of at least 1}

test predict-options-2 {a missing netlist fails before any run} -body {
    bharal::predict::main tia --netlist [file join $predict_test::cases predict_absent.spice]
} -returnCodes error -match glob -result {predict: cannot read the netlist *predict_absent.spice}

test predict-options-3 {a folder given as the netlist fails before any run} -body {
    bharal::predict::main tia --netlist $predict_test::cases
} -returnCodes error -result "predict: cannot read the netlist $predict_test::cases"

test predict-options-4 {a params file without its specification fails before any run} -body {
    bharal::predict::main tia --params [file join $predict_test::cases predict_first_cut.tcl]
} -returnCodes error -match glob -result {predict: *predict_first_cut.tcl sets no limits, the specification it was sized for}

# REPORT
test predict-report-1 {the unlisted cell's words stand once in the output, in the miss table} -body {
    set comparison [predict_test::compare [predict_test::predictions {tt 27} in_na 204] {bharal:predict:tia:transimpedance:ss_85}]
    set report [bharal::predict::report $comparison {} signoff/pending]
    set problems [bharal::predict::problems $comparison {} signoff/pending]
    list [predict_test::count [join [concat $report $problems] \n] "not in signoff/pending"] \
        [lsearch -inline $report {| bharal:predict:tia:input_noise:tt_27 *}] [llength $problems]
} -result {1 {| bharal:predict:tia:input_noise:tt_27 | 204 | 136 | +50.00 % | not in signoff/pending |  |} 2}

test predict-report-2 {without misses there is no miss table} -body {
    set report [bharal::predict::report [predict_test::compare [predict_test::predictions]] {} signoff/pending]
    list [llength $report] [lsearch $report Misses:] [lindex $report end]
} -result {22 -1 {10 of 10 figures compared, 0 not formed, 0 runs failed, 0 misses of which 0 unlisted}}

# PREDICTIONS NOT FORMED
test predict-unformed-1 {a point without predictions gives a miss of each figure with its reason} -body {
    set reasons [dict create {ss 85} "devices: sg13_lv_nmos of 8 um in 2 fingers has cgd -3.347e-16 F, not positive"]
    set predictions [dict remove [predict_test::predictions] {ss 85}]
    set comparison [predict_test::compare $predictions {} "" $reasons]
    list [predict_test::unmet $comparison] [lmap miss [dict get $comparison misses] {lindex $miss 0}] \
        [lsort -unique [lmap miss [dict get $comparison misses] {lindex $miss 5}]]
} -result {{{zt_kohm {ss 85} {} {not formed}} {bw_mhz {ss 85} {} {not formed}} {in_na {ss 85} {} {not formed}} {settle_ns {ss 85} {} {not formed}} {own_walk_ps {ss 85} {} {not formed}}} {bharal:predict:tia:transimpedance:ss_85 bharal:predict:tia:bandwidth:ss_85 bharal:predict:tia:input_noise:ss_85 bharal:predict:tia:settling:ss_85 bharal:predict:tia:walk:ss_85} {{devices: sg13_lv_nmos of 8 um in 2 fingers has cgd -3.347e-16 F, not positive}}}

test predict-unformed-2 {a miss that was not formed prints its reason in the miss table and fails unlisted} -body {
    set reasons [dict create {ss 85} "size: the bias line at ss, 85 C does not settle in 30 steps"]
    set comparison [predict_test::compare [dict remove [predict_test::predictions] {ss 85}] {bharal:predict:tia:settling:ss_85} "" $reasons]
    set report [bharal::predict::report $comparison {} signoff/pending]
    list [lsearch -inline $report {| bharal:predict:tia:bandwidth:ss_85 *}] \
        [lsearch -inline $report {| bharal:predict:tia:settling:ss_85 *}] \
        [lindex $report end] [bharal::predict::problems $comparison {} signoff/pending]
} -result {{| bharal:predict:tia:bandwidth:ss_85 | not formed | 1300 |  | not in signoff/pending | size: the bias line at ss, 85 C does not settle in 30 steps |} {| bharal:predict:tia:settling:ss_85 | not formed | 3.1 |  | listed | size: the bias line at ss, 85 C does not settle in 30 steps |} {5 of 10 figures compared, 5 not formed, 0 runs failed, 5 misses of which 4 unlisted} {{bharal:predict:tia:transimpedance:ss_85 was not formed and is missing from signoff/pending} {bharal:predict:tia:bandwidth:ss_85 was not formed and is missing from signoff/pending} {bharal:predict:tia:input_noise:ss_85 was not formed and is missing from signoff/pending} {bharal:predict:tia:walk:ss_85 was not formed and is missing from signoff/pending}}}

test predict-unformed-3 {a listed miss that was not formed passes, and is not met} -body {
    set reasons [dict create {tt 27} "tables: L 0.13 um is off the grid"]
    set pending [lmap figure {transimpedance bandwidth input_noise settling walk} {string cat bharal:predict:tia:$figure:tt_27}]
    set comparison [predict_test::compare [dict remove [predict_test::predictions] {tt 27}] $pending "" $reasons]
    list [bharal::predict::problems $comparison {} signoff/pending] [dict size [bharal::predict::worst [dict get $comparison rows]]]
} -result {{} 5}

# FRESH AGAINST WRITTEN
# The params file writes four significant digits, so 1161.4 and 1161 agree and 1162 differs.
test predict-drift-1 {a fresh figure that differs in the fourth digit is printed, one that differs in the fifth is not} -body {
    set written [dict create {tt 27} {zt_kohm 3.657 bw_mhz 1161 peaking_db 0 in_na 189.5 idd_ma 0.7734 ipd_ua 4.894e-05 settle_ns 6.91 walk_ps 308.7 own_walk_ps 43.99}]
    set fresh $written
    dict set fresh {tt 27} bw_mhz 1161.4
    dict set fresh {tt 27} in_na 189.6
    dict set fresh {tt 27} ipd_ua 4.8944e-05
    bharal::predict::drift $fresh $written {{tt 27}}
} -result {{{tt 27} in_na 189.5 189.6}}

test predict-drift-2 {a figure that the params file lacks reads as absent, and a point not formed is left to the miss table} -body {
    set written [dict create {tt 27} {zt_kohm 3.657 bw_mhz 1161 in_na 189.5 idd_ma 0.7734 ipd_ua 4.894e-05 settle_ns 6.91 walk_ps 308.7 own_walk_ps 43.99} {ss 85} {}]
    set fresh [dict create {tt 27} {zt_kohm 3.657 bw_mhz 1161 peaking_db 0 in_na 189.5 idd_ma 0.7734 ipd_ua 4.894e-05 settle_ns 6.91 walk_ps 308.7 own_walk_ps 43.99}]
    bharal::predict::drift $fresh $written {{tt 27} {ss 85}}
} -result {{{tt 27} peaking_db absent 0}}

test predict-drift-3 {the report names the params file and every differing figure} -body {
    bharal::predict::drift_report {{{tt 27} in_na 189.5 189.6} {{ss 85} bw_mhz 868.8 870.1}} designs/tia/params.tcl
} -result {{2 fresh predictions differ from those that designs/tia/params.tcl writes, at its precision of %.4g:} {} {| point | figure | written | fresh |} |---|---|---|---| {| tt, 27 C | in_na | 189.5 | 189.6 |} {| ss, 85 C | bw_mhz | 868.8 | 870.1 |}}

# TABLES
test predict-tables-1 {a missing table fails} -body {
    bharal::predict::tables $predict_test::cases {tt}
} -returnCodes error -match glob -result {predict: cannot read the table *cases/tt.tsv, run bin/bharal tables first}

test predict-tables-2 {a garbled table fails} -setup {
    file mkdir [file join $predict_test::scratch garbled]
    file copy -force [file join $predict_test::cases tables_garbled.tsv] [file join $predict_test::scratch garbled tt.tsv]
} -body {
    bharal::predict::tables [file join $predict_test::scratch garbled] {tt}
} -returnCodes error -match glob -result {tables: *garbled/tt.tsv line * is garbled: *}

test predict-tables-3 {a table of another corner under this corner's name fails} -setup {
    file mkdir [file join $predict_test::scratch other]
    file copy -force [file join $predict_test::cases tables_short_tt.tsv] [file join $predict_test::scratch other ss.tsv]
} -body {
    bharal::predict::tables [file join $predict_test::scratch other] {ss}
} -returnCodes error -match glob -result {predict: *other/ss.tsv is the table of corner tt, not ss}

# FORMING ON THE SHORT TABLE
# The committed sizes at tt, 27 C on the unit tests' short table.
proc predict_test::form {limits {table ""}} {
    variable cases
    variable design
    if {$table eq ""} {
        set table [bharal::tables::load [file join $cases tables_short_tt.tsv]]
    }
    set instances [dict get [bharal::params::read $design] instances]
    return [bharal::predict::form $instances [dict create tt $table] $limits 0.5e-12 {{tt 27}}]
}

test predict-form-1 {the committed sizes form every written figure at a point of the short table, at the corner's 1.2 V} -body {
    set formed [predict_test::form $predict_test::limits]
    set figures [dict get $formed predictions {tt 27}]
    list [dict get $formed reasons] [lmap figure $bharal::size::printed {bharal::tables::finite [dict get $figures $figure]}]
} -result {{} {1 1 1 1 1 1 1 1 1}}

# The header MPD is looked up with its gate at the supply, and the tables' VGS ends at 1.2 V, so
# a corner at 1.2001 V puts that bias point 0.1 mV past the grid.
test predict-form-2 {a bias point just past the grid leaves the point unformed, with the device named} -body {
    set limits $predict_test::limits
    dict set limits corners tt vdd 1.2001
    set formed [predict_test::form $limits]
    list [dict get $formed predictions] [dict get $formed reasons]
} -match glob -result {{} {{tt 27} {devices: sg13_lv_pmos of 4 um in 1 finger: tables: VGS 1.2001 V is off the grid of *tables_short_tt.tsv, which spans 0 to 1.2 V}}}

test predict-form-3 {a point whose temperature the table lacks is unformed} -body {
    set formed [bharal::predict::form [dict get [bharal::params::read $predict_test::design] instances] \
        [dict create tt [bharal::tables::load [file join $predict_test::cases tables_short_tt.tsv]]] $predict_test::limits 0.5e-12 {{tt -40}}]
    dict get $formed reasons
} -match glob -result {{tt -40} {devices: *: tables: temp -40 C is not on the grid of *tables_short_tt.tsv, which has 27, 85 C}}

# A stand-in for the sizer's point, given for one test and then put back, gives what the tables
# cannot: an error of no known kind and a figure that is not finite.
proc predict_test::with_point {body script} {
    rename ::bharal::size::predict_point ::predict_test::sizer_point
    proc ::bharal::size::predict_point {instances tables limits cin corner temp} $body
    try {
        return [uplevel 1 $script]
    } finally {
        rename ::bharal::size::predict_point {}
        rename ::predict_test::sizer_point ::bharal::size::predict_point
    }
}

test predict-form-5.1 {a pulse response that cannot be formed leaves the point unformed with its reason} -body {
    predict_test::with_point {error "pulses: the pulse response is not positive"} {
        dict get [bharal::predict::form {} {} {} 0.5e-12 {{tt 27}}] reasons
    }
} -result {{tt 27} {pulses: the pulse response is not positive}}

test predict-form-5 {an error of no known kind leaves the point unformed, named as unexpected, with its first line} -body {
    predict_test::with_point {error "can't read \"x\": no such variable\nwhile executing"} {
        dict get [bharal::predict::form {} {} {} 0.5e-12 {{tt 27}}] reasons
    }
} -result {{tt 27} {unexpected error: can't read "x": no such variable}}

test predict-form-6 {a compared figure that is not finite leaves the point unformed, and one that is not compared does not} -body {
    set reasons {}
    foreach values {
        {zt_kohm 3.6 bw_mhz nan in_na 200 settle_ns 7 own_walk_ps 44}
        {zt_kohm 3.6 bw_mhz 1000 in_na 200 settle_ns 7 own_walk_ps 44 peaking_db inf}
    } {
        lappend reasons [predict_test::with_point [list return $values] {
            dict get [bharal::predict::form {} {} {} 0.5e-12 {{tt 27}}] reasons
        }]
    }
    list $reasons [info procs ::predict_test::sizer_point]
} -result {{{{tt 27} {the sizer gives bw_mhz nan, not finite}} {}} {}}

# The built tables of every corner, which make check writes before the suite.
test predict-form-4 {fresh predictions of the committed design equal those written, at all 15 points to the digits written} -body {
    set tables [bharal::predict::tables [file join $bharal::root build tables] {tt ff ss fs sf}]
    set instances [dict get [bharal::params::read $predict_test::design] instances]
    set formed [bharal::predict::form $instances $tables $predict_test::limits 0.5e-12 $predict_test::known]
    list [dict size [dict get $formed predictions]] [dict get $formed reasons] \
        [bharal::predict::drift [dict get $formed predictions] [bharal::params::predictions $predict_test::design] $predict_test::known]
} -result {15 {} {}}

# W AND L EXCHANGED
# The fault gmid_wl_swapped's patch, applied to a copy of the driver, writes a tt table at L 0.13 um
# and 27 C in about 2 s. The bias diode MB of 8 um in two fingers then has a negative cgd.
proc predict_test::exchanged {} {
    variable scratch
    variable exchanged
    if {[info exists exchanged]} {
        return $exchanged
    }
    set copy [file join $scratch exchanged]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $bharal::root lib] [file join $bharal::root bin] $copy
    exec patch -p1 --batch --forward --quiet -d $copy -i [file join $bharal::root tests faults gmid_wl_swapped.patch]
    exec [info nameofexecutable] [file join $copy bin bharal] tables --corner tt --lengths 0.13 --temps 27 --jobs 1 \
        --out [file join $copy tables]
    set exchanged [file join $copy tables]
    return $exchanged
}

test predict-exchanged-1 {the exchanged tables leave the point unformed on the bias diode's cgd, not with a Tcl error} -body {
    set formed [predict_test::form $predict_test::limits [bharal::tables::load [file join [predict_test::exchanged] tt.tsv]]]
    dict get $formed reasons
} -match regexp -result {^\{tt 27\} \{devices: sg13_lv_nmos of 8 um in 2 fingers has cgd -3\.[0-9]+e-16 F, not positive\}$}

# THE COMMAND WITH NGSPICE
# One or two points only, to keep the suite short. Returns the exit status, standard output and
# error, and the pending file, which holds no row of the prediction check.
proc predict_test::command {args} {
    set channel [file tempfile pending /tmp/predict_pending]
    puts $channel "# OWN CHECKS\nbharal:predict   the prediction check has not run on a block yet"
    close $channel
    set channel [file tempfile out /tmp/predict_out]
    close $channel
    set channel [file tempfile err /tmp/predict_err]
    close $channel
    set status [catch {
        exec [info nameofexecutable] [file join $bharal::root bin bharal] predict tia \
            --pending $pending --jobs 2 {*}$args > $out 2> $err
    }]
    set result [list $status [bharal::params::slurp $out] [bharal::params::slurp $err] $pending]
    file delete $pending $out $err
    return $result
}

test predict-command-1 {the committed design passes at tt, 27 C, its fresh predictions equal to those written} -body {
    lassign [predict_test::command --points {tt 27}] status out err
    list $status [regexp -all -line {^\| tt, 27 C \| .* \| met \|$} $out] \
        [string match {*5 of 5 figures compared, 0 not formed, 0 runs failed, 0 misses*} $out] \
        [string match {*The fresh predictions equal those that designs/tia/params.tcl writes, to its precision of %.4g.*} $out] \
        [regexp -all -line {^\| [a-z_]+( \(stretch\))? \| at (least|most) [0-9.]+ \| [0-9.e+-]+ \| tt, 27 C \| met \|$} $out] $err
} -result {0 5 1 1 7 {}}
# Of the eight rows, the stretch walk row misses at tt, 27 C on the schematic (307.2 ps against at most 300).

# The committed design with RF half as long: about half the transimpedance is predicted, while
# the committed netlist keeps the whole RF. In a run of this test the transimpedance, bandwidth and
# noise missed by -53, +36 and +50 %, each unlisted.
test predict-command-2 {a design whose RF differs from the netlist's misses the transimpedance and fails as unlisted} -setup {
    set params [dict get [bharal::params::read $predict_test::design] instances]
    foreach name {RFP RFN} {
        dict set params $name l [expr {[dict get $params $name l] / 2}]
    }
    set path [file join $predict_test::scratch rf_halved.tcl]
    bharal::size::write $path $params [bharal::params::predictions $predict_test::design] "predict.test" signoff/tia.limits.toml 0.5e-12
} -body {
    lassign [predict_test::command --params $path --points {tt 27}] status out err pending
    list $status \
        [regexp -- "\n\\| bharal:predict:tia:transimpedance:tt_27 \\| 1\.\[0-9\]+ \\| 3\.\[0-9\]+ \\| -5\[0-9.\]+ % \\| not in [string map {/ \\/ . \\.} $pending] \\|  \\|\n" $out] \
        [predict_test::count $out$err "not in $pending"] \
        [string match "*bharal:predict:tia:transimpedance:tt_27 misses by -* and is missing from $pending*" $err] \
        [string match "*fresh predictions differ from those that $path writes*| tt, 27 C | zt_kohm | [format %.4g [dict get [bharal::params::predictions $predict_test::design] {tt 27} zt_kohm]] | 1.*" $out]
} -result {1 1 3 1 1}

test predict-command-3 {the exchanged tables leave every figure unformed, listed in the miss table with the reason} -body {
    lassign [predict_test::command --tables [predict_test::exchanged] --points {tt 27}] status out err pending
    list $status \
        [regexp -all -line "^\\| bharal:predict:tia:\[a-z_\]+:tt_27 \\| not formed \\| \[0-9.\]+ \\|  \\| not in \[^|\]+ \\| devices: sg13_lv_nmos of 8 um in 2 fingers has cgd -3\\.\[0-9\]+e-16 F, not positive \\|\$" $out] \
        [predict_test::count $out "not in $pending"] [string match {*Error*while executing*} $out$err]
} -result {1 5 5 0}

# A specification at 0 and 60 C with short tables built at those temperatures, and a params file
# that the sizer's writer writes from the committed sizes at those points.
test predict-command-4 {the points come from the params file's specification, here at 0 and 60 C} -setup {
    set limitsName tests/cases/predict_limits_other_temps.toml
    set tables [file join $predict_test::scratch other_temps]
    set instances [dict get [bharal::params::read $predict_test::design] instances]
    set lengths [lsort -real -unique [lmap {name values} $instances {expr {[dict exists $values ng] ? [dict get $values l] : [continue]}}]]
    exec [info nameofexecutable] [file join $bharal::root bin bharal] tables --corner tt --lengths [join $lengths ,] --temps 0,60 --jobs 2 --out $tables
    set limits [bharal::size::limits [file join $bharal::root $limitsName]]
    set predictions [bharal::size::predictions $instances [dict create tt [bharal::tables::load [file join $tables tt.tsv]]] $limits 0.5e-12]
    set path [file join $predict_test::scratch other_temps.tcl]
    bharal::size::write $path $instances $predictions "predict.test" $limitsName 0.5e-12
} -body {
    lassign [predict_test::command --params $path --tables $tables] status out err
    list $status [regexp {10 runs at 2 of 2 points} $out] [regexp -all -line {^\| tt, (0|60) C \| .* \| met \|$} $out] $err
} -result {0 1 10 {}}
file delete -force $predict_test::scratch
cleanupTests

# THE AMPLIFIER'S OWN WALK
# Design review R14: on the walk itself a predictor that ignores the amplifier passes, so the check
# compares the walk less the Gaussian's own 264.7 ps. The walk bench reads 307.58 ps on the committed
# schematic at tt, 27 C (reports/tia/timing.md, section Walk), an own walk of 42.87 ps.
proc predict_test::walk_against_bench {} {
    variable limits
    set formed [predict_test::form $limits [bharal::tables::load [file join $bharal::root build tables tt.tsv]]]
    set predicted [dict get $formed predictions {tt 27}]
    set simulated [dict create {tt 27} [dict merge $predicted {own_walk_ps 42.867}]]
    set comparison [bharal::predict::compare [dict create {tt 27} $predicted] $simulated {} {{tt 27}} {{tt 27}}]
    return [lmap row [dict get $comparison rows] {
        expr {[lindex $row 1] eq "own_walk_ps" ? [list [format %.1f [lindex $row 2]] [lindex $row 5]] : [continue]}
    }]
}

test predict-walk-1 {the sizer's own walk meets the bench's at tt, 27 C} -body {
    predict_test::walk_against_bench
} -result {{44.3 met}}
# params.tcl writes 44.27 ps at tt, 27 C, 3.3 % above the bench's 42.87 ps.

test predict-walk-2 {a predictor that returns the Gaussian's 264.7 ps misses} -body {
    rename ::bharal::pulses::walk_ps ::predict_test::sizer_walk
    proc ::bharal::pulses::walk_ps {expansion} {
        return [bharal::pulses::gaussian_walk_ps]
    }
    try {
        predict_test::walk_against_bench
    } finally {
        rename ::bharal::pulses::walk_ps {}
        rename ::predict_test::sizer_walk ::bharal::pulses::walk_ps
    }
} -result {{0.0 miss}}
# Its own walk is 0 against 42.87 ps, an error of -100 %. On the walk itself it would read
# 264.7 against 307.6 ps, -13.9 %, inside the 30 %.

test predict-walk-3 {the bench's walk less the Gaussian's is the simulated own walk} -body {
    set plan [bharal::predict::plan {{tt 27}} netlist.spice]
    set results [list {ok {settle_ns 3.1}} {ok {walk_ps 264.71287}} {ok {ipd_ua 0.2}} {ok {in_na 136}} {ok {zt_kohm 3.7 bw_mhz 900 peaking_db 0 idd_ma 1.0}}]
    format %.5f [dict get [bharal::predict::collect $plan $results] simulated {tt 27} own_walk_ps]
} -result 0.00000

# The prediction check: its comparison, inputs and child runs without ngspice, and the command at one point with it.
package require tcltest
namespace import ::tcltest::*
lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require bharal

namespace eval predict_test {
    variable cases [file normalize [file join [file dirname [info script]] cases]]
    variable point {tt 27}
    variable other {ss 85}

    # Figures that meet any prediction here, since every error is 0.
    variable exact {zt_kohm 3.7 bw_mhz 1300 in_na 136 settle_ns 3.1}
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

proc predict_test::compare {predictions {pending {}} {simulated ""}} {
    if {$simulated eq ""} {
        set simulated [predict_test::simulated]
    }
    return [bharal::predict::compare $predictions $simulated $pending [list $predict_test::point $predict_test::other]]
}

proc predict_test::read {name} {
    variable cases
    return [bharal::predict::read_predictions [file join $cases $name]]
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
    set simulated [dict create {tt 27} {zt_kohm 1.0 bw_mhz 1.0 in_na 100 settle_ns 100} {ss 85} {zt_kohm 1.0 bw_mhz 1.0 in_na 100 settle_ns 100}]
    set predictions [dict create {tt 27} {zt_kohm 1.3 bw_mhz 0.7 in_na 130 settle_ns 70} {ss 85} {zt_kohm 1.0 bw_mhz 1.0 in_na 100 settle_ns 100}]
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
    set path [file join $bharal::root build tests predict_zero_[pid].tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "set block tia\nset source_pf 0"
    close $channel
    bharal::params::source $path
} -returnCodes error -match glob -result {params: source_pf = 0 in *predict_zero_*.tcl is not a capacitance}

test predict-decks-2 {a design sized for 0.3 pF runs copies with 0.3 pF at both inputs and nothing else changed} -body {
    set decks [bharal::predict::decks 0.3]
    set copy [bharal::params::slurp [dict get $decks startup]]
    set original [bharal::params::slurp [file join $bharal::root benches tia startup.sp]]
    list [regexp -all -line {^CIN[PN] IN[PN] VSS 0\.3p$} $copy] \
        [expr {[string map {"VSS 0.3p" "VSS 0.5p"} $copy] eq $original}]
} -result {2 1}

test predict-decks-3 {a bench with one input capacitor of 0.5 pF cannot take another source and fails} -setup {
    set folder [file join $bharal::root build tests predict_decks_[pid]]
    file mkdir $folder
    foreach bench {startup noise ac} {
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
    set path [file join $bharal::root build tests predict_source_[pid].tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "set block tia\nset source_pf -1"
    close $channel
    bharal::params::source $path
} -returnCodes error -match glob -result {params: source_pf = -1 in *predict_source_*.tcl is not a capacitance}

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
    bharal::predict::main tia --params [file join $predict_test::cases predict_first_cut.tcl] --pending [file join $predict_test::cases predict_absent_pending]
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
    set results [list {ok {settle_ns 3.1}} {ok {in_na 136}} {ok {zt_kohm 3.7 peaking_db 0}}]
    set collected [bharal::predict::collect $plan $results]
    list [dict get $collected simulated] [dict get $collected failures]
} -result {{{tt 27} {settle_ns 3.1 in_na 136 zt_kohm 3.7}} {{ac bench at tt, 27 C printed no bw_mhz}}}

test predict-collect-2 {a failed run is reported with its bench, corner and temperature} -body {
    set plan [bharal::predict::plan {{ss 85}} netlist.spice]
    set results [list {error {spice: startup.sp timed out after 1800 s, see run.log}} {ok {in_na 136}} {ok {zt_kohm 3.7 bw_mhz 1300}}]
    dict get [bharal::predict::collect $plan $results] failures
} -result {{startup bench at ss, 85 C failed: spice: startup.sp timed out after 1800 s, see run.log}}

test predict-collect-3 {the plan runs the startup bench first, at seed 1} -body {
    lmap run [bharal::predict::plan {{tt 27} {ff -40}} netlist.spice] {list [lindex $run 0] [lindex $run 1] [file tail [lindex $run 2]] [lindex $run 4]}
} -result {{startup {tt 27} startup.sp {-corner tt -temp 27 -seed 1}} {startup {ff -40} startup.sp {-corner ff -temp -40 -seed 1}} {noise {tt 27} noise.sp {-corner tt -temp 27 -seed 1}} {noise {ff -40} noise.sp {-corner ff -temp -40 -seed 1}} {ac {tt 27} ac.sp {-corner tt -temp 27 -seed 1}} {ac {ff -40} ac.sp {-corner ff -temp -40 -seed 1}}}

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
} -result {15 {zt_kohm 3.772 bw_mhz 1195 peaking_db 0 in_na 135.5 idd_ma 4.528 ipd_ua 0.00749 settle_ns 3.215}}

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
    list [bharal::predict::parse_points {tt 27}] [bharal::predict::parse_points {{tt 27} {ss 85}}] [bharal::predict::parse_points {tt -40 ss 85}]
} -result {{{tt 27}} {{tt 27} {ss 85}} {{tt -40} {ss 85}}}

test predict-points-2 {an unknown point fails} -body {
    bharal::predict::parse_points {tt 25}
} -returnCodes error -result {predict: --points names tt 25, which is not one of the 15 points}

test predict-points-3 {a point without its temperature fails} -body {
    bharal::predict::parse_points {tt 27 ss}
} -returnCodes error -result {predict: --points tt 27 ss is not a list of corners and temperatures}

# REPORT
test predict-report-1 {the unlisted cell's words stand once in the output, in the miss table} -body {
    set comparison [predict_test::compare [predict_test::predictions {tt 27} in_na 204] {bharal:predict:tia:transimpedance:ss_85}]
    set report [bharal::predict::report $comparison {} signoff/pending]
    set problems [bharal::predict::problems $comparison {} signoff/pending]
    list [predict_test::count [join [concat $report $problems] \n] "not in signoff/pending"] \
        [lsearch -inline $report {| bharal:predict:tia:input_noise:tt_27 *}] [llength $problems]
} -result {1 {| bharal:predict:tia:input_noise:tt_27 | 204 | 136 | +50.00 % | not in signoff/pending |} 2}

test predict-report-2 {without misses there is no miss table} -body {
    set report [bharal::predict::report [predict_test::compare [predict_test::predictions]] {} signoff/pending]
    list [llength $report] [lsearch $report Misses:] [lindex $report end]
} -result {19 -1 {8 of 8 figures compared, 0 runs failed, 0 misses of which 0 unlisted}}

# THE COMMAND WITH NGSPICE
# One point only, to keep the suite short. The stand-in predictions are the first cut's
# extracted figures. In a run of this command at tt, 27 C the bandwidth came 8.7 % below the
# schematic's ac bench and the other three figures within 5 % of theirs.
proc predict_test::command {params} {
    variable cases
    set channel [file tempfile pending /tmp/predict_pending]
    puts $channel "# OWN CHECKS\nbharal:predict   the prediction check has not run on a block yet"
    close $channel
    set channel [file tempfile out /tmp/predict_out]
    close $channel
    set channel [file tempfile err /tmp/predict_err]
    close $channel
    set status [catch {
        exec [info nameofexecutable] [file join $bharal::root bin bharal] predict tia \
            --params [file join $cases $params] --netlist [file join $cases first_cut.spice] \
            --pending $pending --points {tt 27} --jobs 2 > $out 2> $err
    }]
    set result [list $status [bharal::params::slurp $out] [bharal::params::slurp $err] $pending]
    file delete $pending $out $err
    return $result
}

test predict-command-1 {the first cut's figures as predictions pass at tt, 27 C} -body {
    lassign [predict_test::command predict_first_cut.tcl] status out err
    list $status [llength [regexp -all -inline {\| met \|} $out]] [string match {*4 of 4 figures compared, 0 runs failed, 0 misses*} $out] $err
} -result {0 4 1 {}}

test predict-command-2 {an input noise 50 % too high at tt, 27 C misses and fails as unlisted} -body {
    lassign [predict_test::command predict_first_cut_off.tcl] status out err pending
    list $status \
        [regexp -- "\n\\| bharal:predict:tia:input_noise:tt_27 \\| 203.3 \\| 13\[0-9.\]+ \\| \\+4\[0-9.\]+ % \\| not in [string map {/ \\/ . \\.} $pending] \\|\n" $out] \
        [predict_test::count $out$err "not in $pending"] \
        [string match "*bharal:predict:tia:input_noise:tt_27 misses by +* and is missing from $pending*" $err]
} -result {1 1 1 1}

cleanupTests

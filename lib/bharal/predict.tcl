# The prediction check: predictions formed afresh from the sizes and the tables, against the TIA's benches at the corner points.
namespace eval bharal::predict {
    # Compared figures, each with the bench that prints it, its name in pending keys and its label.
    variable figures {
        zt_kohm {bench ac name transimpedance label "transimpedance (kOhm)"}
        bw_mhz {bench ac name bandwidth label "bandwidth (MHz)"}
        in_na {bench noise name input_noise label "input noise (nA)"}
        settle_ns {bench startup name settling label "settling (ns)"}
        own_walk_ps {bench walk name walk label "amplifier's own walk (ps)"}
    }

    # Figures that the rows read beside the compared ones, each with the bench that prints it.
    variable row_figures {idd_ma ac peaking_db ac ipd_ua powerdown walk_ps walk}

    # The long transients go first, so that the short runs fill the end.
    variable benches {startup walk powerdown noise ac}

    # A figure misses when its error passes 30 %. The limit carries 1e-9 of slack so that an
    # error of exactly 30 % does not become a miss through rounding, as 1.3 / 1.0 - 1 does.
    variable limit 0.3
    variable slack 1e-9

    # The source capacitance per input that the benches hold, in pF.
    variable bench_source [expr {$::bharal::smallsignal::source_capacitance * 1e12}]

    # Errors of the lookups, the sizer's operating point, the solver and the pulse response, which
    # leave a prediction unformed. Any other error is named as unexpected in its reason.
    variable lookup_errors {^(devices|tables|size|smallsignal|pulses): }

    # Signoff's extracted netlist of its last run, which --extracted compares with, and the figures
    # that the half circuit then forms with the wiring that the params file writes.
    variable extracted_netlist build/signoff/tia/netlists/tia.spice
    variable wired_figures {zt_kohm bw_mhz peaking_db in_na walk_ps own_walk_ps}
}

# COMMAND
proc bharal::predict::main {args} {
    variable benches
    variable extracted_netlist
    variable wired_figures
    set usage "usage: bharal predict tia ?--params FILE? ?--netlist FILE? ?--pending FILE? ?--tables DIR? ?--jobs N? ?--points {CORNER TEMP ...}? ?--extracted?"
    set extracted [expr {"--extracted" in $args}]
    set args [lsearch -all -inline -not -exact $args --extracted]
    set args [lassign $args block]
    if {$block ne "tia" || [llength $args] % 2 != 0} {
        error $usage
    }

    # Default paths are shown as the repository's files write them, so that the miss table names
    # signoff/pending and not a full path.
    set shown [dict create --params designs/tia/params.tcl --netlist netlist/tia.spice --pending signoff/pending --tables build/tables]
    set paths [dict map {option path} $shown {file join $bharal::root $path}]
    set jobs ""
    set pointsText ""
    set given {}
    foreach {option value} $args {
        if {$option in $given} {
            error "predict: $option is given twice"
        }
        lappend given $option
        switch -- $option {
            --params - --netlist - --pending - --tables {
                dict set shown $option $value
                dict set paths $option $value
            }
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "predict: --jobs $value is not a whole number of at least 1"
                }
                set jobs $value
            }
            --points {
                set pointsText $value
            }
            default { error $usage }
        }
    }
    if {$jobs eq ""} {
        set jobs [bharal::tables::cores]
    }
    if {$extracted} {
        if {"--netlist" in $given} {
            error "predict: --extracted compares with signoff's netlist $extracted_netlist, so it takes no --netlist"
        }
        dict set shown --netlist $extracted_netlist
        dict set paths --netlist [file join $bharal::root $extracted_netlist]
        if {![file readable [dict get $paths --netlist]]} {
            error "predict: no extracted netlist $extracted_netlist, run signoff run signoff/tia.toml first"
        }
    }

    # DESIGN AND ITS SPECIFICATION
    set params [dict get $paths --params]
    set source [bharal::params::source $params]
    if {$source eq ""} {
        error "predict: [dict get $shown --params] sets no source_pf, the source capacitance per input it was sized for"
    }
    set limitsName [bharal::params::limits $params]
    if {$limitsName eq ""} {
        error "predict: [dict get $shown --params] sets no limits, the specification it was sized for"
    }
    set limits [bharal::size::limits [file join $bharal::root $limitsName]]
    set known [bharal::size::points $limits]
    set points $known
    if {"--points" in $given} {
        set points [bharal::predict::parse_points $pointsText $known]
    }
    set written [bharal::predict::read_predictions $params $known]
    set instances [dict get [bharal::params::read $params] instances]

    # INPUTS BEFORE THE RUNS
    set pending [bharal::predict::pending_keys [dict get $paths --pending]]
    set netlist [dict get $paths --netlist]
    if {![file isfile $netlist] || ![file readable $netlist]} {
        error "predict: cannot read the netlist $netlist"
    }
    set corners [lsort -unique [lmap point $points {lindex $point 0}]]
    set tables [bharal::predict::tables [dict get $paths --tables] $corners]

    # FRESH PREDICTIONS
    # Against the extracted netlist, transimpedance, bandwidth, peaking and noise come from the
    # half circuit with the params file's wiring.
    if {$extracted} {
        set wiring [bharal::params::wiring $params]
        if {[llength $wiring] == 0} {
            error "predict: [dict get $shown --params] sets no wiring, which the comparison with the extracted netlist needs"
        }
        set bharal::size::layout_model [dict create elements $wiring]
    }
    try {
        set formed [bharal::predict::form $instances $tables $limits [expr {$source * 1e-12}] $points]
    } finally {
        set bharal::size::layout_model ""
    }
    set predictions [dict get $formed predictions]
    if {$extracted} {
        set predictions [dict map {point values} $predictions {
            dict merge $values [dict filter [dict get $values layout] key {*}$wired_figures]
        }]
    }
    set reasons [dict get $formed reasons]

    # RUNS AND COMPARISON
    set decks [bharal::predict::decks $source]
    if {$extracted} {
        set decks [bharal::predict::without_headroom $decks]
    }
    set start [clock milliseconds]
    try {
        set simulation [bharal::predict::simulate $points [file normalize $netlist] $jobs $decks]
    } finally {
        bharal::predict::remove_copies $decks
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set comparison [bharal::predict::compare $predictions [dict get $simulation simulated] $pending $points $known $reasons]
    set failures [dict get $simulation failures]
    set drift [expr {$extracted ? {} : [bharal::predict::drift $predictions $written $points]}]
    set rows [bharal::predict::rows [dict get $simulation simulated] $limits $points]

    puts [format "Prediction check of the TIA, %s sized for %s, predicted afresh from the tables in %s%s, against the benches on %s with %s pF per input, %d runs at %d of %d points on %d jobs in %.1f s of wall time" \
        [dict get $shown --params] $limitsName [dict get $shown --tables] \
        [expr {$extracted ? " with the wiring that it writes" : ""}] \
        [expr {$extracted ? "signoff's extracted netlist [dict get $shown --netlist]" : [dict get $shown --netlist]}] $source \
        [expr {[llength $points] * [llength $benches]}] [llength $points] [llength $known] $jobs $seconds]
    puts ""
    puts [join [bharal::predict::report $comparison $failures [dict get $shown --pending]] \n]
    puts ""
    if {$extracted} {
        puts "The params file's predictions are the schematic's, so they are not compared with the extracted netlist's."
    } else {
        puts [join [bharal::predict::drift_report $drift [dict get $shown --params]] \n]
    }
    puts ""
    set where [expr {$extracted ? "signoff's extracted netlist" : "the schematic"}]
    puts [join [bharal::predict::rows_report $rows $limitsName $where] \n]

    set problems [bharal::predict::problems $comparison $failures [dict get $shown --pending]]
    lappend problems {*}[bharal::predict::row_problems $rows $where]
    if {[llength $problems] > 0} {
        error "predict: the check fails\n[join $problems \n]"
    }
}

# POINTS
# Points as given to --points, either "tt 27 ss 85" or "{tt 27} {ss 85}", each one of KNOWN.
proc bharal::predict::parse_points {value known} {
    if {[catch {concat {*}$value} words] || [llength $words] == 0 || [llength $words] % 2 != 0} {
        error "predict: --points $value is not a list of corners and temperatures"
    }
    set points {}
    foreach {corner temp} $words {
        set point [list $corner $temp]
        if {$point ni $known} {
            error "predict: --points names $point, which is not one of the [llength $known] points of the specification"
        }
        if {$point in $points} {
            error "predict: --points names $point twice"
        }
        lappend points $point
    }
    return $points
}

proc bharal::predict::describe {point} {
    lassign $point corner temp
    return "$corner, $temp C"
}

# PENDING KEY OF A FIGURE
proc bharal::predict::key {figure point} {
    variable figures
    lassign $point corner temp
    return bharal:predict:tia:[dict get $figures $figure name]:${corner}_$temp
}

# READ THE WRITTEN PREDICTIONS
# Every point of KNOWN must hold the compared figures. Other figures are carried.
proc bharal::predict::read_predictions {path known} {
    variable figures
    set read [bharal::params::predictions $path]
    set predictions [dict create]
    dict for {point values} $read {
        if {[catch {llength $point} count] || $count != 2 || [list {*}$point] ni $known} {
            error "predict: $path has predictions of the unknown point \"$point\", expected [join [lmap point $known {join $point _}] {, }]"
        }
        set point [list {*}$point]
        if {[dict exists $predictions $point]} {
            error "predict: $path has predictions of $point twice"
        }
        dict set predictions $point $values
    }
    foreach point $known {
        if {![dict exists $predictions $point]} {
            error "predict: $path has no predictions of $point"
        }
        foreach figure [dict keys $figures] {
            if {![dict exists $predictions $point $figure]} {
                error "predict: $path has no $figure prediction of $point"
            }
        }
    }
    return $predictions
}

# TABLES OF THE CORNERS
# A table that is missing, garbled or of another corner fails the command before any run.
proc bharal::predict::tables {folder corners} {
    set tables [dict create]
    foreach corner $corners {
        set path [file join $folder $corner.tsv]
        if {![file isfile $path] || ![file readable $path]} {
            error "predict: cannot read the table $path, run bin/bharal tables first"
        }
        set table [bharal::tables::load $path]
        if {[dict get $table corner] ne $corner} {
            error "predict: $path is the table of corner [dict get $table corner], not $corner"
        }
        dict set tables $corner $table
    }
    return $tables
}

# FORM THE PREDICTIONS
# The sizer's figures at each point from the sizes, the tables and the equations. A point whose
# figures cannot be formed, or whose compared figures are not finite, gets a reason in place of
# its figures. Returns a dict with predictions and reasons, each by point.
proc bharal::predict::form {instances tables limits cin points} {
    variable figures
    variable lookup_errors
    set predictions [dict create]
    set reasons [dict create]
    foreach point $points {
        if {[catch {bharal::size::predict_point $instances $tables $limits $cin {*}$point} values]} {
            set reason [lindex [split $values \n] 0]
            if {![regexp $lookup_errors $reason]} {
                set reason "unexpected error: $reason"
            }
            dict set reasons $point $reason
            continue
        }
        set odd [lmap figure [dict keys $figures] {
            expr {[bharal::tables::finite [dict get $values $figure]] ? [continue] : "$figure [dict get $values $figure]"}
        }]
        if {[llength $odd] > 0} {
            dict set reasons $point "the sizer gives [join $odd {, }], not finite"
            continue
        }
        dict set predictions $point $values
    }
    return [dict create predictions $predictions reasons $reasons]
}

# FRESH AGAINST WRITTEN
# The figures that the sizer writes, where the fresh prediction differs from the params file's
# at the precision that the file writes, as {point figure written fresh}. A figure that the file
# lacks reads as absent. Points without fresh predictions are the miss table's.
proc bharal::predict::drift {fresh written points} {
    set format $bharal::size::precision
    set rows {}
    foreach point $points {
        if {![dict exists $fresh $point]} {
            continue
        }
        foreach figure $bharal::size::printed {
            set now [format $format [dict get $fresh $point $figure]]
            if {![dict exists $written $point $figure]} {
                lappend rows [list $point $figure absent $now]
                continue
            }
            set before [format $format [dict get $written $point $figure]]
            if {$now ne $before} {
                lappend rows [list $point $figure $before $now]
            }
        }
    }
    return $rows
}

proc bharal::predict::drift_report {rows paramsName} {
    if {[llength $rows] == 0} {
        return [list "The fresh predictions equal those that $paramsName writes, to its precision of $bharal::size::precision."]
    }
    set lines [list "[llength $rows] fresh predictions differ from those that $paramsName writes, at its precision of $bharal::size::precision:" "" \
        "| point | figure | written | fresh |" "|---|---|---|---|"]
    foreach row $rows {
        lassign $row point figure before now
        lappend lines [format "| %s | %s | %s | %s |" [bharal::predict::describe $point] $figure $before $now]
    }
    return $lines
}

# READ THE PENDING KEYS
# A key is the first word of each line that is neither blank nor a comment.
proc bharal::predict::pending_keys {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "predict: cannot read the pending file $path"
    }
    set keys {}
    foreach line [split [bharal::params::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend keys [lindex [regexp -inline {^\S+} $line] 0]
    }
    return $keys
}

# BENCH DECKS
# The benches hold 0.5 pF at each input. A design sized for another source is checked on copies
# whose two input capacitors hold its own, in a run folder of their own. Returns a dict of bench
# to deck.
proc bharal::predict::decks {source {folder ""}} {
    variable benches
    variable bench_source
    if {$folder eq ""} {
        set folder [file join $bharal::root benches tia]
    }
    set decks [dict create]
    foreach bench $benches {
        dict set decks $bench [file join $folder $bench.sp]
    }
    if {abs($source - $bench_source) < 1e-9} {
        return $decks
    }
    dict for {bench deck} $decks {
        set text [bharal::params::slurp $deck]
        foreach side {P N} {
            set count [regsub -all -line "^(CIN$side IN$side VSS) 0\\.5p\$" $text "\\1 ${source}p" text]
            if {$count != 1} {
                error "predict: $deck has $count capacitors CIN$side of 0.5 pF, not 1, so it cannot take a source of $source pF"
            }
        }
        dict set decks $bench [bharal::predict::copy $bench $text]
    }
    return $decks
}

# A deck's copy in the run's folder of copies, which remove_copies deletes. Returns its path.
proc bharal::predict::copy {bench text} {
    set copies [file join $bharal::root build runs predict-decks-[pid]]
    file mkdir $copies
    set path [file join $copies $bench.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copies of the decks without the ac bench's headroom prints, whose internal nets signoff's extracted
# netlist names otherwise. Returns the decks with the copies in place.
proc bharal::predict::without_headroom {decks} {
    dict for {bench deck} $decks {
        set text [bharal::params::slurp $deck]
        if {![regexp {xdut\.} $text]} {
            continue
        }
        set count [regsub {\* HEADROOM\n.*?\nprint out_dc_v[^\n]*\n} $text {} text]
        if {$count != 1 || [regexp {xdut\.} $text]} {
            error "predict: $deck names internal nets outside its headroom block, which the extracted netlist lacks"
        }
        dict set decks $bench [bharal::predict::copy $bench $text]
    }
    return $decks
}

# The deck copies of another source, removed once the runs have read them.
proc bharal::predict::remove_copies {decks} {
    dict for {bench deck} $decks {
        if {[string match */build/runs/predict-decks-* $deck]} {
            file delete -force [file dirname $deck]
        }
    }
}

# RUN PLAN
# One run per bench and point, each {bench point deck netlist options}.
proc bharal::predict::plan {points netlist {decks {}}} {
    variable benches
    set plan {}
    foreach bench $benches {
        foreach point $points {
            lassign $point corner temp
            set deck [file join $bharal::root benches tia $bench.sp]
            if {[dict exists $decks $bench]} {
                set deck [dict get $decks $bench]
            }
            lappend plan [list $bench $point $deck $netlist [list -corner $corner -temp $temp -seed 1]]
        }
    }
    return $plan
}

# RUN THE BENCHES
proc bharal::predict::simulate {points netlist jobs {decks {}}} {
    set plan [bharal::predict::plan $points $netlist $decks]
    set results [bharal::spice::run_side_by_side [lmap run $plan {lrange $run 2 4}] $jobs]
    return [bharal::predict::collect $plan $results]
}

# COLLECT THE FIGURES
# A run that failed or printed no value of one of its bench's figures is a failure.
proc bharal::predict::collect {plan results} {
    variable figures
    variable row_figures
    if {[llength $plan] != [llength $results]} {
        error "predict: [llength $plan] runs gave [llength $results] results"
    }
    set simulated [dict create]
    set failures {}
    foreach run $plan result $results {
        lassign $run bench point
        lassign $result status values
        set where "$bench bench at [bharal::predict::describe $point]"
        if {$status ne "ok"} {
            lappend failures "$where failed: $values"
            continue
        }

        # The amplifier's own walk is the bench's walk less the Gaussian's (design review R14).
        if {[dict exists $values walk_ps]} {
            dict set values own_walk_ps [expr {[dict get $values walk_ps] - [bharal::pulses::gaussian_walk_ps]}]
        }
        set wanted [dict keys [dict filter $figures script {figure about} {expr {[dict get $about bench] eq $bench}}]]
        lappend wanted {*}[dict keys [dict filter $row_figures value $bench]]
        foreach figure $wanted {
            if {![dict exists $values $figure]} {
                lappend failures "$where printed no $figure"
            } else {
                dict set simulated $point $figure [dict get $values $figure]
            }
        }
    }
    return [dict create simulated $simulated failures $failures]
}

# COMPARE
# Returns rows {point figure predicted simulated error result}, misses {key predicted simulated
# error listed reason} and problems. A point with a reason has no predictions, and each of its
# figures is a miss that was not formed. KNOWN holds every point of the specification, and pending
# rows of known points outside POINTS are not judged.
proc bharal::predict::compare {predictions simulated pending points known {reasons {}}} {
    variable figures
    variable limit
    variable slack
    set rows {}
    set misses {}
    set problems {}
    set met {}
    set keys {}
    foreach point $known {
        foreach figure [dict keys $figures] {
            lappend keys [bharal::predict::key $figure $point]
        }
    }
    foreach point $points {
        foreach figure [dict keys $figures] {
            set key [bharal::predict::key $figure $point]
            set where "$figure at [bharal::predict::describe $point]"
            set value ""
            if {[dict exists $simulated $point $figure]} {
                set value [dict get $simulated $point $figure]
            }
            if {[dict exists $reasons $point]} {
                lappend rows [list $point $figure "" $value "" "not formed"]
                lappend misses [list $key "" $value "" [expr {$key in $pending}] [dict get $reasons $point]]
                continue
            }
            set predicted ""
            if {[dict exists $predictions $point $figure]} {
                set predicted [dict get $predictions $point $figure]
            }
            if {![bharal::tables::finite $predicted]} {
                lappend problems "$where was not compared, its prediction \"$predicted\" is not a number"
                lappend rows [list $point $figure $predicted $value "" "not compared"]
                continue
            }
            if {$value eq ""} {
                lappend problems "$where was not compared, it has no simulated value"
                lappend rows [list $point $figure $predicted $value "" "not compared"]
                continue
            }
            if {![bharal::tables::finite $value] || $value == 0} {
                lappend problems "$where was not compared, its simulated value $value is not a finite non-zero number"
                lappend rows [list $point $figure $predicted $value "" "not compared"]
                continue
            }
            set error [expr {($predicted - $value) / double($value)}]
            if {abs($error) > $limit * (1 + $slack)} {
                lappend rows [list $point $figure $predicted $value $error miss]
                lappend misses [list $key $predicted $value $error [expr {$key in $pending}] ""]
            } else {
                lappend rows [list $point $figure $predicted $value $error met]
                lappend met $key
            }
        }
    }
    foreach key [lsort -unique $pending] {
        if {![string match bharal:predict:tia:* $key]} {
            continue
        }
        if {$key ni $keys} {
            lappend problems "the pending row $key names no figure and point of the prediction check"
        } elseif {$key in $met} {
            lappend problems "$key is listed but met, remove it"
        }
    }
    return [dict create rows $rows misses $misses problems $problems]
}

# REPORT
# The lines of standard output, from the comparison table to the worst error of each figure and
# the counts.
# Only the miss table's cells say that a miss is absent from the pending file, in the words
# "not in" and the path, since a check of planted faults looks for that text.
proc bharal::predict::report {comparison failures pendingName} {
    variable figures
    set lines [list "| point | figure | predicted | simulated | error | result |" "|---|---|---|---|---|---|"]
    foreach row [dict get $comparison rows] {
        lassign $row point figure predicted simulated error result
        lappend lines [format "| %s | %s | %s | %s | %s | %s |" [bharal::predict::describe $point] \
            [dict get $figures $figure label] [bharal::predict::number $predicted] \
            [bharal::predict::number $simulated] [bharal::predict::percent $error] $result]
    }
    if {[llength $failures] > 0} {
        lappend lines "" "Failed runs:" ""
        foreach failure $failures {
            lappend lines "- $failure"
        }
    }
    set misses [dict get $comparison misses]
    if {[llength $misses] > 0} {
        lappend lines "" "Misses:" "" "| pending key | predicted | simulated | error | pending file | reason |" "|---|---|---|---|---|---|"
        foreach miss $misses {
            lassign $miss key predicted simulated error listed reason
            if {$reason ne ""} {
                set predicted "not formed"
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %s |" $key [bharal::predict::number $predicted] \
                [bharal::predict::number $simulated] [bharal::predict::percent $error] \
                [expr {$listed ? "listed" : "not in $pendingName"}] $reason]
        }
    }
    set problems [dict get $comparison problems]
    if {[llength $problems] > 0} {
        lappend lines "" "Problems:" ""
        foreach problem $problems {
            lappend lines "- $problem"
        }
    }
    set worst [bharal::predict::worst [dict get $comparison rows]]
    if {[dict size $worst] > 0} {
        lappend lines "" "| figure | worst error | where |" "|---|---|---|"
        dict for {figure row} $worst {
            lassign $row point error
            lappend lines [format "| %s | %s | %s |" [dict get $figures $figure label] \
                [bharal::predict::percent $error] [bharal::predict::describe $point]]
        }
    }
    set compared [llength [lsearch -all -index 5 -regexp [dict get $comparison rows] {^(met|miss)$}]]
    set unformed [llength [lsearch -all -index 5 -exact [dict get $comparison rows] "not formed"]]
    set unlisted [llength [lsearch -all -index 4 $misses 0]]
    lappend lines "" [format "%d of %d figures compared, %d not formed, %d runs failed, %d misses of which %d unlisted" \
        $compared [llength [dict get $comparison rows]] $unformed [llength $failures] [llength $misses] $unlisted]
    return $lines
}

# WORST ERROR OF EACH FIGURE
# The compared row of greatest error in magnitude for each figure, as {point error}. The first of
# equal errors stands.
proc bharal::predict::worst {rows} {
    set worst [dict create]
    foreach row $rows {
        lassign $row point figure predicted simulated error result
        if {$result ni {met miss}} {
            continue
        }
        if {![dict exists $worst $figure] || abs($error) > abs([lindex [dict get $worst $figure] 1])} {
            dict set worst $figure [list $point $error]
        }
    }
    return $worst
}

proc bharal::predict::number {value} {
    if {![bharal::tables::finite $value]} {
        return $value
    }
    return [format %.4g $value]
}

proc bharal::predict::percent {error} {
    if {$error eq ""} {
        return ""
    }
    return [format "%+.2f %%" [expr {100 * $error}]]
}

# PROBLEMS
# Every reason for a non-zero exit, one a line. An unlisted miss is told in other words than
# the miss table's cell.
proc bharal::predict::problems {comparison failures pendingName} {
    set problems $failures
    foreach miss [dict get $comparison misses] {
        lassign $miss key predicted simulated error listed reason
        if {$listed} {
            continue
        }
        if {$reason ne ""} {
            lappend problems "$key was not formed and is missing from $pendingName"
        } else {
            lappend problems "$key misses by [bharal::predict::percent $error] and is missing from $pendingName"
        }
    }
    return [concat $problems [dict get $comparison problems]]
}

# ROWS ON THE SCHEMATIC
# Each binding row of the specification, and its stretch peaking row, at its worst over the points
# that ran, against its limit, as the sizer's acceptance judges its predictions. Returns its dicts
# with stretch added. A point that lacks a figure, whose run failed and fails the check, is left out.
proc bharal::predict::rows {simulated limits points} {
    set names [dict keys [dict merge [dict get $limits rows] [dict get $limits stretch]]]
    set needed [lmap name $names {lindex [split [dict get $bharal::size::rows $name figure] .] 1}]
    set benched [dict create]
    foreach point $points {
        if {[dict exists $simulated $point]
                && [llength [lmap figure $needed {expr {[dict exists $simulated $point $figure] ? $figure : [continue]}}]] == [llength $needed]} {
            dict set benched $point [dict get $simulated $point]
        }
    }
    if {[dict size $benched] == 0} {
        return {}
    }
    return [bharal::size::acceptance $benched $limits]
}

proc bharal::predict::rows_report {rows limitsName {where "the schematic"}} {
    set lines [list "Rows of $limitsName on $where, at their worst over the points that ran:" "" \
        "| row | limit | worst | where | result |" "|---|---|---|---|---|"]
    foreach row $rows {
        lassign [bharal::predict::row_values $row] name bound limit worst point met stretch
        lappend lines [format "| %s%s | %s %s | %s | %s | %s |" $name [expr {$stretch ? " (stretch)" : ""}] \
            [expr {$bound eq "min" ? "at least" : "at most"}] [bharal::predict::number $limit] \
            [bharal::predict::number $worst] [bharal::predict::describe $point] [expr {$met ? "met" : "missed"}]]
    }
    return $lines
}

# A binding row missed on the schematic fails the check. A stretch row missed is printed alone.
proc bharal::predict::row_problems {rows {where "the schematic"}} {
    set problems {}
    foreach row $rows {
        lassign [bharal::predict::row_values $row] name bound limit worst point met stretch
        if {!$met && !$stretch} {
            lappend problems [format "the row %s is missed on %s: %s at %s against %s %s" $name $where \
                [bharal::predict::number $worst] [bharal::predict::describe $point] \
                [expr {$bound eq "min" ? "at least" : "at most"}] [bharal::predict::number $limit]]
        }
    }
    return $problems
}

proc bharal::predict::row_values {row} {
    return [lmap key {row bound limit worst point met stretch} {dict get $row $key}]
}

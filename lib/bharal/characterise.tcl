# The TIA's characterisation over corners, crossed passive corners and the input pair's mismatch.

namespace eval bharal::characterise {
    # Input nets, whose gates make the input pair.
    variable inputs {INP INN}

    # Benches at the corner points, longest first so that the cores stay busy to the end.
    variable benches {jitter walk pulse startup noise ac powerdown offset}

    # Crossed passive sections and the benches that run at each.
    variable sections {typ bcs wcs}
    variable crossed_benches {ac noise}

    # Monte Carlo seeds.
    variable seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40}
    variable mismatch_temp 27

    # signoff's extracted netlist of its last run, and the schematic.
    variable extracted_netlist build/signoff/tia/netlists/tia.spice
    variable schematic_netlist netlist/tia.spice
    variable folder build/characterise/tia

    # The kit's mismatch parameters of the MOS devices.
    variable mismatch_file libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib

    # The Monte Carlo's sigma must lie within this factor of the hand calculation either way.
    variable pelgrom_factor 1.4

    # The trnoise jitter must lie within this many standard errors of the difference.
    variable trnoise_errors 3

    # Rows that the crossed corners bear on, as figure, row and bound.
    variable crossed_rows {
        ac.zt_kohm transimpedance min
        ac.bw_mhz bandwidth min
        noise.in_na input_noise max
    }
}

# INPUT PAIR ALONE
# Writes a copy of NETLIST to PATH in which every sg13_lv_nmos and sg13_lv_pmos that no input net
# drives carries mm_ok=0, so that a run with the mismatch sections varies the input pair alone.
# An extracted netlist names a net's pieces NET__*, so INP__label0xt1 is a piece of INP.
# Returns the pair's devices as a dict of input net to a list of {name w l m model}.
proc bharal::characterise::pair_only {netlist path} {
    variable inputs
    set pair [dict create]
    foreach net $inputs {
        dict set pair $net {}
    }
    set lines {}
    foreach line [split [bharal::params::slurp $netlist] \n] {
        if {[regexp {^\s*\+} $line]} {
            error "characterise: $netlist continues a line with +, which the pair's copy does not read"
        }
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match -nocase x* [lindex $words 0]] || $model ni {sg13_lv_nmos sg13_lv_pmos}} {
            lappend lines $line
            continue
        }
        if {[regexp -nocase {\mmm_ok=} $line]} {
            error "characterise: [lindex $words 0] in $netlist sets its own mm_ok"
        }
        set gate [lindex $words 2]
        set driven ""
        foreach net $inputs {
            if {$gate eq $net || [string match ${net}__* $gate]} {
                set driven $net
            }
        }
        if {$driven eq ""} {
            lappend lines "$line mm_ok=0"
            continue
        }
        set sizes [dict create w "" l "" m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp -nocase {^(w|l|m)=(.+)$} $word -> key value]} {
                dict set sizes [string tolower $key] [bharal::characterise::number $value]
            }
        }
        if {[dict get $sizes w] eq "" || [dict get $sizes l] eq ""} {
            error "characterise: the input device [lindex $words 0] in $netlist gives no w or l"
        }
        dict lappend pair $driven [list [lindex $words 0] [dict get $sizes w] [dict get $sizes l] [dict get $sizes m] $model]
        lappend lines $line
    }
    dict for {net devices} $pair {
        if {[llength $devices] == 0} {
            error "characterise: no sg13_lv_nmos or sg13_lv_pmos in $netlist has its gate on $net"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $pair
}

# NUMBERS WITH SPICE SUFFIXES
proc bharal::characterise::number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> value suffix]
            && [string is double -strict $value]} {
        set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
        return [expr {$value * $scale}]
    }
    error "characterise: \"$text\" is not a number"
}

# COMMAND
proc bharal::characterise::main {args} {
    variable extracted_netlist
    variable schematic_netlist
    variable folder
    variable mismatch_file
    set usage "usage: bharal characterise tia ?--jobs N? ?--schematic? ?--report?"
    set report_only [expr {"--report" in $args}]
    set schematic [expr {"--schematic" in $args}]
    set args [lsearch -all -inline -not -exact [lsearch -all -inline -not -exact $args --report] --schematic]
    set args [lassign $args block]
    if {$block ne "tia" || [llength $args] % 2 != 0} {
        error $usage
    }
    set jobs ""
    foreach {option value} $args {
        switch -- $option {
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "characterise: --jobs $value is not a whole number of at least 1"
                }
                set jobs $value
            }
            default { error $usage }
        }
    }
    if {$jobs eq ""} {
        set jobs [bharal::tables::cores]
    }
    set out [file join $bharal::root $folder]
    set results_file [file join $out results.tcl]

    # RUNS
    if {!$report_only} {
        if {$schematic} {
            set netlist $schematic_netlist
            set kind schematic
            puts "Characterising the schematic's netlist $netlist, as --schematic asks"
        } elseif {[file readable [file join $bharal::root $extracted_netlist]]} {
            set netlist $extracted_netlist
            set kind extracted
            puts "Characterising signoff's extracted netlist of its last run, $netlist"
        } else {
            set netlist $schematic_netlist
            set kind schematic
            puts "Characterising the schematic's netlist $netlist, since there is no extracted netlist $extracted_netlist from a sign-off"
        }
        if {![info exists ::env(PDK_ROOT)]} {
            error "characterise: PDK_ROOT is not set"
        }
        file delete -force $out
        file mkdir $out
        set limits [bharal::size::limits [file join $bharal::root signoff tia.limits.toml]]
        lassign [bharal::characterise::plan $limits [file join $bharal::root $netlist] $out] plan pair
        set kit [bharal::characterise::kit_mismatch [file join $::env(PDK_ROOT) $bharal::spice::kit $mismatch_file]]
        puts "[llength $plan] runs on $jobs jobs"
        set start [clock milliseconds]
        lassign [bharal::characterise::execute $plan $jobs] runs failures
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        set meta [dict create netlist $netlist kind $kind jobs $jobs cores [bharal::tables::cores] \
            seconds $seconds commit [bharal::characterise::commit] runs [llength $runs] pair $pair \
            kit $kit pulses [bharal::characterise::pulses [file join $bharal::root benches tia jitter.sp]]]
        set channel [open $results_file w]
        puts $channel [list $meta $runs]
        close $channel
        puts [format "%d runs in %.1f s of wall time" [llength $runs] $seconds]
        if {[llength $failures] > 0} {
            error "characterise: [llength $failures] of [llength $runs] runs failed\n[join $failures \n]"
        }
    }

    # REPORT
    if {![file readable $results_file]} {
        error "characterise: no results $results_file, run bharal characterise tia first"
    }
    lassign [bharal::params::slurp $results_file] meta runs
    bharal::characterise::report $meta $runs $out
}

# RUNS SIDE BY SIDE
# Returns each job of PLAN with its status and value in place of its run, and a line for each
# run that failed.
proc bharal::characterise::execute {plan jobs} {
    set outcomes [bharal::spice::run_side_by_side [lmap job $plan {dict get $job run}] $jobs]
    set runs {}
    set failures {}
    foreach job $plan outcome $outcomes {
        lassign $outcome status value
        dict unset job run
        dict set job status $status
        dict set job value $value
        lappend runs $job
        if {$status ne "ok"} {
            lappend failures "[bharal::characterise::describe $job]: $value"
        }
    }
    return [list $runs $failures]
}

# COMMIT OF THE RUN
# The commit and whether the tree differed from it, since a run names the tree it ran on.
proc bharal::characterise::commit {} {
    if {[catch {exec git -C $bharal::root rev-parse --short HEAD} commit]} {
        error "characterise: cannot read the commit ($commit)"
    }
    if {[catch {exec git -C $bharal::root status --porcelain --untracked-files=no} changes]} {
        error "characterise: cannot read the tree's state ($changes)"
    }
    return [expr {$changes eq "" ? $commit : "$commit with changes"}]
}

# PLAN
# Every run as a dict: kind, bench, corner, temp, res, cap, seed, and run, the runner's
# {deck netlist options}, each in a folder of its own under OUT. Returns the plan and the input
# pair's devices.
proc bharal::characterise::plan {limits netlist out} {
    variable benches
    variable sections
    variable crossed_benches
    variable seeds
    variable mismatch_temp
    variable schematic_netlist
    set decks [file join $bharal::root benches tia]
    set corners [dict keys [dict get $limits corners]]
    set points [bharal::size::points $limits]
    set plan {}

    # Every bench at every corner point
    foreach bench $benches {
        foreach point $points {
            lassign $point corner temp
            lappend plan [bharal::characterise::job $out point $bench [file join $decks $bench.sp] $netlist $corner $temp]
        }
    }

    # Trnoise cross-check
    set trnoise [file join $out jitter_trnoise.sp]
    bharal::characterise::trnoise_deck [file join $decks jitter.sp] $trnoise
    lappend plan [bharal::characterise::job $out trnoise jitter $trnoise $netlist tt 27]

    # Input pair's Monte Carlo
    set copy [file join $out [file rootname [file tail $netlist]]_pair.spice]
    set pair [bharal::characterise::pair_only $netlist $copy]
    foreach corner $corners {
        foreach seed $seeds {
            lappend plan [bharal::characterise::job $out mismatch offset [file join $decks offset.sp] $copy $corner $mismatch_temp -seed $seed -mismatch 1]
        }
    }

    # Operating point for the hand calculation
    foreach corner $corners {
        lappend plan [bharal::characterise::job $out op op [file join $decks op.sp] [file join $bharal::root $schematic_netlist] $corner $mismatch_temp]
    }

    # Crossed passive corners
    foreach bench $crossed_benches {
        foreach corner $corners {
            foreach res $sections {
                foreach cap $sections {
                    foreach temp [dict get $limits temps] {
                        lappend plan [bharal::characterise::job $out crossed $bench [file join $decks $bench.sp] $netlist $corner $temp -res $res -cap $cap]
                    }
                }
            }
        }
    }
    return [list $plan $pair]
}

proc bharal::characterise::job {out kind bench deck netlist corner temp args} {
    set options [dict merge {-seed 1 -res "" -cap "" -mismatch 0} $args]
    set job [dict create kind $kind bench $bench corner $corner temp $temp \
        res [dict get $options -res] cap [dict get $options -cap] seed [dict get $options -seed]]
    set name [join [list $kind $bench $corner {*}[expr {[dict get $options -res] eq "" ? {} : [list [dict get $options -res] [dict get $options -cap]]}] ${temp}C seed[dict get $options -seed]] -]
    dict set options -corner $corner
    dict set options -temp $temp
    dict set options -folder [file join $out runs $name]
    dict set job folder [file join runs $name]
    dict set job run [list $deck $netlist $options]
    return $job
}

proc bharal::characterise::describe {job} {
    set where "[dict get $job corner], [dict get $job temp] C"
    if {[dict get $job res] ne ""} {
        append where ", rppd [dict get $job res], cap_cmim [dict get $job cap]"
    }
    if {[dict get $job kind] eq "mismatch"} {
        append where ", seed [dict get $job seed]"
    }
    return "[dict get $job kind] [dict get $job bench] at $where"
}

# TRNOISE DECK
# The jitter bench with trnoise in place of trrandom, in a deck of its own: beside trnoise, a
# trrandom source stops repeating too.
proc bharal::characterise::trnoise_deck {deck path} {
    set lines [split [bharal::params::slurp $deck] \n]
    set note "* A copy of [file tail $deck] that bharal characterise writes, with trnoise in place of trrandom."
    set text [join [linsert $lines 1 $note] \n]
    set count [regsub -all {trrandom\(2 50p 0 1 0\)} $text {trnoise(1 50p 0 0)} text]
    if {$count != 2} {
        error "characterise: $deck holds $count sources trrandom(2 50p 0 1 0), not the two that the trnoise copy replaces"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# STATISTICS
proc bharal::characterise::mean {values} {
    if {[llength $values] == 0} {
        error "characterise: a mean of no values"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc bharal::characterise::sigma {values} {
    if {[llength $values] < 2} {
        error "characterise: a standard deviation of [llength $values] values"
    }
    set mean [bharal::characterise::mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# KIT MISMATCH PARAMETERS
# Reads the delvto, factuo, dw and dl of both MOS devices from the kit's mismatch file.
proc bharal::characterise::kit_mismatch {path} {
    if {![file readable $path]} {
        error "characterise: cannot read the kit's mismatch file $path"
    }
    set found [dict create]
    foreach line [split [bharal::params::slurp $path] \n] {
        if {[regexp {^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)\s*$} $line -> device name value]} {
            dict set found sg13_lv_$device $name [bharal::characterise::number $value]
        }
    }
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach name {delvto factuo dw dl} {
            if {![dict exists $found $device $name]} {
                error "characterise: $path sets no $name mismatch of $device"
            }
        }
    }
    return $found
}

# PELGROM HAND CALCULATION
# The differential output offset's sigma in mV from the input pair's mismatch. PAIR holds each
# side's instances {name w l m model} in metres, KIT each model's parameters as the kit gives them, with
# delvto in V and factuo as a fraction for one um^2, and dw and dl in metres for each instance.
# An instance's current moves by dW/w - dL/L + dfactuo at fixed VGS, taken as a long channel's, and
# each side's devices add in proportion to their width. GAIN is the closed loop's gain from an input
# offset to the output, Zt / (2 RF) with both inputs open.
proc bharal::characterise::pelgrom {pair kit gmid gain} {
    foreach {name value} [list gm/ID $gmid gain $gain] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "characterise: the hand calculation's $name is \"$value\", not a positive number"
        }
    }
    set models [lsort -unique [lmap device [concat {*}[dict values $pair]] {lindex $device 4}]]
    if {[llength $models] != 1 || ![dict exists $kit $models]} {
        error "characterise: the input pair's models [join $models {, }] are not one model of the kit's mismatch file"
    }
    dict with kit $models {}
    set sides {}
    dict for {net devices} $pair {
        if {[llength $devices] == 0} {
            error "characterise: the input pair has no device on $net"
        }
        set width 0.0
        set length ""
        foreach device $devices {
            lassign $device name w l m model
            if {$length ne "" && $l != $length} {
                error "characterise: the input pair mixes lengths on $net, which the hand calculation does not take"
            }
            set length $l
            set width [expr {$width + $m * $w}]
        }
        set area [expr {$width * $length * 1e12}]
        set lengths 0.0
        set widths 0.0
        foreach device $devices {
            lassign $device name w l m model
            set lengths [expr {$lengths + ($m * $w) ** 2}]
            set widths [expr {$widths + $m ** 2}]
        }
        set threshold [expr {$delvto ** 2 / $area}]
        set current [expr {$factuo ** 2 / $area + ($dl / $length) ** 2 * $lengths / $width ** 2 + $dw ** 2 * $widths / $width ** 2}]
        lappend sides [expr {$threshold + $current / $gmid ** 2}]
    }
    if {[llength $sides] != 2} {
        error "characterise: the input pair has [llength $sides] sides, not two"
    }
    return [expr {$gain * sqrt([tcl::mathop::+ {*}$sides]) * 1e3}]
}

# CHECKS OF THE CHARACTERISATION
# The Monte Carlo's sigma against the hand calculation.
proc bharal::characterise::pelgrom_check {sigma hand} {
    variable pelgrom_factor
    foreach {name value} [list "Monte Carlo sigma" $sigma "hand calculation" $hand] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "characterise: the $name is \"$value\", not a positive number"
        }
    }
    set ratio [expr {$sigma / $hand}]
    if {$ratio > $pelgrom_factor || $ratio < 1.0 / $pelgrom_factor} {
        return [format "the Monte Carlo's sigma %.4g mV is %.3f times the hand calculation's %.4g mV, outside a factor of %g" $sigma $ratio $hand $pelgrom_factor]
    }
    return ""
}

# The trnoise jitter against the trrandom jitter, each an rms over PULSES crossings, whose
# standard error is jitter / sqrt(2 (PULSES - 1)).
proc bharal::characterise::trnoise_check {trrandom trnoise pulses} {
    variable trnoise_errors
    foreach {name value} [list "trrandom jitter" $trrandom "trnoise jitter" $trnoise] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "characterise: the $name is \"$value\", not a positive number"
        }
    }
    if {![string is integer -strict $pulses] || $pulses < 2} {
        error "characterise: the pulse count \"$pulses\" is not a whole number of at least 2"
    }
    set error [expr {sqrt($trrandom ** 2 + $trnoise ** 2) / sqrt(2.0 * ($pulses - 1))}]
    set difference [expr {$trnoise - $trrandom}]
    set result [dict create difference $difference error $error miss ""]
    if {abs($difference) > $trnoise_errors * $error} {
        dict set result miss [format "the trnoise jitter %.4g ps is %.4g ps from the trrandom jitter %.4g ps, more than %g standard errors of %.3g ps" \
            $trnoise $difference $trrandom $trnoise_errors $error]
    }
    return $result
}

# Pulses of the jitter bench, from its .param line.
proc bharal::characterise::pulses {deck} {
    if {![regexp -line {^\.param\s.*\mpulses=([0-9]+)\M} [bharal::params::slurp $deck] -> pulses]} {
        error "characterise: $deck sets no pulses"
    }
    return $pulses
}

# WORST OF A ROW
# VALUES is a dict of a place to its figure. Returns {place value} at the worst for BOUND, the least
# for min and the greatest for max.
proc bharal::characterise::worst {values bound} {
    if {$bound ni {min max}} {
        error "characterise: bound $bound is not min or max"
    }
    if {[dict size $values] == 0} {
        error "characterise: no values to take the worst of"
    }
    set worst ""
    dict for {place value} $values {
        if {![string is double -strict $value]} {
            error "characterise: the figure at $place is \"$value\", not a number"
        }
        if {$worst eq "" || ($bound eq "min" && $value < [lindex $worst 1]) || ($bound eq "max" && $value > [lindex $worst 1])} {
            set worst [list $place $value]
        }
    }
    return $worst
}

# REPORT
# Writes OUT/tables.md and the plots' data, draws the plots into FIGURES (doc/figures/ unless
# given), and fails on a Monte Carlo sigma away from its hand calculation or a trnoise jitter away
# from the trrandom one.
proc bharal::characterise::report {meta runs out {figures ""}} {
    if {$figures eq ""} {
        set figures [file join $bharal::root doc figures]
    }
    variable crossed_rows
    variable sections
    variable pelgrom_factor
    variable trnoise_errors
    set limits [bharal::size::limits [file join $bharal::root signoff tia.limits.toml]]
    set corners [dict keys [dict get $limits corners]]
    set temps [dict get $limits temps]

    # Figures by kind, bench and place
    set found [dict create]
    foreach run $runs {
        if {[dict get $run status] ne "ok"} {
            error "characterise: the results hold a failed run, [bharal::characterise::describe $run]"
        }
        dict with run {
            dict set found [list $kind $bench $corner $temp $res $cap $seed] $value
        }
    }
    set get {{kind bench corner temp {res ""} {cap ""} {seed 1}} {
        upvar 1 found found
        set key [list $kind $bench $corner $temp $res $cap $seed]
        if {![dict exists $found $key]} {
            error "characterise: the results hold no run $kind $bench at $corner, $temp C[expr {$res eq "" ? "" : ", $res, $cap"}], seed $seed"
        }
        return [dict get $found $key]
    }}
    set run "`bin/bharal characterise tia` at [dict get $meta commit] on [expr {[dict get $meta kind] eq "extracted" ? "signoff's extracted netlist" : "the schematic"}] [dict get $meta netlist]"
    set lines [list "# TIA characterisation tables" "" \
        "Written by `bin/bharal characterise tia` from build/characterise/tia/results.tcl. Every table here is from one run, $run, [dict get $meta runs] runs on [dict get $meta jobs] jobs with [dict get $meta cores] cores in [format %.0f [dict get $meta seconds]] s of wall time." ""]
    set misses {}

    # BENCHES AT THE CORNER POINTS
    lappend lines "## Benches at the corner points" ""
    variable benches
    foreach bench [lsort $benches] {
        set names {}
        foreach corner $corners {
            foreach temp $temps {
                foreach name [dict keys [apply $get point $bench $corner $temp]] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
        lappend lines "### $bench" "" "| corner | temp (C) | [join $names { | }] |" "|---|---|[string repeat ---| [llength $names]]"
        foreach corner $corners {
            foreach temp $temps {
                set printed [apply $get point $bench $corner $temp]
                set cells [lmap name $names {
                    expr {[dict exists $printed $name] ? [bharal::characterise::show [dict get $printed $name]] : "none"}
                }]
                lappend lines "| $corner | $temp | [join $cells { | }] |"
            }
        }
        lappend lines ""
    }

    # TRNOISE CROSS-CHECK
    set trrandom [apply $get point jitter tt 27]
    set trnoise [apply $get trnoise jitter tt 27]
    set cross [bharal::characterise::trnoise_check [dict get $trrandom jitter_ps] [dict get $trnoise jitter_ps] [dict get $meta pulses]]
    lappend lines "## Jitter with trnoise at tt, 27 C" "" \
        "| source | jitter_ps | cross_ps | noise_mv | static_mv | static_ratio |" "|---|---|---|---|---|---|"
    foreach {name printed} [list trrandom $trrandom trnoise $trnoise] {
        lappend lines "| $name | [join [lmap figure {jitter_ps cross_ps noise_mv static_mv static_ratio} {bharal::characterise::show [dict get $printed $figure]}] { | }] |"
    }
    lappend lines "" [format "The trnoise jitter differs by %s ps. Over %d pulses each jitter has a standard error of jitter / sqrt(2 (%d - 1)), and their difference %s ps, so the limit is %g of them, %s ps." \
        [bharal::characterise::show [dict get $cross difference]] [dict get $meta pulses] [dict get $meta pulses] \
        [bharal::characterise::show [dict get $cross error]] $trnoise_errors [bharal::characterise::show [expr {$trnoise_errors * [dict get $cross error]}]]] ""
    if {[dict get $cross miss] ne ""} {
        lappend misses [dict get $cross miss]
    }

    # INPUT PAIR'S MONTE CARLO
    variable seeds
    variable mismatch_temp
    lappend lines "## Input pair's Monte Carlo at $mismatch_temp C" "" \
        "| corner | samples | mean (mV) | sigma (mV) | least (mV) | greatest (mV) | gm/ID (1/V) | Zt / 2 RF | hand calculation (mV) | ratio |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    set offsets [dict create]
    foreach corner $corners {
        set values [lmap seed $seeds {dict get [apply $get mismatch offset $corner $mismatch_temp "" "" $seed] vos_mv}]
        dict set offsets $corner $values
        set op [apply $get op op $corner $mismatch_temp]
        set gmid [expr {[dict get $op m1_gm] / [dict get $op m1_id]}]
        set gain [expr {[dict get [apply $get point ac $corner $mismatch_temp] zt_kohm] * 1e3 / (2 * [dict get $op rf_ohm])}]
        set hand [bharal::characterise::pelgrom [dict get $meta pair] [dict get $meta kit] $gmid $gain]
        set sigma [bharal::characterise::sigma $values]
        set miss [bharal::characterise::pelgrom_check $sigma $hand]
        if {$miss ne ""} {
            lappend misses "$corner: $miss"
        }
        lappend lines "| $corner | [llength $values] | [join [lmap value [list [bharal::characterise::mean $values] $sigma [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $gmid $gain $hand [expr {$sigma / $hand}]] {bharal::characterise::show $value}] { | }] |"
    }
    lappend lines "" "The ratio must lie within a factor of $pelgrom_factor either way." ""

    # CROSSED PASSIVE CORNERS
    lappend lines "## Crossed passive corners" ""
    set header "| MOS | rppd | cap_cmim |"
    set rule "|---|---|---|"
    foreach {figure row bound} $crossed_rows {
        foreach temp $temps {
            append header " $figure at $temp C |"
            append rule "---|"
        }
    }
    lappend lines $header $rule
    set crossed [dict create]
    foreach corner $corners {
        foreach res $sections {
            foreach cap $sections {
                set cells {}
                foreach {figure row bound} $crossed_rows {
                    lassign [split $figure .] bench name
                    foreach temp $temps {
                        set value [dict get [apply $get crossed $bench $corner $temp $res $cap] $name]
                        dict set crossed $row $temp "$corner $res $cap" $value
                        lappend cells [bharal::characterise::show $value]
                    }
                }
                lappend lines "| $corner | $res | $cap | [join $cells { | }] |"
            }
        }
    }
    lappend lines ""

    # PAIRING
    lappend lines "### Pairing" "" \
        "| row | temp (C) | limit | worst at the paired corners | worst over the crossed corners | beyond the paired worst | crossed corners that miss |" \
        "|---|---|---|---|---|---|---|"
    foreach {figure row bound} $crossed_rows {
        set limit [dict get $limits rows $row limit]
        foreach temp $temps {
            set values [dict get $crossed $row $temp]
            set paired [dict create]
            foreach corner $corners {
                set place [bharal::characterise::paired $limits $corner]
                dict set paired $place [dict get $values $place]
            }
            lassign [bharal::characterise::worst $paired $bound] pairedPlace pairedValue
            lassign [bharal::characterise::worst $values $bound] crossedPlace crossedValue
            set beyond [expr {($bound eq "min" ? $pairedValue - $crossedValue : $crossedValue - $pairedValue) / abs($pairedValue) * 100}]
            set missing [llength [dict keys [dict filter $values script {place value} {
                expr {$bound eq "min" ? $value < $limit : $value > $limit}
            }]]]
            lappend lines [format "| %s | %s | %s %s | %s at %s | %s at %s | %.1f %% | %d of %d |" $row $temp $bound $limit \
                [bharal::characterise::show $pairedValue] $pairedPlace [bharal::characterise::show $crossedValue] $crossedPlace \
                $beyond $missing [dict size $values]]
        }
    }
    lappend lines ""

    # SIGNOFF'S OFFSET ROW
    set values_file [file join $bharal::root build signoff tia spec values.csv]
    set rows {}
    if {[file readable $values_file]} {
        foreach line [split [bharal::params::slurp $values_file] \n] {
            if {[string match offset_sigma,* $line]} {
                lappend rows "`$line`"
            }
        }
    }
    if {[llength $rows] == 0} {
        set rows [list "none, since build/signoff/tia/spec/values.csv is missing or holds no offset_sigma line"]
    }
    lappend lines "Signoff's offset row in its last run, with every device mismatched: [join $rows {, }]." ""

    # PLOTS
    set plots [file join $out plots]
    file mkdir $plots
    foreach corner $corners {
        set curve [file join $out [dict get [bharal::characterise::find $runs point ac $corner $mismatch_temp] folder] zt.txt]
        if {![file readable $curve]} {
            error "characterise: the ac run at $corner, $mismatch_temp C left no curve $curve"
        }
        file copy -force $curve [file join $plots zt_$corner.txt]
    }
    bharal::characterise::write [file join $plots offset_tt.txt] [join [dict get $offsets tt] \n]
    set rows {}
    set index 0
    foreach corner $corners {
        foreach res $sections {
            foreach cap $sections {
                set place "$corner $res $cap"
                set paired [expr {$place eq [bharal::characterise::paired $limits $corner]}]
                lappend rows [list [incr index] "$corner/$res/$cap" $paired {*}[lmap temp $temps {dict get $crossed bandwidth $temp $place}]]
            }
        }
    }
    bharal::characterise::write [file join $plots bandwidth_crossed.txt] [join $rows \n]
    set title [string map {` {} _ {\\\\_} ' ''} $run]
    bharal::characterise::draw $plots $figures $title [dict get $limits rows bandwidth limit]

    bharal::characterise::write [file join $out tables.md] [join $lines \n]
    puts "Tables in [file join $out tables.md], plots in $figures"
    if {[llength $misses] > 0} {
        error "characterise: the characterisation fails\n[join $misses \n]"
    }
}

# The place "CORNER RES CAP" of a corner's own passive sections.
proc bharal::characterise::paired {limits corner} {
    set sections [dict get $limits corners $corner]
    return [list $corner [string map {res_ {}} [dict get $sections res]] [string map {cap_ {}} [dict get $sections cap]]]
}

proc bharal::characterise::find {runs kind bench corner temp} {
    foreach run $runs {
        if {[dict get $run kind] eq $kind && [dict get $run bench] eq $bench && [dict get $run corner] eq $corner && [dict get $run temp] == $temp} {
            return $run
        }
    }
    error "characterise: the results hold no run $kind $bench at $corner, $temp C"
}

proc bharal::characterise::show {value} {
    return [format %.4g $value]
}

proc bharal::characterise::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# PLOTS
# TITLE goes into a gnuplot string in single quotes, so each quote in it must be doubled.
proc bharal::characterise::draw {plots figures title limit} {
    if {[auto_execok gnuplot] eq ""} {
        error "characterise: gnuplot is not on the path"
    }
    set script [file join $bharal::root doc figures characterisation.gp]
    set here [pwd]
    cd $bharal::root
    try {
        exec gnuplot -e "folder='$plots'; figures='$figures'; run='$title'; limit=$limit" $script 2>@1
    } on error message {
        error "characterise: gnuplot failed ($message)"
    } finally {
        cd $here
    }
}

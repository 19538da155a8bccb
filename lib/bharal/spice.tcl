namespace eval bharal::spice {
    variable kit ihp-sg13g2
    variable runs 0

    # Model sections by corner, in the order MOS, rppd, cap_cmim.
    variable corners {
        tt {mos_tt res_typ cap_typ}
        ff {mos_ff res_bcs cap_bcs}
        ss {mos_ss res_wcs cap_wcs}
        fs {mos_fs res_typ cap_typ}
        sf {mos_sf res_typ cap_typ}
    }

    # Every line ngspice may write to a good run's log, besides figures.
    # The rppd resistor's vmax warning is harmless, since the r3_cmc model leaves vmax at its default
    # of 9.9e9 V and only a diverging iterate of the operating-point search can pass it.
    variable expected {
        {^$}
        {^Note: No compatibility mode selected!$}
        {^Circuit: }
        {^Doing analysis at TEMP = -?[0-9.]+ and TNOM = -?[0-9.]+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Simulation executed from \.control section$}
        {^Note: Starting dynamic gmin stepping$}
        {^Note: Dynamic gmin stepping completed$}
        {^Reference value : +-?[0-9.]+e[-+][0-9]+$}
        {^OSDI\(debug\) n\.[^ :]+\.nr1: WARNING: V\(i[12],c\) voltage is greater than specified by vmax$}
    }

    # A singular matrix in the operating-point search, which gmin stepping must then resolve.
    variable singular {^Warning: singular matrix:  check nodes [^ ]+ and [^ ]+$}
}

# RUN ONE DECK
# Returns the figures that the deck prints as "name = value" lines.
# -res and -cap name an rppd or cap_cmim section (typ, bcs or wcs) in place of the corner's own.
# -mismatch 1 takes the MOS section with mismatch, in which each device whose mm_ok is not 0 draws
# its own mismatch from the seed. -folder runs in that folder, emptied first, in place of a fresh
# one under build/runs.
proc bharal::spice::run {deck netlist args} {
    set options [dict merge {-corner tt -temp 27 -seed 1 -vdd 1.2 -timeout 1800 -res "" -cap "" -mismatch 0 -folder ""} $args]
    if {[dict size $options] != 9} {
        error "spice: unknown option in $args, expected -corner -temp -seed -vdd -timeout -res -cap -mismatch -folder"
    }
    foreach name {temp seed vdd timeout} {
        if {![string is double -strict [dict get $options -$name]]} {
            error "spice: -$name [dict get $options -$name] is not a number ($deck)"
        }
    }
    if {[dict get $options -mismatch] ni {0 1}} {
        error "spice: -mismatch [dict get $options -mismatch] is not 0 or 1 ($deck)"
    }
    if {![file readable $deck]} {
        error "spice: cannot read the deck $deck"
    }
    if {![file readable $netlist]} {
        error "spice: cannot read the netlist $netlist ($deck)"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set ($deck)"
    }
    if {[auto_execok ngspice] eq ""} {
        error "spice: ngspice is not on the path ($deck)"
    }
    if {[catch {bharal::spice::header $netlist $options} message]} {
        error "$message ($deck)"
    }

    set folder [bharal::spice::folder $deck $netlist $options]
    bharal::spice::write_init $folder $deck
    bharal::spice::write_deck $folder $deck $netlist $options
    bharal::spice::simulate $folder $deck [dict get $options -timeout]
    return [bharal::spice::figures $folder $deck]
}

# RUN FOLDER
proc bharal::spice::folder {deck netlist options} {
    variable runs
    if {[dict get $options -folder] ne ""} {
        set folder [file normalize [dict get $options -folder]]
        file delete -force $folder
        file mkdir $folder
        return $folder
    }
    set parts [list [file rootname [file tail $deck]] [file rootname [file tail $netlist]] [dict get $options -corner]]
    foreach name {res cap} {
        if {[dict get $options -$name] ne ""} {
            lappend parts $name[dict get $options -$name]
        }
    }
    lappend parts [dict get $options -temp]C seed[dict get $options -seed]
    if {[dict get $options -mismatch]} {
        lappend parts mismatch
    }
    set name [join [list {*}$parts [pid] [incr runs]] -]
    set folder [file join $bharal::root build runs $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# START-UP FILE
proc bharal::spice::write_init {folder deck} {
    variable kit
    set source [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $source]} {
        error "spice: cannot read the kit's start-up file $source ($deck)"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [string trimright [bharal::params::slurp $source]]
    puts $channel "* one thread per run, added by bharal::spice"
    puts $channel "set num_threads=1"
    close $channel
}

# HEADER
proc bharal::spice::header {netlist options} {
    variable corners
    variable kit
    set corner [dict get $options -corner]
    if {![dict exists $corners $corner]} {
        error "spice: unknown corner $corner, expected one of [dict keys $corners]"
    }
    set models "\$PDK_ROOT/$kit/libs.tech/ngspice/models"
    lassign [dict get $corners $corner] mos res cap
    foreach {name prefix} {res res cap cap} {
        if {![dict exists $options -$name] || [dict get $options -$name] eq ""} {
            continue
        }
        set section [dict get $options -$name]
        if {$section ni {typ bcs wcs}} {
            error "spice: unknown -$name section $section, expected typ, bcs or wcs"
        }
        set $name ${prefix}_$section
    }
    set described "corner $corner"
    if {"$res $cap" ne [join [lrange [dict get $corners $corner] 1 2]]} {
        append described " with $res and $cap"
    }
    if {[dict exists $options -mismatch] && [dict get $options -mismatch]} {
        append mos _mismatch
        append described ", MOS mismatch"
    }
    return [list \
        "* header generated by bharal::spice for $described" \
        ".lib $models/cornerMOSlv.lib $mos" \
        ".lib $models/cornerRES.lib $res" \
        ".lib $models/cornerCAP.lib $cap" \
        ".temp [dict get $options -temp]" \
        ".param vdd=[dict get $options -vdd]" \
        ".option seed=[dict get $options -seed]" \
        ".include [file normalize $netlist]"]
}

# DECK WITH HEADER
# The header goes after the deck's first line, which ngspice always takes as the title.
proc bharal::spice::write_deck {folder deck netlist options} {
    set lines [split [bharal::params::slurp $deck] \n]
    set title [lindex $lines 0]
    if {[string match .* [string trim $title]]} {
        error "spice: $deck has no title line, its first line is [string trim $title]"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|temp)\M} $line]} {
            error "spice: $deck carries its own [string trim $line], which the runner supplies"
        }
    }
    set header [bharal::spice::header $netlist $options]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join [list $title {*}$header {*}[lrange $lines 1 end]] \n]
    close $channel
}

# SIMULATION
proc bharal::spice::simulate {folder deck timeout} {
    variable kit
    set here [pwd]
    cd $folder
    try {
        set status [catch {
            exec env PDK=$kit timeout [expr {round($timeout)}] ngspice -b deck.sp > run.log 2> run.err
        } message options]
    } finally {
        cd $here
    }
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            error "spice: $deck timed out after $timeout s, see [file join $folder run.log]"
        }
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "spice: $deck exited with code [lindex $code 2], see [file join $folder run.log]"
        }
        error "spice: $deck did not run ($message), see [file join $folder run.log]"
    }
}

# FIGURES FROM THE LOG
# ngspice ends its progress lines with a carriage return, so both ends split lines.
# A failed measure is named before an error, and an error before any other unexpected line.
# A singular matrix in the operating-point search passes only when the gmin stepping that
# follows it in the same file completes, since that stepping is how ngspice recovers from it.
proc bharal::spice::figures {folder deck} {
    variable singular
    set figures [dict create]
    set problems [dict create measure {} error {} unexpected {}]
    foreach file {run.err run.log} {
        set log [file join $folder $file]
        set unrecovered ""
        foreach line [split [bharal::params::slurp $log] \n\r] {
            set line [string trim $line]
            if {[regexp $singular $line]} {
                if {$unrecovered eq ""} {
                    set unrecovered $line
                }
                continue
            }
            if {$line eq "Note: Dynamic gmin stepping completed"} {
                set unrecovered ""
            }
            if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)$} \
                    $line -> name value]} {
                if {[dict exists $figures $name]} {
                    dict lappend problems unexpected "$name printed twice in $log"
                }
                dict set figures $name [expr {double($value)}]
            } elseif {[bharal::spice::expected $line]} {
                continue
            } elseif {[string match {*failed!} $line]} {
                dict lappend problems measure "a failed measure \"$line\" in $log"
            } elseif {[string match -nocase *error* $line]} {
                dict lappend problems error "an error \"$line\" in $log"
            } else {
                dict lappend problems unexpected "an unexpected line \"$line\" in $log"
            }
        }
        if {$unrecovered ne ""} {
            dict lappend problems unexpected "an unexpected line \"$unrecovered\", without a completed gmin stepping after it, in $log"
        }
    }
    dict for {kind found} $problems {
        if {[llength $found] > 0} {
            error "spice: $deck has [lindex $found 0]"
        }
    }
    return $figures
}

# EXPECTED LINES
proc bharal::spice::expected {line} {
    variable expected
    foreach pattern $expected {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

# RUN DECKS SIDE BY SIDE
# Runs each {deck netlist options} up to JOBS at once and returns a result per run in the same
# order, {ok FIGURES} or {error MESSAGE}. The runner blocks in exec, so each run goes to a child
# tclsh of its own, which prints its result as one list.
proc bharal::spice::run_side_by_side {decks jobs} {
    variable side_jobs
    variable side_waiting
    variable side_running
    variable side_output
    variable side_results
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "spice: jobs $jobs is not a whole number of at least 1"
    }
    set side_waiting {}
    set index 0
    foreach run $decks {
        if {[llength $run] != 3} {
            error "spice: a run must be {deck netlist options}, got {$run}"
        }
        lappend side_waiting [list $index {*}$run]
        incr index
    }
    set side_jobs $jobs
    set side_running [dict create]
    set side_results [dict create]
    array unset side_output
    bharal::spice::side_launch
    while {[dict size $side_running] > 0} {
        vwait bharal::spice::side_running
    }
    set results {}
    for {set index 0} {$index < [llength $decks]} {incr index} {
        lappend results [dict get $side_results $index]
    }
    return $results
}

proc bharal::spice::side_launch {} {
    variable side_jobs
    variable side_waiting
    variable side_running
    variable side_output
    variable side_results
    while {[llength $side_waiting] > 0 && [dict size $side_running] < $side_jobs} {
        set side_waiting [lassign $side_waiting run]
        lassign $run index deck netlist options
        set script [join [list \
            [list lappend auto_path [file join $bharal::root lib]] \
            {package require bharal} \
            [list set run [list $deck $netlist {*}$options]] \
            {puts [list [expr {[catch {bharal::spice::run {*}$run} result] ? "error" : "ok"}] $result]}] \n]
        if {[catch {open |[list [info nameofexecutable] << $script 2>@1] r} channel]} {
            dict set side_results $index [list error "spice: the child run of $deck did not start ($channel)"]
            continue
        }
        fconfigure $channel -blocking 0
        set side_output($index) ""
        fileevent $channel readable [list bharal::spice::side_finish $index $channel]
        dict set side_running $index $channel
    }
}

proc bharal::spice::side_finish {index channel} {
    variable side_running
    variable side_output
    variable side_results
    append side_output($index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code {}
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ni {CHILDSTATUS CHILDKILLED}} {
            set code [list OTHER $message]
        }
    }
    dict set side_results $index [bharal::spice::outcome $side_output($index) $code]
    unset side_output($index)
    dict unset side_running $index
    bharal::spice::side_launch
}

# RESULT OF ONE CHILD
# A child that exits badly, is killed or prints anything but its one result line has failed.
proc bharal::spice::outcome {output code} {
    set printed [string trim $output]
    set shown [expr {$printed eq "" ? "it printed nothing" : "it printed \"[string range $printed 0 400]\""}]
    switch -- [lindex $code 0] {
        CHILDKILLED { return [list error "spice: the child run was killed by [lindex $code 2], $shown"] }
        CHILDSTATUS { return [list error "spice: the child run exited with code [lindex $code 2], $shown"] }
        OTHER { return [list error "spice: the child run did not end cleanly ([lindex $code 1]), $shown"] }
    }
    if {[catch {llength $printed} count] || $count != 2 || [lindex $printed 0] ni {ok error}} {
        return [list error "spice: the child run gave no result, $shown"]
    }
    lassign $printed status value
    if {$status eq "ok" && [catch {dict size $value}]} {
        return [list error "spice: the child run gave figures that are not names and values, $shown"]
    }
    return [list $status $value]
}

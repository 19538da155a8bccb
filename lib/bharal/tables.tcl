# gm/ID tables of the kit's 1.2 V devices: the ngspice sweep driver, the table files and their lookup.
namespace eval bharal::tables {
    variable devices {sg13_lv_nmos sg13_lv_pmos}

    # The grid that `bharal tables` sweeps. Lengths and the width are in um.
    variable grid {
        lengths {0.13 0.18 0.26 0.36 0.5 1.0}
        width 2
        temps {-40 27 85}
        vgs_step 0.025
        vgs_stop 1.2
        vds {0.3 0.6 0.9}
        vsb {0 0.3}
    }
    variable frequency 10e6
    variable timeout 600

    variable columns {corner temp device W L VGS VDS VSB ID gm gds gmb cgg cgd cdd fT gm/ID gm/gds ID/W vth}
    variable units "temp in C, W and L in um, voltages in V, ID in A, gm gds gmb in S, cgg cgd cdd in F, fT in Hz, gm/ID in 1/V, ID/W in A/um"

    # Operating-point values of the model that the DC sweep saves, in the order written.
    variable opvalues {ids gm gds gmb vth}
}

# COMMAND
proc bharal::tables::main {args} {
    variable grid
    set usage "usage: bharal tables ?--corner C?... ?--out DIR? ?--jobs N? ?--lengths L,L...? ?--temps T,T...? ?--vgs-step V? ?--baseline?"
    set corners {}
    set out [file join $::bharal::root build tables]
    set jobs [bharal::tables::cores]
    set baseline 0
    set options $grid
    set written {}
    while {[llength $args] > 0} {
        set args [lassign $args option]
        if {$option eq "--baseline"} {
            set baseline 1
            continue
        }
        if {[llength $args] == 0} {
            error $usage
        }
        set args [lassign $args value]
        switch -- $option {
            --corner { lappend corners $value }
            --out { set out [file normalize $value] }
            --jobs {
                if {![string is integer -strict $value] || $value < 1} {
                    error "tables: --jobs $value is not a whole number of at least 1"
                }
                set jobs $value
            }
            --lengths { dict set options lengths [split $value ,] }
            --temps { dict set options temps [split $value ,] }
            --vgs-step { dict set options vgs_step $value }
            default { error $usage }
        }
        lappend written $option $value
    }
    if {[llength $corners] == 0} {
        set corners [dict keys $::bharal::spice::corners]
    }
    bharal::tables::check_grid $options

    set command [join [list bharal tables {*}$written] " "]
    if {!$baseline} {
        file mkdir $out
    }
    set start [clock milliseconds]
    set counts [bharal::tables::build $corners $options $jobs $baseline $out $command]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set rows [tcl::mathop::+ {*}[dict values $counts]]
    if {$baseline} {
        puts [format "bharal tables: baseline nested dc sweep of %d corners, %d rows without capacitances, in %.2f s on %d jobs" \
            [llength $corners] $rows $seconds $jobs]
    } else {
        puts [format "bharal tables: %d corners, %d rows in %.2f s on %d jobs" [llength $corners] $rows $seconds $jobs]
    }
}

proc bharal::tables::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "tables: cannot count the cores with nproc ($count)"
    }
    return $count
}

# GRID CHECK
proc bharal::tables::check_grid {options} {
    foreach key {lengths temps vds vsb} {
        set values [dict get $options $key]
        if {[llength $values] == 0} {
            error "tables: the grid has no $key"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "tables: $key value $value is not a number"
            }
        }
    }
    foreach value [dict get $options lengths] {
        if {$value <= 0} {
            error "tables: length $value is not positive"
        }
    }

    # The dc sweep steps VDS evenly from the first value to the last.
    set vds [dict get $options vds]
    for {set index 2} {$index < [llength $vds]} {incr index} {
        set step [expr {[lindex $vds 1] - [lindex $vds 0]}]
        if {abs([lindex $vds $index] - [lindex $vds $index-1] - $step) > 1e-9 || $step <= 0} {
            error "tables: the VDS values [join $vds {, }] do not rise in even steps"
        }
    }
    set step [dict get $options vgs_step]
    if {![string is double -strict $step] || $step <= 0} {
        error "tables: the VGS step $step is not a positive number"
    }
    set count [expr {[dict get $options vgs_stop] / $step}]
    if {abs($count - round($count)) > 1e-6} {
        error "tables: the VGS step $step does not divide [dict get $options vgs_stop] V"
    }
}

# VGS VALUES OF THE GRID
proc bharal::tables::vgs_values {options} {
    set step [dict get $options vgs_step]
    set count [expr {round([dict get $options vgs_stop] / $step)}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [bharal::tables::number [expr {$index * $step}]]
    }
    return $values
}

# A grid value written without floating-point noise.
proc bharal::tables::number {value} {
    set text [format %.6f $value]
    set text [string trimright [string trimright $text 0] .]
    if {$text eq "-0" || $text eq ""} {
        set text 0
    }
    return $text
}

# NAMES IN THE DECK
# Device types are n and p, and lengths count from 1.
proc bharal::tables::type {device} {
    return [dict get {sg13_lv_nmos n sg13_lv_pmos p} $device]
}

proc bharal::tables::opvector {device index name} {
    return "@n.x_[bharal::tables::type $device]_$index.n$device\[$name\]"
}

# Branch currents that the ac runs read, in the order written: per length, the gate source,
# then the drain source.
proc bharal::tables::branches {device lengths} {
    set type [bharal::tables::type $device]
    set names {}
    for {set index 1} {$index <= [llength $lengths]} {incr index} {
        lappend names vg_${type}_$index#branch vd_${type}_$index#branch
    }
    return $names
}

# DECK
# One deck per corner: the corner's model section is read once, and every temperature,
# both devices and both analyses run in that one ngspice process.
proc bharal::tables::deck {corner options {baseline 0}} {
    variable devices
    variable frequency
    variable opvalues
    set sections $::bharal::spice::corners
    if {![dict exists $sections $corner]} {
        error "tables: unknown corner $corner, expected one of [dict keys $sections]"
    }
    set mos [lindex [dict get $sections $corner] 0]
    set kit $::bharal::spice::kit
    set lengths [dict get $options lengths]
    set width [dict get $options width]
    set vgsValues [bharal::tables::vgs_values $options]
    set vdsValues [dict get $options vds]
    set vdsStep [expr {[llength $vdsValues] > 1 ? [lindex $vdsValues 1] - [lindex $vdsValues 0] : 1}]

    set lines [list "bharal gm/ID tables, corner $corner"]
    lappend lines "* Written by bharal tables."
    lappend lines ".lib \$PDK_ROOT/$kit/libs.tech/ngspice/models/cornerMOSlv.lib $mos"
    lappend lines ""

    # BIAS
    lappend lines "* BIAS"
    lappend lines "* VG, VD and VB bias the NMOS devices, whose sources are at 0 V. The PMOS nodes follow"
    lappend lines "* them with the signs turned, so that the table reads in magnitudes."
    lappend lines "VG gate_n 0 dc 0"
    lappend lines "VD drain_n 0 dc [lindex $vdsValues 0]"
    lappend lines "VB bulk_n 0 dc 0"
    lappend lines "EG gate_p 0 gate_n 0 -1"
    lappend lines "ED drain_p 0 drain_n 0 -1"
    lappend lines "EB bulk_p 0 bulk_n 0 -1"
    lappend lines ""

    # DEVICES
    lappend lines "* DEVICES"
    lappend lines "* Each device has sources of its own at its gate and drain, whose currents the ac runs read."
    lappend lines "* The drain is driven 90 degrees after the gate, so the imaginary part of the gate current"
    lappend lines "* holds cgg and its real part cgd."
    foreach device $devices {
        set type [bharal::tables::type $device]
        set index 0
        foreach length $lengths {
            incr index
            set suffix ${type}_$index
            lappend lines "vg_$suffix g_$suffix gate_$type dc 0 ac 1"
            lappend lines "vd_$suffix d_$suffix drain_$type dc 0 ac 1 90"
            lappend lines "x_$suffix d_$suffix g_$suffix 0 bulk_$type $device w=${width}u l=${length}u ng=1"
        }
    }
    lappend lines ""

    # CONTROL
    set opvectors {}
    set currents {}
    foreach device $devices {
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            foreach name $opvalues {
                lappend opvectors [bharal::tables::opvector $device $index $name]
            }
        }
        lappend currents {*}[bharal::tables::branches $device $lengths]
    }

    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set appendwrite"

    # The loop variable is not called temp, because a variable of that name sets the option.
    lappend lines "foreach celsius [join [lmap value [dict get $options temps] {bharal::tables::number $value}]]"
    lappend lines "option temp = \$celsius"
    lappend lines "foreach vsb [join [lmap value [dict get $options vsb] {bharal::tables::number $value}]]"
    lappend lines "alter VB dc = -\$vsb"

    # Saving the model's values costs time in every analysis, so each analysis saves only what it reads.
    lappend lines "* NESTED DC SWEEP"
    lappend lines "delete all"
    lappend lines "save [join $opvectors]"
    lappend lines "dc VG 0 [lindex $vgsValues end] [dict get $options vgs_step] VD [lindex $vdsValues 0] [lindex $vdsValues end] [bharal::tables::number $vdsStep]"
    lappend lines "wrdata dc_{\$celsius}_{\$vsb}.txt [join $opvectors]"
    lappend lines "destroy"

    if {!$baseline} {
        # A two-point linear sweep gives one point in ngspice 45, so the sweep has three.
        lappend lines "* AC POINTS AT 1, 1.5 AND 2 TIMES $frequency HZ"
        lappend lines "delete all"
        lappend lines "save [join $currents]"
        lappend lines "foreach vds [join $vdsValues]"
        lappend lines "alter VD dc = \$vds"
        lappend lines "foreach vgs [join $vgsValues]"
        lappend lines "alter VG dc = \$vgs"
        lappend lines "ac lin 3 $frequency [expr {2 * $frequency}]"
        lappend lines "wrdata ac_{\$celsius}_{\$vsb}.txt [join $currents]"
        lappend lines "destroy"
        lappend lines "end"
        lappend lines "end"
    }

    lappend lines "end"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# BUILD
# Runs one ngspice process per corner, up to JOBS at once, and writes each corner's table to OUT
# as soon as its run ends, while the others run. Returns a dict of corner to row count.
proc bharal::tables::build {corners options jobs baseline out command} {
    variable timeout
    if {![info exists ::env(PDK_ROOT)]} {
        error "tables: PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        error "tables: ngspice is not on the path"
    }
    set folders [dict create]
    foreach corner $corners {
        set folder [file join $::bharal::root build runs tables-$corner-[pid]]
        file delete -force $folder
        file mkdir $folder
        bharal::spice::write_init $folder tables-$corner
        set channel [open [file join $folder deck.sp] w]
        puts -nonewline $channel [bharal::tables::deck $corner $options $baseline]
        close $channel
        dict set folders $corner $folder
    }

    # RUN SIDE BY SIDE
    variable running [dict create]
    variable failures {}
    variable counts [dict create]
    variable job [dict create options $options baseline $baseline out $out command $command \
        folders $folders jobs $jobs]
    variable waiting $corners
    bharal::tables::launch
    while {[dict size $running] > 0} {
        vwait bharal::tables::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $counts
}

proc bharal::tables::launch {} {
    variable waiting
    variable running
    variable job
    while {[llength $waiting] > 0 && [dict size $running] < [dict get $job jobs]} {
        set waiting [lassign $waiting corner]
        bharal::tables::start $corner [dict get $job folders $corner]
    }
}

proc bharal::tables::start {corner folder} {
    variable running
    variable timeout
    variable output
    set kit $::bharal::spice::kit
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list env PDK=$kit timeout $timeout ngspice -b deck.sp 2> run.err] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set output($corner) ""
    fileevent $channel readable [list bharal::tables::finish $corner $folder $channel]
    dict set running $corner $channel
}

# The run's standard output becomes its run.log.
proc bharal::tables::finish {corner folder channel} {
    variable running
    variable failures
    variable timeout
    variable output
    append output($corner) [read $channel]
    if {![eof $channel]} {
        return
    }
    set log [open [file join $folder run.log] w]
    puts -nonewline $log $output($corner)
    close $log
    unset output($corner)
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message options]
    dict unset running $corner

    # The next run starts before this one's table is read, so that it does not wait.
    bharal::tables::launch
    if {$failed} {
        set code [dict get $options -errorcode]
        set log [file join $folder run.log]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 124} {
            lappend failures "tables: corner $corner timed out after $timeout s, see $log"
        } elseif {[lindex $code 0] eq "CHILDSTATUS"} {
            lappend failures "tables: corner $corner exited with code [lindex $code 2], see $log"
        } else {
            lappend failures "tables: corner $corner did not run ($message), see $log"
        }
    } elseif {[catch {bharal::tables::collect $corner $folder} message]} {
        lappend failures $message
    }
}

# READ AND WRITE ONE CORNER
proc bharal::tables::collect {corner folder} {
    variable job
    variable counts
    bharal::tables::check_log $folder
    set rows [bharal::tables::rows $folder $corner [dict get $job options] [dict get $job baseline]]
    dict set counts $corner [llength $rows]
    if {![dict get $job baseline]} {
        set path [file join [dict get $job out] $corner.tsv]
        bharal::tables::write $path $corner $rows [dict get $job command]
        puts "bharal tables: wrote $path, [llength $rows] rows"
    }
}

# LOG CHECK
# The log may hold only the lines that every good run prints.
proc bharal::tables::check_log {folder} {
    foreach file {run.err run.log} {
        set log [file join $folder $file]
        foreach line [split [bharal::params::slurp $log] \n\r] {
            set line [string trim $line]
            if {![bharal::spice::expected $line]} {
                error "tables: an unexpected line \"$line\" in $log"
            }
        }
    }
}

# NUMBERS OF A DATA FILE
# Returns the rows of a wrdata file, each a list of doubles, after checking their count and width.
proc bharal::tables::data {path count width} {
    if {![file readable $path]} {
        error "tables: ngspice wrote no $path"
    }
    set rows {}
    set number 0
    foreach line [split [string trim [bharal::params::slurp $path]] \n] {
        incr number
        if {[catch {llength $line}]} {
            error "tables: $path line $number is not a list of numbers"
        }
        set values $line
        if {[llength $values] != $width} {
            error "tables: $path line $number has [llength $values] values, expected $width"
        }
        # One sum checks the whole line, and the loop below names the culprit.
        if {[catch {tcl::mathop::+ {*}$values} sum] || ![bharal::tables::finite $sum]} {
            foreach value $values {
                if {![bharal::tables::finite $value]} {
                    error "tables: $path line $number holds $value, which is not a number"
                }
            }
            error "tables: $path line $number does not add up to a number"
        }
        lappend rows $values
    }
    if {[llength $rows] != $count} {
        error "tables: $path has [llength $rows] rows, expected $count"
    }
    return $rows
}

# Tcl reads nan and inf as doubles, and nan fails any comparison with an error.
proc bharal::tables::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}]
}

# TABLE ROWS OF ONE CORNER
# The baseline run has no ac data, so its rows name only their point, for the count.
proc bharal::tables::rows {folder corner options {baseline 0}} {
    variable devices
    variable frequency
    variable opvalues
    set pi [expr {acos(-1)}]
    set lengths [dict get $options lengths]
    set width [dict get $options width]
    set vgsValues [bharal::tables::vgs_values $options]
    set vdsValues [dict get $options vds]
    set points [expr {[llength $vgsValues] * [llength $vdsValues]}]
    set perDevice [llength $lengths]
    set frequencies [list $frequency [expr {1.5 * $frequency}] [expr {2 * $frequency}]]
    set omega [expr {2 * $pi * $frequency}]
    set twoPi [expr {2 * $pi}]
    set widthText [bharal::tables::number $width]
    set lengthTexts [lmap length $lengths {bharal::tables::number $length}]
    set vdsValues [lmap vds $vdsValues {bharal::tables::number $vds}]

    set rows {}
    foreach celsius [dict get $options temps] {
        set celsiusText [bharal::tables::number $celsius]
        foreach vsb [dict get $options vsb] {
            set vsbText [bharal::tables::number $vsb]
            set suffix ${celsiusText}_$vsbText
            set dc [bharal::tables::data [file join $folder dc_$suffix.txt] $points \
                [expr {1 + [llength $devices] * $perDevice * [llength $opvalues]}]]
            if {$baseline} {
                foreach dcRow $dc {
                    foreach device $devices {
                        foreach length $lengths {
                            lappend rows [list $corner $celsius $device $length [lindex $dcRow 0]]
                        }
                    }
                }
                continue
            }
            set ac [bharal::tables::data [file join $folder ac_$suffix.txt] [expr {3 * $points}] \
                [expr {1 + [llength $devices] * $perDevice * 4}]]
            for {set point 0} {$point < $points} {incr point} {
                set vgs [lindex $vgsValues [expr {$point % [llength $vgsValues]}]]
                set vds [lindex $vdsValues [expr {$point / [llength $vgsValues]}]]
                set dcRow [lindex $dc $point]
                set acRows [lrange $ac [expr {3 * $point}] [expr {3 * $point + 2}]]

                # The sweep's own values must land on the grid in the expected order.
                set swept [lindex $dcRow 0]
                if {abs(abs($swept) - $vgs) > 1e-6} {
                    error "tables: [file join $folder dc_$suffix.txt] row [expr {$point + 1}] is at VGS $swept, expected $vgs"
                }
                foreach acRow $acRows wanted $frequencies {
                    if {abs([lindex $acRow 0] - $wanted) > 1e-6 * $wanted} {
                        error "tables: [file join $folder ac_$suffix.txt] has a row at [lindex $acRow 0] Hz, expected $wanted"
                    }
                }

                set column 0
                foreach device $devices {
                    foreach length $lengths lengthText $lengthTexts {
                        set first [expr {1 + $column * [llength $opvalues]}]
                        lassign [lrange $dcRow $first [expr {$first + [llength $opvalues] - 1}]] id gm gds gmb vth
                        lassign [lrange [lindex $acRows 0] [expr {1 + 4 * $column}] [expr {3 + 4 * $column}]] gateReal gateImaginary drainReal
                        set drainRealLast [lindex $acRows 2 [expr {3 + 4 * $column}]]
                        incr column

                        # CAPACITANCES
                        # The source currents flow out of the device, hence the signs. The drain current's
                        # real part is omega cdd - gm, so cdd is its rise from omega to twice omega.
                        set cgg [expr {-$gateImaginary / $omega}]
                        set cgd [expr {-$gateReal / $omega}]
                        set cdd [expr {($drainRealLast - $drainReal) / $omega}]

                        # gm itself may be a little negative in an off PMOS, where the drain leakage falls as VGS rises.
                        if {$id <= 0 || $gds <= 0 || $cgg <= 0 || $cgd <= 0 || $cdd <= 0} {
                            error "tables: ID $id, gds $gds, cgg $cgg, cgd $cgd and cdd $cdd are not all positive\
                                at corner $corner, $celsius C, $device L $length, VGS $vgs, VDS $vds, VSB $vsb"
                        }

                        # The ac runs' own gm, from the drain current's real part, ties each ac row to its dc row.
                        set gmAc [expr {$omega * $cdd - $drainReal}]
                        if {abs($gmAc - $gm) > 0.01 * abs($gm) + 1e-9} {
                            error "tables: the ac gm $gmAc and the dc gm $gm disagree\
                                at corner $corner, $celsius C, $device L $length, VGS $vgs, VDS $vds, VSB $vsb"
                        }

                        lappend rows [list $corner $celsiusText $device $widthText $lengthText $vgs $vds $vsbText \
                            $id $gm $gds $gmb $cgg $cgd $cdd [expr {$gm / ($twoPi * $cgg)}] [expr {$gm / $id}] \
                            [expr {$gm / $gds}] [expr {$id / $width}] $vth]
                    }
                }
            }
        }
    }
    return $rows
}

# WRITE A TABLE
proc bharal::tables::write {path corner rows command} {
    variable columns
    variable units
    set mos [lindex [dict get $::bharal::spice::corners $corner] 0]
    set channel [open $path.part w]
    puts $channel "# Generated by $command, from ngspice runs of cornerMOSlv.lib section $mos. Do not edit."
    puts $channel "# kit: $::bharal::spice::kit"
    puts $channel "# corner: $corner"
    puts $channel "# units: $units"
    puts $channel [join $columns \t]
    set pattern [join [concat [lrepeat 8 %s] [lrepeat [expr {[llength $columns] - 8}] %.7g]] \t]
    foreach row $rows {
        puts $channel [format $pattern {*}$row]
    }
    close $channel
    file rename -force $path.part $path
}

# LOAD A TABLE
# Returns a dict with the file's path, corner and width, its curves, the grids of their axes,
# whether those are spaced, the ranges of gm/ID and ID/W on each curve, and the sorted VDS and VSB
# values of all the curves. The curves are a dict from {device temp VDS VSB} to a dict from L to
# rows of the curve columns, sorted by VGS. Comment lines stand only above the header.
proc bharal::tables::load {path} {
    variable columns
    variable column_positions
    if {![file readable $path]} {
        error "tables: cannot read the table $path"
    }
    set lines [split [bharal::params::slurp $path] \n]

    # COMMENTS AND HEADER
    set keys [dict create]
    set number 0
    set found 0
    foreach line $lines {
        incr number
        if {[string match "#*" $line]} {
            if {[regexp {^# ([a-z]+): (.*)$} $line -> key value]} {
                dict set keys $key $value
            }
            continue
        }
        if {$line eq "" && $number > 1} {
            continue
        }
        set found 1
        break
    }
    if {!$found} {
        error "tables: $path has no header line"
    }
    bharal::tables::check_keys $path $keys
    set header [split $line \t]
    foreach column $columns {
        if {$column ni $header} {
            error "tables: $path has no column $column"
        }
    }
    foreach column $header {
        if {$column ni $columns} {
            error "tables: $path has an unknown column \"$column\""
        }
    }
    set corner [dict get $keys corner]

    # ROWS
    # Points are gathered by device, temp, VDS, VSB and L joined with tabs, which no field holds.
    # Rows as `write` makes them pass one pattern and are read in one loop, whose names follow the
    # variable columns. Any other file goes through the row by row checks, which name the line at fault.
    set rows [lrange $lines $number end]
    set text [join $rows \n]
    set width [lindex [split [lindex $rows 0] \t] 3]
    set pattern [bharal::tables::plain_pattern $corner $width]
    if {$header eq $columns && $pattern ne "" && [regexp $pattern $text]} {
        set points [dict create]
        foreach line [lrange $rows 0 end-1] {
            lassign [split $line \t] unused temp device unused length vgs vds vsb id gm gds gmb cgg cgd cdd fT gmid gmgds idw vth
            dict lappend points $device\t$temp\t$vds\t$vsb\t$length \
                [list $vgs $id $gm $gds $gmb $cgg $cgd $cdd $fT $gmid $gmgds $idw $vth]
        }
        set widths [list $width]
    } else {
        lassign [bharal::tables::read_rows $path $header $corner $rows $number] points widths
    }
    if {[dict size $points] == 0} {
        error "tables: $path has no rows"
    }

    # CURVES BY LENGTH, SORTED BY VGS
    # A curve's keys keep the order in which the file first names them.
    set lengths [dict create]
    foreach group [dict keys $points] {
        set fields [split $group \t]
        dict lappend lengths [lrange $fields 0 3] [lindex $fields 4]
    }
    set sorted [dict create]
    set ranges [dict create]
    dict for {key curveLengths} $lengths {
        set curve [dict create]
        foreach length [lsort -real $curveLengths] {
            # Without a repeated VGS, the sort that drops repeats is the whole sort.
            set unsorted [dict get $points [join $key \t]\t$length]
            set curvePoints [lsort -real -index 0 -unique $unsorted]
            if {[llength $unsorted] < 2} {
                error "tables: $path has a single VGS point for [lindex $key 0] at L $length"
            }
            if {[llength $curvePoints] < [llength $unsorted]} {
                set curvePoints [lsort -real -index 0 $unsorted]
                for {set index 1} {$index < [llength $curvePoints]} {incr index} {
                    if {[lindex $curvePoints $index 0] == [lindex $curvePoints $index-1 0]} {
                        error "tables: $path repeats VGS [lindex $curvePoints $index 0] for [lindex $key 0] at L $length"
                    }
                }
            }
            dict set curve $length $curvePoints

            # RANGES OF THE CURVE
            foreach column {gm/ID ID/W} {
                dict set ranges $key $length $column \
                    [bharal::tables::range $curvePoints [dict get $column_positions $column]]
            }
        }
        dict set sorted $key $curve
    }
    if {[llength $widths] != 1} {
        error "tables: $path mixes widths [join $widths {, }]"
    }

    # VDS AND VSB OF ALL CURVES
    set vds [lsort -real -unique [lmap key [dict keys $sorted] {lindex $key 2}]]
    set vsb [lsort -real -unique [lmap key [dict keys $sorted] {lindex $key 3}]]
    return [dict create path $path corner $corner width [lindex $widths 0] curves $sorted \
        grids [bharal::tables::grids $sorted] spaced [bharal::tables::spaced $sorted] ranges $ranges \
        vds $vds vsb $vsb]
}

# PLAIN ROWS
# A pattern that matches the rows of a table in the column order of `write`, each ended by a
# newline: the file's corner and width, a known device, and numbers in plain notation. Their
# digits and exponents are bounded, so that each is finite, and ID and ID/W hold a digit that is
# not zero, so that each is positive. Returns an empty pattern for a width that is not such a
# number or a corner that holds a tab.
proc bharal::tables::plain_pattern {corner width} {
    variable columns
    variable devices
    set exponent {(?:[eE][-+]?[0-9]{1,2})?}
    set number "\[-+\]?(?:(?:0|\[1-9\]\[0-9\]{0,19})(?:\\.\[0-9\]*)?|\\.\[0-9\]+)$exponent"
    set positive "\\+?(?:\[1-9\]\[0-9\]{0,19}(?:\\.\[0-9\]*)?|0?\\.0{0,20}\[1-9\]\[0-9\]*)$exponent"
    if {![regexp "^$number\$" $width] || [string first \t $corner] >= 0} {
        return ""
    }
    set fields {}
    foreach column $columns {
        switch -- $column {
            corner { lappend fields [regsub -all {\W} $corner {\\&}] }
            device { lappend fields "(?:[join [lmap device $devices {regsub -all {\W} $device {\\&}}] |])" }
            W { lappend fields [regsub -all {\W} $width {\\&}] }
            ID - ID/W { lappend fields $positive }
            default { lappend fields $number }
        }
    }
    return "^(?:[join $fields \t]\n)+\$"
}

# ROWS CHECKED ONE BY ONE
# Returns the points by device, temp, VDS, VSB and L, and the widths in the order of the curves
# and then of the rows. NUMBER is the line number of the header.
proc bharal::tables::read_rows {path header corner lines number} {
    variable columns
    variable devices
    set numberColumns [concat temp [lrange $columns 3 end]]
    set logColumns [bharal::tables::log_columns]

    # Fields are read by position. Where the header names a column twice, the later one counts.
    set at [dict create]
    set index 0
    foreach column $header {
        dict set at $column $index
        incr index
    }
    lassign [lmap column {device temp VDS VSB L W} {dict get $at $column}] \
        deviceAt temperatureAt vdsAt vsbAt lengthAt widthAt
    set numberPositions [lmap column $numberColumns {dict get $at $column}]
    set logPositions [lmap column $logColumns {dict get $at $column}]
    set curvePositions [lmap column [bharal::tables::curve_columns] {dict get $at $column}]

    set points [dict create]
    set curveWidths [dict create]
    foreach line $lines {
        incr number
        if {$line eq ""} {
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "tables: $path line $number is garbled: [llength $fields] fields where the header has [llength $header]"
        }
        if {[lindex $fields [dict get $at corner]] ne $corner} {
            error "tables: $path line $number is of corner [lindex $fields [dict get $at corner]], the file of corner $corner"
        }
        set device [lindex $fields $deviceAt]
        if {$device ni $devices} {
            error "tables: $path line $number is of device $device, not one of $devices"
        }
        foreach column $numberColumns position $numberPositions {
            if {![bharal::tables::finite [lindex $fields $position]]} {
                error "tables: $path line $number is garbled: $column is \"[lindex $fields $position]\", not a number"
            }
        }
        foreach column $logColumns position $logPositions {
            if {[lindex $fields $position] <= 0} {
                error "tables: $path line $number has $column [lindex $fields $position], not positive"
            }
        }
        set curve $device\t[lindex $fields $temperatureAt]\t[lindex $fields $vdsAt]\t[lindex $fields $vsbAt]
        dict lappend points $curve\t[lindex $fields $lengthAt] [lmap position $curvePositions {lindex $fields $position}]
        dict lappend curveWidths $curve [lindex $fields $widthAt]
    }

    set widths {}
    dict for {curve values} $curveWidths {
        foreach width $values {
            if {$width ni $widths} {
                lappend widths $width
            }
        }
    }
    return [list $points $widths]
}

# GRIDS OF THE AXES
# Returns a dict from the start of a curve key to the sorted grid of the axis that follows it:
# from {device} to its temperatures, from {device temp} to its VDS values and from
# {device temp VDS} to its VSB values. Lookups read these instead of scanning every curve key.
proc bharal::tables::grids {curves} {
    set grids [dict create]
    set starts [lsort -unique [lmap key [dict keys $curves] {list [lindex $key 0]}]]
    foreach position {1 2 3} {
        set next {}
        foreach start $starts {
            set grid [bharal::tables::axis $curves $start $position]
            dict set grids $start $grid
            foreach value $grid {
                lappend next [list {*}$start $value]
            }
        }
        set starts $next
    }
    return $grids
}

# SPACED AXES
# Returns 1 where no two temperatures, VDS values, VSB values or lengths that the table writes
# differently lie within 2e-9 of each other. A value as the table writes it is then the only one
# within 1e-9 of itself.
proc bharal::tables::spaced {curves} {
    set axes {}
    foreach position {1 2 3} {
        lappend axes [lmap key [dict keys $curves] {lindex $key $position}]
    }
    lappend axes [concat {*}[lmap curve [dict values $curves] {dict keys $curve}]]
    foreach axis $axes {
        if {[catch {lsort -real $axis} sorted]} {
            return 0
        }
        foreach below [lrange $sorted 0 end-1] above [lrange $sorted 1 end] {
            if {$above ne $below && $above <= $below + 2e-9} {
                return 0
            }
        }
    }
    return 1
}

# The sorted values at POSITION of the curve keys that begin with START.
proc bharal::tables::axis {curves start position} {
    set grid {}
    foreach key [dict keys $curves] {
        if {[lindex $key 0] eq [lindex $start 0] && [lrange $key 1 $position-1] eq [lrange $start 1 end]} {
            lappend grid [lindex $key $position]
        }
    }
    return [lsort -unique -real $grid]
}

proc bharal::tables::check_keys {path keys} {
    foreach key {kit corner} {
        if {![dict exists $keys $key]} {
            error "tables: $path names no $key"
        }
    }
    if {[dict get $keys kit] ne $::bharal::spice::kit} {
        error "tables: $path is a table of kit [dict get $keys kit], not $::bharal::spice::kit"
    }
}

# Columns that each curve point holds, VGS first.
proc bharal::tables::curve_columns {} {
    variable columns
    return [concat [lrange $columns 5 5] [lrange $columns 8 end]]
}

# The current interpolates on a log scale, because it changes by a factor at each VGS step in
# weak inversion.
proc bharal::tables::log_columns {} {
    return {ID ID/W}
}

# LOOKUP
# Returns every column at a bias point, interpolated in VGS, gm/ID or ID/W and in L between grid
# lengths. Temperature, VDS and VSB must lie on the grid. A point off the grid fails.
proc bharal::tables::lookup {table args} {
    variable point_columns
    set usage "usage: lookup TABLE -device D -temp T -l L -vds V -vsb V (-vgs V | -gmid G | -idw A_PER_UM)"
    if {[llength $args] % 2 != 0} {
        error "tables: $usage"
    }
    set request [dict create]
    foreach {option value} $args {
        if {$option ni {-device -temp -l -vds -vsb -vgs -gmid -idw}} {
            error "tables: unknown option $option, $usage"
        }
        dict set request [string range $option 1 end] $value
    }
    foreach name {device temp l vds vsb} {
        if {![dict exists $request $name]} {
            error "tables: the lookup gives no -$name, $usage"
        }
    }
    set modes [lmap mode {vgs gmid idw} {expr {[dict exists $request $mode] ? $mode : [continue]}}]
    if {[llength $modes] != 1} {
        error "tables: the lookup needs one of -vgs, -gmid and -idw, $usage"
    }
    set mode [lindex $modes 0]
    dict for {name value} $request {
        if {$name ne "device" && ![string is double -strict $value]} {
            error "tables: -$name $value is not a number"
        }
    }
    set device [dict get $request device]
    set length [dict get $request l]
    lassign [bharal::tables::locate $table $device [dict get $request temp] $length [dict get $request vds] \
        [dict get $request vsb] $mode [dict get $request $mode]] key point

    # The result is a dict, written as its list of keys and values.
    set result [list corner [dict get $table corner] temp [lindex $key 1] device $device \
        W [dict get $table width] L $length VDS [lindex $key 2] VSB [lindex $key 3]]
    foreach column $point_columns value $point {
        lappend result $column $value
    }
    return $result
}

# POINT OF A REQUEST
# Returns the curve key and the point, whose values follow point_columns up to LASTCOLUMN. MODE is
# vgs, gmid or idw and TARGET its value. Devices call this with options they have checked, `lookup`
# after its checks.
proc bharal::tables::locate {table device temp length vds vsb mode target {lastColumn end}} {
    set path [dict get $table path]

    # EXACT AXES
    # In a table whose axes are spaced, a request that writes its temperature, VDS and VSB as the
    # table does finds its curve at once.
    set key [list $device $temp $vds $vsb]
    if {![dict get $table spaced] || ![dict exists $table curves $key]} {
        set key [bharal::tables::curve_key $table $device $temp $vds $vsb]
    }
    set curve [dict get $table curves $key]

    # BRACKETING LENGTHS
    # The greatest grid length at or below L and the least at or above it.
    if {[dict get $table spaced] && [dict exists $curve $length]} {
        set low $length
        set high $length
    } else {
        lassign [bharal::tables::bracket $curve $length $path] low high
    }

    # POINTS AT BOTH LENGTHS
    # On a grid length both are the same curve, whose point is found once. A table without
    # the range of a column has it taken from the points.
    set bounds [list $low]
    if {$high != $low} {
        lappend bounds $high
    }
    set points {}
    foreach bound $bounds {
        if {$mode eq "vgs"} {
            lappend points [bharal::tables::at_vgs [dict get $curve $bound] $target $path $lastColumn]
            continue
        }
        set column [dict get {gmid gm/ID idw ID/W} $mode]
        set range {}
        if {[dict exists $table ranges $key $bound $column]} {
            set range [dict get $table ranges $key $bound $column]
        }
        lappend points [bharal::tables::at_value [dict get $curve $bound] $column $target $path \
            "$device at L $bound um" $range $lastColumn]
    }
    if {[llength $points] == 1} {
        return [list $key [lindex $points 0]]
    }
    return [list $key [bharal::tables::between {*}$points [expr {double($length - $low) / ($high - $low)}] $lastColumn]]
}

# CURVE OF A REQUEST
# Each of temperature, VDS and VSB takes the grid value within 1e-9 of the request, the highest
# where there are several.
proc bharal::tables::curve_key {table device temp vds vsb} {
    set path [dict get $table path]
    set grids [dict get $table grids]
    set key [list $device]
    foreach {wanted label unit position} [list $temp temp C 1 $vds VDS V 2 $vsb VSB V 3] {
        if {[dict exists $grids $key]} {
            set grid [dict get $grids $key]
        } else {
            set grid [bharal::tables::axis [dict get $table curves] $key $position]
        }
        if {[llength $grid] == 0} {
            error "tables: $path has no $device curves"
        }
        set found ""
        foreach value $grid {
            if {abs($value - $wanted) <= 1e-9} {
                set found $value
            }
        }
        if {$found eq ""} {
            error "tables: $label $wanted $unit is not on the grid of $path, which has [join $grid {, }] $unit"
        }
        lappend key $found
    }
    return $key
}

# BRACKETING LENGTHS
# The greatest grid length at or below L and the least at or above it, the first of equal ones.
proc bharal::tables::bracket {curve length path} {
    set low ""
    set high ""
    foreach value [dict keys $curve] {
        if {$value <= $length + 1e-9 && ($low eq "" || $value > $low)} {
            set low $value
        }
        if {$value >= $length - 1e-9 && ($high eq "" || $value < $high)} {
            set high $value
        }
    }
    if {$low eq "" || $high eq ""} {
        set sorted [lsort -real [dict keys $curve]]
        error "tables: L $length um is off the grid of $path, which spans [lindex $sorted 0] to [lindex $sorted end] um"
    }
    return [list $low $high]
}

# POINT AT A VGS
# Over the columns up to LASTCOLUMN, as with `between`.
proc bharal::tables::at_vgs {points vgs path {lastColumn end}} {
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$vgs < $first - 1e-9 || $vgs > $last + 1e-9} {
        error "tables: VGS $vgs V is off the grid of $path, which spans $first to $last V"
    }

    # The step from the last point at or below VGS, kept within the curve's steps.
    set index [lsearch -sorted -bisect -real -index 0 $points $vgs]
    if {$index < 0} {
        set index 0
    } elseif {$index > [llength $points] - 2} {
        set index [expr {[llength $points] - 2}]
    }
    set below [lindex $points $index]
    set above [lindex $points $index+1]
    set fraction [expr {($vgs - [lindex $below 0]) / double([lindex $above 0] - [lindex $below 0])}]
    return [bharal::tables::between $below $above $fraction $lastColumn]
}

# POINT AT A VALUE OF A COLUMN
# Used for gm/ID and ID/W. Where the curve turns and crosses the value twice, the crossing at
# the highest VGS counts. RANGE is the column's range as `range` gives it, or empty to take it
# from the points. The point holds the columns up to LASTCOLUMN, as with `between`.
proc bharal::tables::at_value {points column target path where {range {}} {lastColumn end}} {
    variable column_positions
    variable log_flags
    set position [dict get $column_positions $column]
    if {[llength $range] == 0} {
        set range [bharal::tables::range $points $position]
    }
    lassign $range values least greatest run order
    if {$target < $least || $target > $greatest} {
        error "tables: $column $target is out of range in $path for $where, which spans [format %.4g $least] to [format %.4g $greatest]"
    }

    # STEP IN THE TOP RUN
    # Where the top run spans the value, the scan from the top down would stop in it first, at
    # the step that a bisection of the run finds.
    set first [lindex $run 0]
    set last [lindex $run end]
    if {($order eq "increasing" && $target >= $first && $target <= $last)
            || ($order eq "decreasing" && $target <= $first && $target >= $last)} {
        set index [lsearch -sorted -$order -bisect -real $run $target]
        if {$index > [llength $run] - 2} {
            set index [expr {[llength $run] - 2}]
        }
        incr index [expr {[llength $values] - [llength $run]}]
        set below [lindex $values $index]
        set above [lindex $values $index+1]
    } else {
        # STEPS FROM THE TOP DOWN
        set index [expr {[llength $values] - 1}]
        set above [lindex $values end]
        set found 0
        foreach below [lreverse [lrange $values 0 end-1]] {
            incr index -1
            if {($target - $below) * ($target - $above) <= 0} {
                set found 1
                break
            }
            set above $below
        }
        if {!$found} {
            error "tables: $column $target has no crossing in $path for $where"
        }
    }

    # FRACTION OF THE STEP
    if {$above == $below} {
        set fraction 0.0
    } elseif {[lindex $log_flags $position]} {
        set fraction [expr {log(double($target) / $below) / log(double($above) / $below)}]
    } else {
        set fraction [expr {double($target - $below) / ($above - $below)}]
    }
    return [bharal::tables::between [lindex $points $index] [lindex $points $index+1] $fraction $lastColumn]
}

# RANGE OF A COLUMN
# Returns the column's values along the curve, their least and greatest, its top run and the
# run's order, increasing or decreasing. The top run is the stretch from the last of the least
# values to the end where the column rises strictly over it, or from the last of the greatest
# where it falls strictly, and otherwise the last value alone, without an order. A stretch whose
# lower end is under 1e-130 and whose upper end is over -1e-130 may hold a value under 1e-130 in
# magnitude, and is not taken. Near such values the product in the scan of at_value could
# underflow to zero and stop at a step that the bisection would not find.
proc bharal::tables::range {points position} {
    set values [lsearch -all -inline -subindices -index $position $points *]
    set sorted [lsort -real $values]
    set least [lindex $sorted 0]
    set greatest [lindex $sorted end]
    set last [lindex $values end]
    set run [list $last]
    set order ""
    foreach {direction extreme lower upper} [list increasing $least $least $last decreasing $greatest $last $greatest] {
        if {$lower < 1e-130 && $upper > -1e-130} {
            continue
        }
        set stretch [lrange $values [lindex [lsearch -all -exact -real $values $extreme] end] end]
        if {[llength $stretch] > 1 && [lsort -real -unique -$direction $stretch] eq $stretch} {
            set run $stretch
            set order $direction
            break
        }
    }
    return [list $values $least $greatest $run $order]
}

# INTERPOLATION BETWEEN TWO POINTS
# Over the columns up to LASTCOLUMN, end by default, for callers that need only the first ones.
proc bharal::tables::between {below above fraction {lastColumn end}} {
    variable log_flags
    set flags $log_flags
    if {$lastColumn ne "end"} {
        set below [lrange $below 0 $lastColumn]
        set above [lrange $above 0 $lastColumn]
        set flags [lrange $log_flags 0 $lastColumn]
    }
    lmap low $below high $above logarithmic $flags {
        if {$logarithmic} {
            expr {exp(log($low) + $fraction * (log($high) - log($low)))}
        } else {
            expr {$low + $fraction * ($high - $low)}
        }
    }
}

# CURVE POINTS
# The columns of a curve point, a flag for each that is 1 where it interpolates on a log scale,
# and a dict from each column to its position.
namespace eval bharal::tables {
    variable point_columns [bharal::tables::curve_columns]
    variable log_flags [lmap column $point_columns {expr {$column in [bharal::tables::log_columns]}}]
    variable column_positions [concat {*}[lmap column $point_columns {list $column [lsearch -exact $point_columns $column]}]]
}

# Prints the timing report's tables from signoff's last run, the sizer's predictions and fresh runs on the schematic, and draws the pulses at tt, 27 C.
lappend auto_path [file normalize [file join [file dirname [info script]] .. .. lib]]
package require bharal

set usage "usage: tclsh reports/tia/timing.tcl ?--signoff DIR? ?--jobs N?"
set options [dict create --signoff build/signoff/tia --jobs [bharal::tables::cores]]
if {[llength $argv] % 2 != 0} {
    puts stderr $usage
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr $usage
        exit 2
    }
    dict set options $option $value
}
set signoff [file normalize [dict get $options --signoff]]
set jobs [dict get $options --jobs]
set root $bharal::root
set names {2u 6u3 20u 63u 200u}

proc fail {message} {
    puts stderr "timing: $message"
    exit 1
}

proc point_text {point} {
    return [format "%s, %s C" {*}$point]
}

# SIGNOFF'S WALK AT EVERY POINT
# values.csv holds row, where, value, unit and netlist. Each walk run's log holds its peaks and crossings.
set values [file join $signoff spec values.csv]
if {![file readable $values]} {
    fail "cannot read $values, run signoff run signoff/tia.toml first"
}
set limits [bharal::size::limits [file join $root signoff tia.limits.toml]]
set points [bharal::size::points $limits]
set extracted [dict create]
foreach line [lrange [split [string trim [bharal::params::slurp $values]] \n] 1 end] {
    lassign [split $line ,] row where value unit netlist
    if {$row ne "walk_error"} {
        continue
    }
    if {![regexp {^([a-z]+) temp=(-?[0-9]+)$} $where -> corner temp] || ![string is double -strict $value] || $netlist ne "layout"} {
        fail "cannot read the line \"$line\" of $values"
    }
    dict set extracted [list $corner $temp] walk_ps $value
}
foreach point $points {
    lassign $point corner temp
    if {![dict exists $extracted $point]} {
        fail "$values has no walk at [point_text $point]"
    }
    set log [file join $signoff spec walk ${corner}_temp_$temp run.log]
    if {![file readable $log]} {
        fail "cannot read $log"
    }
    set text [bharal::params::slurp $log]
    foreach name $names {
        foreach figure [list peak_${name}_mv cross_${name}_ps] {
            if {![regexp -line "^$figure = (\[-+0-9.eE\]+)\$" $text -> value]} {
                fail "$log prints no $figure"
            }
            dict set extracted $point $figure $value
        }
    }
}

# SIGNOFF'S JITTER AT TT, 27 C
# values.csv holds the jitter row, and the run's log every figure of the bench.
set jitter_names {density_pa amplitude_ua peak_mv snr clean_cross_ps slope_mv_per_ps noise_mv static_mv static_ratio cross_ps jitter_ps}
set jitter_rows [lsearch -all -inline -regexp [split [bharal::params::slurp $values] \n] {^jitter,}]
if {[llength $jitter_rows] != 1} {
    fail "$values holds [llength $jitter_rows] jitter lines, not one at tt, 27 C"
}
lassign [split [lindex $jitter_rows 0] ,] row where jitter_value unit netlist
if {$where ne "tt temp=27" || ![string is double -strict $jitter_value] || $netlist ne "layout"} {
    fail "cannot read the line \"[lindex $jitter_rows 0]\" of $values"
}
set log [file join $signoff spec jitter tt_temp_27 run.log]
if {![file readable $log]} {
    fail "cannot read $log"
}
set text [bharal::params::slurp $log]
set jitter [dict create]
foreach name $jitter_names {
    if {![regexp -line "^$name = (\[-+0-9.eE\]+)\$" $text -> value]} {
        fail "$log prints no $name"
    }
    dict set jitter $name $value
}
if {abs([dict get $jitter jitter_ps] - $jitter_value) > 1e-6} {
    fail "$log prints a jitter of [dict get $jitter jitter_ps] ps, not the $jitter_value ps of $values"
}

# SIZER'S PREDICTIONS
# The schematic's walk from the half circuit alone, the extraction's with the wiring that params.tcl writes.
set params [file join $root designs tia params.tcl]
set instances [dict get [bharal::params::read $params] instances]
set tables [bharal::predict::tables [file join $root build tables] [dict keys [dict get $limits corners]]]
set bharal::size::layout_model [dict create elements [bharal::params::wiring $params]]
set predicted [dict create]
foreach point $points {
    set figures [bharal::size::predict_point $instances $tables $limits 0.5e-12 {*}$point]
    dict set predicted $point [list [dict get $figures walk_ps] [dict get $figures layout walk_ps]]
}
set bharal::size::layout_model ""

# RUNS ON THE SCHEMATIC AND THE EXTRACTION
# The walk at every point on the schematic, the pulse bench at tt, 27 C on both netlists, and a copy
# of the walk bench on the extraction that writes its output for the plot.
set schematic [file join $root netlist tia.spice]
set netlist [file join $signoff netlists tia.spice]
set folder [file join $root build timing]
file delete -force $folder
file mkdir $folder
set waveform [file join $folder walk_tt_27.txt]
set deck [bharal::params::slurp [file join $root benches tia walk.sp]]
if {[regsub {\n\.endc\n} $deck "\nwrdata $waveform sig\n.endc\n" deck] != 1} {
    fail "benches/tia/walk.sp has no .endc line to write its output before"
}
set copy [file join $folder walk_written.sp]
set channel [open $copy w]
puts -nonewline $channel $deck
close $channel
set runs {}
foreach point $points {
    lassign $point corner temp
    lappend runs [list [file join $root benches tia walk.sp] $schematic [list -corner $corner -temp $temp -seed 1]]
}
lappend runs [list [file join $root benches tia pulse.sp] $schematic {-corner tt -temp 27 -seed 1}]
lappend runs [list [file join $root benches tia pulse.sp] $netlist {-corner tt -temp 27 -seed 1}]
lappend runs [list $copy $netlist {-corner tt -temp 27 -seed 1}]
set results [bharal::spice::run_side_by_side $runs $jobs]
foreach run $runs result $results {
    lassign $result status figures
    if {$status ne "ok"} {
        fail "[file tail [lindex $run 0]] on [file tail [lindex $run 1]] failed: $figures"
    }
}
set schematic_walk [dict create]
foreach point $points result [lrange $results 0 [expr {[llength $points] - 1}]] {
    dict set schematic_walk $point [dict get [lindex $result 1] walk_ps]
}
set pulse_schematic [lindex $results end-2 1]
set pulse_extracted [lindex $results end-1 1]
set written [lindex $results end 1]
if {[catch {bharal::jitter::check $jitter [dict get $pulse_extracted rise_small_ps]} jitter_checked]} {
    fail "the jitter at tt, 27 C fails its check: $jitter_checked"
}
if {abs([dict get $written walk_ps] - [dict get $extracted {tt 27} walk_ps]) > 0.01} {
    fail "the walk that the plot's run reads, [dict get $written walk_ps] ps, is not signoff's [dict get $extracted {tt 27} walk_ps] ps at tt, 27 C"
}

# PLOT
# Each pulse's output from its own centre, in mV on a log scale, with the threshold.
set plot [file join $folder pulses.txt]
set channel [open $plot w]
set centres {5e-9 25e-9 45e-9 65e-9 85e-9}
foreach centre $centres name $names {
    puts $channel "# $name"
    foreach line [split [string trim [bharal::params::slurp $waveform]] \n] {
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            fail "cannot read the line \"$line\" of $waveform"
        }
        if {$time >= $centre - 1e-9 && $time <= $centre + 2e-9} {
            puts $channel [format "%.4f %.6g" [expr {($time - $centre) * 1e12}] [expr {$value * 1e3}]]
        }
    }
    puts $channel "\n"
}
close $channel
set threshold [expr {[dict get $extracted {tt 27} peak_2u_mv] / 2}]
exec gnuplot -e "data='$plot'; threshold=$threshold; output='[file join $root reports tia timing_pulses.png]'" \
    [file join $root reports tia timing.gp]

# TABLES
puts "Walk in ps at every point: signoff's extraction, the sizer's prediction with the wiring of params.tcl, the schematic, and the sizer's prediction without wiring:"
puts ""
puts "| point | extraction | predicted with wiring | schematic | predicted without wiring | extraction's own walk | predicted own walk |"
puts "|---|---|---|---|---|---|---|"
set own [bharal::pulses::gaussian_walk_ps]
foreach point $points {
    lassign [dict get $predicted $point] plain wired
    set walk [dict get $extracted $point walk_ps]
    puts [format "| %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f (%+.1f %%) |" [point_text $point] $walk $wired \
        [dict get $schematic_walk $point] $plain [expr {$walk - $own}] [expr {$wired - $own}] \
        [expr {100 * (($wired - $own) / ($walk - $own) - 1)}]]
}
puts ""
puts "Each pulse's output peak (mV) and crossing from its centre (ps) on signoff's extraction:"
puts ""
puts "| point | 2 uA | 6.3 uA | 20 uA | 63 uA | 200 uA |"
puts "|---|[string repeat ---| [llength $names]]"
foreach point $points {
    set cells [lmap name $names {
        format "%.2f, %+.1f" [dict get $extracted $point peak_${name}_mv] [dict get $extracted $point cross_${name}_ps]
    }]
    puts "| [point_text $point] | [join $cells { | }] |"
}
puts ""
puts "Pulse bench at tt, 27 C:"
puts ""
puts "| netlist | small peak (mV) | small rise (ps) | small FWHM (ps) | large peak (mV) | large rise (ps) | large FWHM (ps) |"
puts "|---|---|---|---|---|---|---|"
foreach label {schematic extraction} figures [list $pulse_schematic $pulse_extracted] {
    puts [format "| %s | %.3f | %.1f | %.1f | %.1f | %.1f | %.1f |" $label \
        {*}[lmap name {peak_small_mv rise_small_ps fwhm_small_ps peak_large_mv rise_large_ps fwhm_large_ps} {dict get $figures $name}]]
}
puts ""
puts "Jitter bench at tt, 27 C on signoff's extraction, with its static case and the check against the pulse bench's rise on the same netlist:"
puts ""
puts "| noise analysis rms (mV) | static rms (mV) | ratio | density per input (pA/sqrt(Hz)) | pulse (uA) | peak (mV) | SNR | jitter (ps) |"
puts "|---|---|---|---|---|---|---|---|"
puts [format "| %.4f | %.4f | %.4f | %.3f | %.2f | %.2f | %.2f | %.3f |" {*}[lmap name {noise_mv static_mv static_ratio density_pa amplitude_ua peak_mv snr jitter_ps} {dict get $jitter $name}]]
puts ""
puts "| estimate | from | value (ps) | jitter over estimate |"
puts "|---|---|---|---|"
puts [format "| t_r / SNR | rise %.1f ps, SNR %.2f | %.3f | %.3f |" [dict get $pulse_extracted rise_small_ps] [dict get $jitter snr] \
    [dict get $jitter_checked rule_ps] [dict get $jitter_checked rule_ratio]]
puts [format "| sigma_v / slope | %.4f mV over %.4f mV/ps | %.3f | %.3f |" [dict get $jitter noise_mv] [dict get $jitter slope_mv_per_ps] \
    [dict get $jitter_checked slope_ps] [dict get $jitter_checked slope_ratio]]
puts ""
puts [format "The crossings' mean lies at %+.2f ps from the centre, the noiseless pulse's crossing at %+.2f ps." \
    [dict get $jitter cross_ps] [dict get $jitter clean_cross_ps]]
